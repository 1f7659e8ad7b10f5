* test input: a known code through d_cosim, ports in the library's order
vfref fref_a 0 pwl(0 0 5n 0 5.1n 1)
{% for bit in n_bits %}vn{{ bit.index }} n{{ bit.index }}_a 0 {{ bit.level }}
{% endfor %}ain [fref_a{% for bit in n_bits %} n{{ bit.index }}_a{% endfor %}] [fref{% for bit in n_bits %} n{{ bit.index }}{% endfor %}] to_digital
.model to_digital adc_bridge(in_low = 0.4 in_high = 0.6)
aprobe [{{ inputs | join(" ") }}] [{{ outputs | join(" ") }}] probe
.model probe d_cosim(simulation = "{{ library }}" delay = 1e-12)
aout [{% for bit in range(10) %}sw{{ bit }} {% endfor %}] [{% for bit in range(10) %}sw{{ bit }}_v {% endfor %}] to_analog
.model to_analog dac_bridge(out_low = 0 out_high = 1 t_rise = 50p t_fall = 50p)
.tran 1n 20n

.control
run
let code = {% for bit in range(10) %}{{ 2 ** bit }} * v(sw{{ bit }}_v){% if not loop.last %} + {% endif %}{% endfor %}
meas tran code_read find code at=15n
quit
.endc
.end
