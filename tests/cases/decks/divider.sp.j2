* resistive divider with a known figure
vsupply supply 0 {{ volts }}
rtop supply middle 1k
rbottom middle 0 3k
.control
op
let middle_v = v(middle)
print middle_v
quit
.endc
.end
