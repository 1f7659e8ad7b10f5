* test input: dldo_core with a diode that the tables cannot hold
.subckt dldo_core VIN VREG VSS SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SWD EN TRIM0 TRIM1 TRIM2 TRIM3 FREG FDIV BOOST_EN FBOOST
X0 VREG SW0 VIN VIN sg13_lv_pmos w=1u l=0.13u
D1 VSS VREG dantenna l=1u w=1u
.ends
