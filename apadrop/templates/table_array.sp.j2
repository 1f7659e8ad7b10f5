* switch array current into VREG at {{ process }}, {{ temp }} C, VIN {{ vin }} V, {{ label }}
* netlist sha1 {{ netlist_id }}
.lib cornerMOSlv.lib mos_{{ process }}
.lib cornerRES.lib res_{{ res }}
.include array.spice
.temp {{ temp }}

vin vin 0 {{ vin }}
vss vss 0 0
vreg vreg 0 {{ vin }}
{% for level in levels %}vsw{{ loop.index0 }} sw{{ loop.index0 }} 0 {{ level }}
{% endfor %}xarray vin vreg vss {% for level in levels %}sw{{ loop.index0 }} {% endfor %}dldo_switch_array

.control
dc vreg {{ "%.4f" | format(vreg_low) }} {{ "%.4f" | format(vin) }} {{ "%.4f" | format(vreg_step) }}
let current_ua = i(vreg) * 1e6
set wr_singlescale
set wr_vecnames
set numdgt=9
wrdata sweep.dat current_ua
quit
.endc
.end
