# Cell figures

This page holds the figures of the drawn cells that have no report of their own. The level shifter (runs/level_up.md), the boost ring (runs/boost_osc.md), the replica (runs/window/report.md), the array's sizing (runs/sizing/dldo_switch_array.md) and the loop (runs/loop/report.md, runs/model/report.md) have their own.

## Sizes

`make layout` prints each cell's size as it draws it. These come from that run at commit 61e911b, and those of dldo_replica and dldo_core from the run in the clean-clone CI run of commit ed31ea8.

| Cell | Size (um) | Area (um2) | Notes |
|---|---|---|---|
| dldo_switch_array | 36.025 x 58.850 | 2,120.1 | 171 gate stripes, 18 of them dummies |
| sram8t_cell | 2.870 x 3.135 | 9.00 | tiles with every second row mirrored; hold_snm is taken at VREG = 0.7 V |
| dldo_replica | 81.650 x 15.265 | 1,246.4 | 16 bit cells, rows of 32 and 24 gates |
| dldo_level_up | 48.590 x 4.700 | 228.4 | 28 gates |
| dldo_boost_osc | 27.920 x 9.700 | 270.8 | rows of 17 and 17 gates |
| dldo_cout | 368.500 x 313.800 | 115,635.3 | 20 units of 70.7 x 70.7 um, 99,969.8 um2 of MIM |
| dldo_core | 81.650 x 59.025 | 4,819.4 | the array, the replica, the level shifter and the boost ring |

The generator of dldo_core also prints its VIN and VREG straps. In the same run each is 4.317 squares of TopMetal1 (19.36 and 26.31 um of a 10.58 um wide strap), 90.6 mohm at the high-end sheet resistance of 21 mohm per square, against the 0.5 ohm that it allows. `signoff extract signoff/apadrop.toml dldo_core`, run by `apadrop tables specs/sg13g2_dldo.toml --extract` at commit ee434ea, gave a netlist (sha1 bf3ab10b) of 664 devices (374 sg13_lv_pmos, 286 sg13_lv_nmos and 4 rppd) and 1,442 capacitors.

## Rows after extraction

`signoff run signoff/apadrop.toml` gave these in the clean-clone CI run of commit 297929f (build/signoff/apadrop/spec/values.csv). The cells measured here have not changed since that commit.

| Corner | load_current (mA) | hold_snm (mV) | output_cap (pF) |
|---|---|---|---|
| tt_1p20V_27C | 17.260 | 302.67 | 150.55 |
| ss_1p08V_125C | 11.588 | 292.40 | 165.60 |
| ff_1p32V_m40C | 25.922 | 307.07 | 135.52 |
| Limit | at least 10 | printed (stretch) | at least 135 |

The capacitor corners are cap_typ, cap_wcs and cap_bcs in that order. The kit scales the MIM capacitance by 0.9 at cap_bcs, so the output_cap row asks for 135 pF at every corner.

## Bleeder

The bleeder is four rppd segments of 1 x 7.51 um in series from VREG to VSS inside dldo_switch_array. tests/cases/decks/bleeder.sp.j2 measures it with every switch off. On the schematic, tests/test_bleeder.py (test_committed_bleeder_in_ngspice) runs it in every CI run. On the RC-extracted array it was run once, outside CI, on the pex netlist of a sign-off run that held only this cell and the load bench. That run's netlist is not kept and its commit was not recorded, so the RC column can't be traced to a commit.

| Corner | Resistor corner | Schematic (kohm) | RC-extracted (kohm) |
|---|---|---|---|
| tt_1p20V_27C | res_typ | 7.998 | 8.045 |
| ss_1p08V_125C | res_wcs | 8.918 | 8.969 |
| ff_1p32V_m40C | res_bcs | 7.177 | 7.223 |
