* dldo_core replica staircase at {{ corner }}, VIN {{ vin }} V, N = {{ n }}, TRIM {{ trim }}, lock near {{ lock }} V
* netlist sha1 {{ netlist_id }}
{{ header }}
.include {{ include }}

* Ramp both supplies from zero, because the ring's operating point may not converge
vin vin 0 pwl(0 0 1n {{ vin }})
vss vss 0 0
vreg vreg 0 pwl({{ pwl }})
ven en 0 pwl(0 0 {{ start_ns }}n 0 {{ start_ns + 0.05 }}n {{ vin }})
vboost boost_en 0 0
vsw sw 0 0
{% for level in trim_levels %}vtrim{{ loop.index0 }} trim{{ loop.index0 }} 0 pwl(0 0 1n {{ level }})
{% endfor %}xcore vin vreg vss sw sw sw sw sw sw sw sw sw sw sw en trim0 trim1 trim2 trim3 freg fdiv boost_en fboost dldo_core
cfdiv fdiv 0 {{ fdiv_ff }}f
.tran {{ step_ps }}p {{ stop_ns }}n uic

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
let freg = v(freg)
let fdiv = v(fdiv)
let ivreg = i(vreg)
wrdata wave.dat freg fdiv ivreg
quit
.endc
.end
