* sg13_lv_pmos output sweep at {{ process }}, {{ temp }} C, VIN {{ vin }} V
.lib cornerMOSlv.lib mos_{{ process }}
.temp {{ temp }}

vsource src 0 {{ vin }}
vgate gate 0 0
vdrain drain 0 {{ vin }}
xprobe drain gate src src sg13_lv_pmos w={{ width }}u l={{ channel }}u ng={{ fingers }}

.control
dc vdrain {{ vin }} {{ "%.4f" | format(vin - vds_max) }} -{{ vds_step }}
let vds = v(drain) - {{ vin }}
let id_ua_per_um = i(vdrain) * 1e6 / {{ width }}
set wr_singlescale
set wr_vecnames
wrdata sweep.dat vds id_ua_per_um
quit
.endc
.end
