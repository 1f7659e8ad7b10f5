* test input: dldo_core with a resistor that has no value, which ngspice refuses
.subckt dldo_core VIN VREG VSS SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SWD EN TRIM0 TRIM1 TRIM2 TRIM3 FREG FDIV BOOST_EN FBOOST
R0 VREG VSS
.ends
