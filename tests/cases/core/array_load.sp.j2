* test input: schematic switch array with every switch on, VREG 150 mV under VIN, at {{ process }}, {{ temp }} C
.lib cornerMOSlv.lib mos_{{ process }}
.lib cornerRES.lib res_{{ res }}
.include {{ array }}
.temp {{ temp }}

vin vin 0 {{ vin }}
vss vss 0 0
vreg vreg 0 {{ vreg }}
von on 0 {{ vin }}
xarray vin vreg vss on on on on on on on on on on on dldo_switch_array

.control
op
let imax_ma = i(vreg) * 1e3
print imax_ma
quit
.endc
.end
