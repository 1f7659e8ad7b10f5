* loop at transistor level at {{ corner }}, VIN {{ vin }} V, N = {{ n }}, TRIM {{ trim }}, {{ load_ma }} mA, from VREG {{ vreg_ic }} V
{{ header }}
.include {{ netlist }}
.include {{ cout }}

* Supplies and load
vin vin 0 {{ vin }}
xcout vreg 0 dldo_cout
cextra vreg 0 {{ extra_pf }}p
bload vreg 0 i = {{ load_ma }}m * min(max(v(vreg) / 0.05, 0), 1)

* Replica enable and TRIM from VIN, as the controller's side drives them
ven en 0 pwl(0 0 3n 0 3.05n {{ vin }})
{% for bit in trim_bits %}vtrim{{ bit.index }} trim{{ bit.index }} 0 {{ bit.level }}
{% endfor %}
xcore vin vreg 0 {% for bit in range(10) %}sw{{ bit }}_v {% endfor %}swd_v en trim0 trim1 trim2 trim3 freg fdiv_a boost_en_v fboost_a dldo_core
cfdiv fdiv_a 0 10f
cfboost fboost_a 0 20f

* Reference, N and enable
vfref fref_a 0 pulse(0 1 0 50p 50p {{ half_period_ns - 0.05 }}n {{ 2 * half_period_ns }}n)
venable enable_a 0 pwl(0 0 {{ enable_ns }}n 0 {{ enable_ns + 0.05 }}n 1)
{% for bit in n_bits %}vn{{ bit.index }} n{{ bit.index }}_a 0 {{ bit.level }}
{% endfor %}aref [fref_a enable_a{% for bit in n_bits %} n{{ bit.index }}_a{% endfor %}] [fref enable{% for bit in n_bits %} n{{ bit.index }}{% endfor %}] to_digital
.model to_digital adc_bridge(in_low = 0.4 in_high = 0.6)

* The core's VIN-domain clocks into the controller
aclocks [fdiv_a fboost_a] [fdiv fboost] from_vin
.model from_vin adc_bridge(in_low = {{ vin / 2 - 0.01 }} in_high = {{ vin / 2 + 0.01 }})

* Controller, its ports in the library's order
actrl [{{ ctrl_inputs | join(" ") }}] [{{ ctrl_outputs | join(" ") }}] controller
.model controller d_cosim(simulation = "{{ library }}" delay = 1e-12)

* Controller outputs at VIN levels into the core, LOCK at 1 V for the trace
aout [{% for bit in range(10) %}sw{{ bit }} {% endfor %}swd boost_en] [{% for bit in range(10) %}sw{{ bit }}_v {% endfor %}swd_v boost_en_v] to_vin
.model to_vin dac_bridge(out_low = 0 out_high = {{ vin }} t_rise = 50p t_fall = 50p)
alock [lock] [lock_v] to_analog
.model to_analog dac_bridge(out_low = 0 out_high = 1 t_rise = 50p t_fall = 50p)

.ic v(vreg)={{ vreg_ic }}
.tran 10p {{ stop_us }}u 0 40p uic

.control
set wr_singlescale
set wr_vecnames
set numdgt=7
run
let vreg = v(vreg)
let code = {% for bit in range(10) %}{{ 2 ** bit }} * v(sw{{ bit }}_v) / {{ vin }}{% if not loop.last %} + {% endif %}{% endfor %}
let dither = v(swd_v) / {{ vin }}
let locked = v(lock_v)
wrdata trace.dat vreg code dither locked
quit
.endc
.end
