* test input: dldo_core reduced to one switch and one wire capacitor
.subckt dldo_core VIN VREG VSS SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SWD EN TRIM0 TRIM1 TRIM2 TRIM3 FREG FDIV
+ BOOST_EN FBOOST
X0 VREG SW0 VIN VIN sg13_lv_pmos w=1u l=0.13u
C0 VREG VSS 1f
.ends
