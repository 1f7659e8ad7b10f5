* dldo_core boost ring period at {{ corner }}, VIN {{ vin }} V, replica stopped
* netlist sha1 {{ netlist_id }}
{{ header }}
.include {{ include }}

vin vin 0 {{ vin }}
vss vss 0 0
vreg vreg 0 {{ vreg }}
ven en 0 0
vboost boost_en 0 pwl(0 0 1n 0 1.05n {{ vin }})
vsw sw 0 0
vtrim trim 0 0
xcore vin vreg vss sw sw sw sw sw sw sw sw sw sw sw en trim trim trim trim freg fdiv boost_en fboost dldo_core
cpin fboost 0 {{ load_ff }}f
.tran {{ step_ps }}p {{ stop_ns }}n

.control
run
meas tran first when v(fboost)={{ vin / 2 }} rise={{ skip }} td=1n
meas tran last when v(fboost)={{ vin / 2 }} rise={{ skip + cycles }} td=1n
meas tran supply avg i(vin) from=$&first to=$&last
let period_ns = (last - first) / {{ cycles }} * 1e9
let ivin_ua = -supply * 1e6
print period_ns
print ivin_ua
quit
.endc
.end
