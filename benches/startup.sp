* frictiongain start-up from a dead supply
.include ../spice/frictiongain.spice

* Ramp the supply, VREF, IBIAS and the input common mode together over 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
vref vref 0 pwl(0 0 10u 1.2)
vctrl vctrl 0 pwl(0 0 10u 1.2)
vicm icm 0 pwl(0 0 10u 0.9)
rinp icm inp 1k
rinn icm inn 1k
ibias ib 0 pwl(0 0 10u 1u)
xdut vdd 0 inp inn outp outn vctrl vref ib frictiongain
cload_p outp 0 2p
cload_n outn 0 2p

.control
set num_threads=1
* start every node at zero instead of an operating point
tran 0.1u 600u 0 0.5u uic
let reference = v(xdut.xcore.vcm)
let error1 = abs((v(xdut.xcore.o1p) + v(xdut.xcore.o1n))/2 - reference)
let error2 = abs((v(outp) + v(outn))/2 - reference)
let error_worst = (error1 + error2 + abs(error1 - error2))/2
meas tran settled when error_worst=0.02 fall=last
let settle_us = settled*1e6
echo settle_us = $&settle_us
let final_error_mv = 1000*error_worst[length(error_worst) - 1]
echo final_error_mv = $&final_error_mv
.endc
.end
