# apadrop build and test

PYTHON ?= python3
KLAYOUT ?= klayout
SPEC ?= specs/sg13g2_dldo.toml
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PDK := ihp-sg13g2

CELLS := dldo_switch_array sram8t_cell dldo_replica dldo_level_up dldo_boost_osc dldo_cout dldo_core

# The kit's PCell library writes fixed file names into TMPDIR when it loads, so parallel runs each get their own.
draw = tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT) -zz -r $< $(1) -rd out=$@; status=$$?; rm -rf $$tmp; exit $$status
GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: views size layout test unit signoff signoff-ctrl after-signoff guard-ring pending characterise clean

views: size layout

size:
	$(PYTHON) -m apadrop size $(SPEC)

layout: $(GDS)

build/gds/dldo_switch_array.gds: layout/dldo_switch_array.py layout/dldo_switch_array.toml layout/canvas.py
	mkdir -p $(@D)
	$(call draw,-rd params=layout/dldo_switch_array.toml)

build/gds/sram8t_cell.gds: layout/sram8t_cell.py layout/canvas.py
	mkdir -p $(@D)
	$(call draw,)

build/gds/dldo_level_up.gds: layout/dldo_level_up.py layout/gates.py layout/canvas.py
	mkdir -p $(@D)
	$(call draw,)

build/gds/dldo_boost_osc.gds: layout/dldo_boost_osc.py layout/gates.py layout/canvas.py
	mkdir -p $(@D)
	$(call draw,)

build/gds/dldo_cout.gds: layout/dldo_cout.py layout/dldo_cout.toml layout/canvas.py
	mkdir -p $(@D)
	$(call draw,-rd params=layout/dldo_cout.toml)

build/gds/dldo_replica.gds: layout/dldo_replica.py layout/dldo_replica.toml layout/gates.py layout/sram8t_cell.py layout/canvas.py
	mkdir -p $(@D)
	$(call draw,-rd params=layout/dldo_replica.toml)

# The core reads its four parts' GDS from the folder it writes to
build/gds/dldo_core.gds: layout/dldo_core.py layout/straps.py layout/canvas.py build/gds/dldo_switch_array.gds build/gds/dldo_replica.gds build/gds/dldo_level_up.gds build/gds/dldo_boost_osc.gds
	mkdir -p $(@D)
	$(call draw,)

guard-ring: build/gds/dldo_switch_array.gds
	$(PYTHON) layout/rules/guard_ring.py $<

unit:
	$(PYTHON) -m pytest -m "not signoff" tests

signoff: layout
	signoff run signoff/apadrop.toml

signoff-ctrl:
	signoff run signoff/dldo_ctrl.toml

after-signoff:
	$(PYTHON) -m pytest -m signoff tests

pending:
	@cat signoff/pending

# Long runs outside CI, each writing under runs/
characterise: layout
	$(PYTHON) benches/loop_transistor.py
	signoff sim signoff/apadrop.toml loop --schematic

test: views unit icarus signoff signoff-ctrl after-signoff

clean:
	rm -rf build

include mk/ctrl.mk
