* dldo_core: analog core of the regulator
.subckt dldo_core VIN VREG VSS SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SWD EN TRIM0 TRIM1 TRIM2 TRIM3 FREG FDIV BOOST_EN FBOOST
* power switches and bleeder
xarray VIN VREG VSS SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SWD dldo_switch_array
* replica oscillator on VREG
xreplica EN TRIM0 TRIM1 TRIM2 TRIM3 FREG VREG VSS dldo_replica
* F_REG into the VIN domain, divided by 2
xlevel FREG FDIV VREG VIN VSS dldo_level_up
* boost clock
xboost BOOST_EN FBOOST VIN VSS dldo_boost_osc
.ends dldo_core
