## Design attempts

`apadrop model` copies this section from runs/model/attempts.md, a file that no command generates. The light-load design was found in three attempts. Attempts 2 and 3 ran in a prototype of this model that was never committed, so their figures can't be repeated from the repository. It used the plant tables of commit 8e01502 (no bleeder in the array), stepped the dither unit at each FDIV edge as this model does, and had neither the shifter's delay nor the reference step at the fref fall. A resistor from VREG to VSS was added there as an ideal element.

| Attempt | Controller | Bleeder | 5 mA points met | No-load points met | What stopped it |
|---|---|---|---|---|---|
| 1 (commit 63b7216, `apadrop model`) | 5 fraction bits, fixed I = 4/32 and P = 16/32 LSB, whole-LSB burst pulses, window 31 | none | 7 of 9 | 0 of 9 | At no load the lock code is under one LSB at ff (about 0.4 LSB), one whole burst pulse is worth hundreds of mV, and the code stuck at 0 while the replica alone discharged VREG. Runs of equal decisions passed the window of 32 and restarted the burst at 16 pulses. |
| 2 (prototype) | 13 fraction bits, integral step and kick scaled with the code, burst pulses under 64 LSB scaled with the code, mean at full precision, window 127 | none | 8 of 9 | 5 of 9 | At N = 8 no corner locked within 500 cycles. After the start-up overshoot the replica's 25 uA at ff discharges 250 pF by about 10 mV a reference cycle, so each reversal of the burst took tens of cycles. From a forced lock at the lock point, fixed steps of 1/8192 to 1/32 LSB gave 13 to 350 mV at ff, N = 8, no load. |
| 3 (prototype) | as attempt 2 | 4, 8 and 16 kohm | 8 of 9 | 8 of 9 with 8 kohm | With 8 kohm and 13 fraction bits every point but the two window misses met (worst ripple 17.6 mV, lock 31.1 us); fixed steps with the same bleeder did not (LOCK fell after runs of 128 and more). 20 % less or more resistance and C_OUT of 120 to 250 pF kept every point (integral floor 8, kick floor 256 units of 1/8192 LSB: worst ripple 17.9 mV, lock 25.1 us). The same held with 10 fraction bits. |

The controller of attempt 3 synthesised to 950 cells with a separate code register and two saturating adders, above the 750 that the controller's size check allows (1.5 times its planned 500). The kick was moved into the accumulator in velocity form (twice the kick with the integral step at each reversal) and the scaling was made an OR of the shifted accumulator with the floor, which gave 669 cells. These counts come from Yosys `synth -flatten` with ABC on the typical sg13g2_stdcell library, not from signoff's size check, and the script and both RTL forms were not committed, so neither count can be repeated. `make ctrl-trial-synth` maps the committed RTL in the same way and gave 657 cells at commit 673b305. The prototype, with the velocity form, 10 fraction bits and the ideal 8 kohm resistor, met every point outside the window misses, but at ff_1p32V_m40C, N = 8 a code 2 LSB high at LOCK left 21.7 mV in the last 128 cycles. A kick of (acc >> 9) OR 32 in place of (acc >> 10) OR 32 brought that to 12.5 mV, and was chosen. The bleeder was then drawn into dldo_switch_array and the tables were measured again on the four separate cells (commit c0788ac). On those tables ff_1p32V_m40C, N = 8 at no load had only 0.1 mV to spare (19.9 mV), and a sweep of the committed model on the same tables (by a script that was not committed, so these three figures can't be repeated, each setting run at all 18 points) gave 16.3 mV there with (acc >> 10) OR 32 (10.9 mV with a code 2 LSB off at LOCK) and 17.6 mV with (acc >> 9) OR 24. The change back to a shift of 10 was not made, because the controller testbench's worked codes hold the shift of 9, and it stood in signoff/pending as plan:model:kick_margin. On the tables measured through dldo_core the same point shows 15.5 mV (section Tables through dldo_core), so the row was removed.
