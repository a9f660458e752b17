* frictiongain supply power, idle
.include ../spice/frictiongain.spice

vdd vdd 0 {vdd}
vref vref 0 1.2
vctrl vctrl 0 1.2
vicm icm 0 0.9
rinp icm inp 1k
rinn icm inn 1k
ibias ib 0 1u
xdut vdd 0 inp inn outp outn vctrl vref ib frictiongain
cload_p outp 0 2p
cload_n outn 0 2p

.control
set num_threads=1
tran 1u 1.2m 0 2u
let supply_power = -v(vdd)*i(vdd)*1e6
meas tran supply_uw avg supply_power from=0.2m to=1.2m
.endc
.end
