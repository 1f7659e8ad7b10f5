* loop bench at {{ corner }}, VIN {{ vin }} V, N = {{ n }}, TRIM {{ trim }}, {{ load_ma }} mA, controller RTL through d_cosim
* tables: {{ source }}
{{ header }}
.include {{ cout }}

* Supplies and load
vin vin 0 {{ vin }}
xcout vreg 0 dldo_cout
cextra vreg 0 {{ extra_pf }}p
* The sink falls to zero under 50 mV, as a real load does, so that it never pulls VREG under ground
bload vreg 0 i = {{ load_ma }}m * min(max(v(vreg) / 0.05, 0), 1)

* Array from the DC sweeps of every bit alone
bbits 0 vreg i = {{ off }}{% for bit in array_bits %}
+ + v({{ bit.node }}) * ({{ bit.pwl }}){% endfor %}

* Replica's and shifter's VREG current while the ring runs
breplica vreg 0 i = {{ replica_ua }} * 1e-6

* Replica ring, F_REG against VREG
areplica vreg freg_ring replica_ring
.model replica_ring d_osc(cntl_array = [{{ ring_volts }}] freq_array = [{{ ring_hz }}] duty_cycle = 0.5 init_phase = 0 rise_delay = 1e-12 fall_delay = 1e-12)

* Level shifter's divide-by-2, late by its delay at the lock step
ahigh high d_high
.model d_high d_pullup(load = 0)
alevel high freg_ring zero zero fdiv fdiv_b level_flop
.model level_flop d_tff(clk_delay = {{ level_delay }} set_delay = 1e-12 reset_delay = 1e-12 rise_delay = 1e-12 fall_delay = 1e-12 ic = 0)
azero zero d_low
.model d_low d_pulldown(load = 0)

* Boost ring, free running, passed while the controller enables it
vboost_control boost_control 0 1
aboost_ring boost_control boost_ring boost_osc
.model boost_osc d_osc(cntl_array = [0 2] freq_array = [{{ boost_hz }} {{ boost_hz }}] duty_cycle = 0.5 init_phase = 0 rise_delay = 1e-12 fall_delay = 1e-12)
aboost_gate [boost_ring boost_en] fboost boost_gate
.model boost_gate d_and(rise_delay = 1e-12 fall_delay = 1e-12)

* Reference, N and enable
vfref fref_a 0 pulse(0 1 0 50p 50p {{ half_period_ns - 0.05 }}n {{ 2 * half_period_ns }}n)
venable enable_a 0 pwl(0 0 {{ enable_ns }}n 0 {{ enable_ns + 0.05 }}n 1)
{% for bit in n_bits %}vn{{ bit.index }} n{{ bit.index }}_a 0 {{ bit.level }}
{% endfor %}aref [fref_a enable_a{% for bit in n_bits %} n{{ bit.index }}_a{% endfor %}] [fref enable{% for bit in n_bits %} n{{ bit.index }}{% endfor %}] to_digital
.model to_digital adc_bridge(in_low = 0.4 in_high = 0.6)

* Controller, its ports in the library's order
* Keep the output delay far under the ring's half period: with the default of 1 ns, code changes that followed
* inputs closer than that were lost, and the switch code stuck while the RTL's accumulator went on.
actrl [{{ ctrl_inputs | join(" ") }}] [{{ ctrl_outputs | join(" ") }}] controller
.model controller d_cosim(simulation = "{{ library }}" delay = 1e-12)

* Outputs back to levels of 0 and 1 V
aout [{% for bit in bits_msb_first %}{{ bit }} {% endfor %}swd lock boost_en] [{% for bit in bits_msb_first %}{{ bit }}_v {% endfor %}swd_v lock_v boost_en_v] to_analog
.model to_analog dac_bridge(out_low = 0 out_high = 1 t_rise = 50p t_fall = 50p)

{% if vreg_ic is defined %}.ic v(vreg)={{ vreg_ic }}
{% endif %}.tran {{ step_ns }}n {{ stop_us }}u 0 {{ max_step_ns }}n uic

.control
set wr_singlescale
set wr_vecnames
set numdgt=7
run
let vreg = v(vreg)
let code = {% for bit in array_bits[:10] %}{{ 2 ** loop.index0 }} * v({{ bit.node }}){% if not loop.last %} + {% endif %}{% endfor %}
let dither = v(swd_v)
let locked = v(lock_v)
wrdata trace.dat vreg code dither locked
quit
.endc
.end
