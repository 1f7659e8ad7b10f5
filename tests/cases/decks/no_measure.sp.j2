* deck that runs but prints no figure
vsupply supply 0 {{ volts }}
rload supply 0 1k
.control
op
let other = v(supply)
print other
quit
.endc
.end
