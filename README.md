# apadrop

apadrop sizes, draws and signs off a frequency-referenced digital LDO (FR-DLDO) on IHP SG13G2 for low-voltage 8T SRAM domains. The regulator takes VIN and a 10 MHz reference clock and returns VREG together with a clock F_REG = N x F_REF. A replica oscillator built from the project's own 8T read column sets VREG where the SRAM still reads at F_REG.

The switch array (dldo_switch_array) is the first cell built. The other cells of the plan are listed in signoff/pending until they exist.

## Set-up

You need the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, ngspice 45, KLayout, Magic, Netgen and the sign-off command `signoff` on your PATH, and Python 3.11 with numpy, scipy, jinja2, pytest and the klayout module (`pip install -e ".[test]" klayout`).

Build every view from the spec file:

    make views

Run the tests and the sign-off:

    make test

`make test` runs the unit tests, `signoff run signoff/apadrop.toml` and then the tests that read the sign-off report. `signoff` is the project's sign-off tool. A design is signed off only when the last line that `signoff run` prints is SIGNOFF PASS. A last line of SIGNOFF OPEN means that every failing item stands in signoff/pending, which `make pending` prints.

## Commands

| Command | What it does |
|---|---|
| `apadrop size SPEC` | sweeps sg13_lv_pmos over cornerMOSlv (tt, ss, ff) at -40, 27 and 125 C, chooses the unit width and writes cells/dldo_switch_array.spice, layout/dldo_switch_array.toml and runs/sizing/ |
| `make layout` | draws build/gds/dldo_switch_array.gds from the layout parameters with KLayout |
| `make guard-ring` | runs the guard-ring rule script on the array's GDS |
| `make signoff` | runs the sign-off configuration signoff/apadrop.toml |

The spec file (specs/sg13g2_dldo.toml) holds the kit, the VIN range, F_REF, the N values, the load conditions and the array's sizing targets. A missing file, an unknown key, a wrong type or a value out of range stops `apadrop` with a message that names the key, and nothing is written.

## Switch array

| Port | Direction | Meaning |
|---|---|---|
| VIN | supply | input supply, 1.08 to 1.32 V |
| VREG | output | regulated supply |
| VSS | ground | ground of the gate drivers and the substrate ring |
| SW0 to SW9 | input | binary switch code, 1 turns the bit on |
| SWD | input | dither unit, 1 turns it on |

Bits 0 to 3 and the dither unit are single devices of 1, 2, 4, 8 and 1 units. Bits 4 to 9 are built from segments of 16 units, and bit b holds 2^(b-4) segments. runs/sizing/dldo_switch_array.md gives the chosen unit width and the array current on the schematic, and signoff's report gives it after extraction.

## Folders

| Folder | Contents |
|---|---|
| apadrop/ | the sizing tool and its ngspice templates |
| specs/ | spec files |
| cells/ | SPICE schematics |
| layout/ | KLayout generators, their parameters and the guard-ring rule script |
| benches/ | sign-off benches |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table |
| tests/ | pytest, with tests/cases (own inputs) and tests/faults (planted faults) |
| runs/ | sizing and characterisation reports |
| rtl/, tb/, designs/, flow/, models/, lef/ | controller, model and abstract views, not built yet |
