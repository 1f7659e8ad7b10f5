* deck with an element that ngspice can't read
vsupply supply 0 {{ volts }}
rload supply 0
.control
op
let supply_v = v(supply)
print supply_v
quit
.endc
.end
