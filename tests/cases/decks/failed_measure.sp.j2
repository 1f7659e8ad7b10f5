* deck whose measure finds no crossing
vsupply supply 0 pulse(0 {{ volts }} 1n 1n 1n 5n 10n)
rload supply 0 1k
.tran 0.1n 20n
.meas tran rise_at when v(supply)={{ volts * 2 }} rise=1
.control
run
quit
.endc
.end
