* switch array with the MSB gate line either driven or open
.lib cornerMOSlv.lib mos_{{ process }}
.lib cornerRES.lib res_{{ res }}
.include array.spice
.temp {{ temp }}

vin vin 0 {{ vin }}
vss vss 0 0
vreg vreg 0 {{ "%.4f" | format(vin - 0.15) }}
von on 0 {{ vin }}
vmsb msb 0 {{ msb }}
xarray vin vreg vss on on on on on on on on on msb on dldo_switch_array

.control
op
let imax_ma = i(vreg) * 1e3
print imax_ma
{% if probe %}
let gate_v = v(xarray.{{ probe }})
print gate_v
{% endif %}
quit
.endc
.end
