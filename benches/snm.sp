* snm bench: hold butterfly of sram8t_cell at VREG = 0.7 V
.param vcell=0.7

* Hold bias
vvdd vdd 0 {vcell}
vvss vss 0 0
vwbl wbl 0 {vcell}
vwblb wblb 0 {vcell}
vrbl rbl 0 {vcell}
vwwl wwl 0 0
vrwl rwl 0 0

* Force q in xa and qb in xb from one swept source
xa wbl wblb wwl rbl rwl vdd vss sram8t_cell
xb wbl wblb wwl rbl rwl vdd vss sram8t_cell
vforce xa.q 0 0
vtie xb.qb xa.q 0
.dc vforce 0 {vcell} 1m

* Write the sweep, qb of xa and q of xb for snm_post.py
.control
set wr_singlescale
set wr_vecnames
run
wrdata snm_curves.txt v(xa.qb) v(xb.q)
.endc
.end
