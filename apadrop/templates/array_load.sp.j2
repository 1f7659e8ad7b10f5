* switch array load current at {{ process }}, {{ temp }} C, VIN {{ vin }} V
.lib cornerMOSlv.lib mos_{{ process }}
.lib cornerRES.lib res_{{ res }}
.include array.spice
.temp {{ temp }}

vin vin 0 {{ vin }}
vss vss 0 0
vreg vreg 0 {{ "%.4f" | format(vin - dropout) }}
vsw on 0 {{ vin }}
xarray vin vreg vss on on on on on on on on on on on dldo_switch_array

.control
op
let imax = i(vreg) * 1e3
echo imax_ma = $&imax
quit
.endc
.end
