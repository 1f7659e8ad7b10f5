* array's bleeder at res_{{ res }}, {{ temp }} C, VREG {{ vreg }} V
.lib cornerMOSlv.lib mos_{{ process }}
.lib cornerRES.lib res_{{ res }}
.include array.spice
.temp {{ temp }}

vin vin 0 {{ vreg }}
vss vss 0 0
vreg vreg 0 {{ vreg }}
voff off 0 0
xarray vin vreg vss off off off off off off off off off off off dldo_switch_array

.control
op
let bleeder_kohm = -{{ vreg }} / i(vreg) / 1000
print bleeder_kohm
quit
.endc
.end
