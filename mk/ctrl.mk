# Controller tests and bench

CTRL_RTL := rtl/dldo_sync.v rtl/dldo_ctrl.v
# written by apadrop model from the spec file's [loop] section
CTRL_LOOP := rtl/dldo_ctrl_loop.vh
CTRL_TB := tb/dldo_ctrl_tb.sv
# One entry per run, named as signoff names it: plusargs without their +, joined by commas
CTRL_RUNS := test=plant test=retarget test=swing test=handover test=restart test=window test=clocks \
  test=arith test=switch test=lowlock test=slowring,boost_ns=6.25 test=slowring,boost_ns=7

.PHONY: icarus ctrl-bench

build/icarus/dldo_ctrl_tb.vvp: $(CTRL_TB) $(CTRL_RTL) $(CTRL_LOOP)
	mkdir -p $(@D)
	iverilog -g2012 -I rtl -o $@ $(CTRL_TB) $(CTRL_RTL)

# Run every test, then fail if any failed
icarus: build/icarus/dldo_ctrl_tb.vvp
	@failed=0; \
	for run in $(CTRL_RUNS); do \
	  echo "== icarus $$run"; \
	  vvp -n $< +$$(echo $$run | sed 's/,/ +/g') | tee build/icarus/$$run.out; \
	  tail -n 3 build/icarus/$$run.out | grep -q "^BENCH PASS" || { echo "icarus $$run: FAIL"; failed=1; }; \
	done; \
	exit $$failed

build/verilator/dldo_ctrl_tb: $(CTRL_TB) $(CTRL_RTL) $(CTRL_LOOP)
	verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style -Irtl --top-module dldo_ctrl_tb \
	  -o dldo_ctrl_tb -Mdir build/verilator $(CTRL_TB) $(CTRL_RTL)

ctrl-bench: build/verilator/dldo_ctrl_tb
	@for run in $(CTRL_RUNS); do \
	  echo "== verilator $$run"; \
	  $< +$$(echo $$run | sed 's/,/ +/g') +period_ns=100 | tee build/verilator/$$run.out; \
	  grep -q "^BENCH PASS" build/verilator/$$run.out || exit 1; \
	done

CTRL_TRACE_TB := tb/dldo_ctrl_trace_tb.sv

.PHONY: ctrl-model

# Compare the loop model's controller with the RTL, cycle by cycle
ctrl-model: $(CTRL_TRACE_TB) $(CTRL_RTL) $(CTRL_LOOP)
	$(PYTHON) -m pytest tests/test_controller_model.py

CTRL_TRIAL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: ctrl-trial-synth

# Map the RTL onto the typical sg13g2_stdcell library for a cell count; the block's own flow is separate
# ABC can hang with a long TMPDIR, so it gets /tmp.
ctrl-trial-synth: $(CTRL_RTL) $(CTRL_LOOP)
	mkdir -p build/trial_synth
	TMPDIR=/tmp yosys -q -l build/trial_synth/yosys.log -p "read_verilog -sv -Irtl $(CTRL_RTL); \
	  synth -flatten -top dldo_ctrl; dfflibmap -liberty $(CTRL_TRIAL_LIB); abc -liberty $(CTRL_TRIAL_LIB); \
	  opt_clean; delete t:\$$scopeinfo; tee -q -o build/trial_synth/stat.txt stat -liberty $(CTRL_TRIAL_LIB)"
	@grep -E "cells$$|Chip area" build/trial_synth/stat.txt
