* load bench: every switch on, VREG held 150 mV under VIN
.param dropout=0.15

vin vin 0 {vdd}
vss vss 0 0
vreg vreg 0 {vdd-dropout}
vsw on 0 {vdd}
xdut vin vreg vss on on on on on on on on on on on dldo_switch_array

.control
op
let imax_ma = i(vreg) * 1e3
print imax_ma
.endc
.end
