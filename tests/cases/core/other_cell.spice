* test input: a netlist that holds another cell only
.subckt dldo_replica EN TRIM0 TRIM1 TRIM2 TRIM3 FREG VREG VSS
X0 FREG EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
