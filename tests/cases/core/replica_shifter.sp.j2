* test input: extracted replica driving the extracted level shifter at {{ process }}, {{ temp }} C, VREG {{ vreg }} V, TRIM {{ trim }}
.lib cornerMOSlv.lib mos_{{ process }}
.lib cornerRES.lib res_{{ res }}
.include {{ replica }}
.include {{ level }}
.temp {{ temp }}

* Drive EN and TRIM from VIN, as dldo_core's bench does
vin vin 0 pwl(0 0 1n {{ vin }})
vreg vreg 0 pwl(0 0 1n {{ vreg }})
ven en 0 pwl(0 0 3n 0 3.05n {{ vin }})
{% for bit in range(4) %}vtrim{{ bit }} trim{{ bit }} 0 pwl(0 0 1n {{ vin if (trim // 2 ** bit) % 2 else 0 }})
{% endfor %}xreplica en trim0 trim1 trim2 trim3 freg vreg 0 dldo_replica
xlevel freg fdiv vreg vin 0 dldo_level_up
cfdiv fdiv 0 {{ fdiv_ff }}f
.tran {{ step_ps }}p {{ stop_ns }}n uic

.control
run
meas tran first when v(freg)={{ vreg / 2 }} rise={{ skip + 1 }} td=3.5n
meas tran last when v(freg)={{ vreg / 2 }} rise={{ skip + cycles + 1 }} td=3.5n
meas tran supply avg i(vreg) from=$&first to=$&last
let freg_mhz = {{ cycles }} / (last - first) * 1e-6
let ivreg_ua = -supply * 1e6
print freg_mhz
print ivreg_ua
quit
.endc
.end
