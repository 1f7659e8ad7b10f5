* sram8t_cell: 6T storage cell with a decoupled 2T read port
.subckt sram8t_cell WBL WBLB WWL RBL RWL VDD VSS
* storage latch
xpul q qb VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xpdl q qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xpur qb q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xpdr qb q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* write port
xpgl WBL WWL q VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
xpgr WBLB WWL qb VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
* read port: RBL discharges when qb is high
xrpd rn qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xrpg RBL RWL rn VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends sram8t_cell
