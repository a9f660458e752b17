* frictiongain whole-chain function, control ramped under a 1 kHz tone
.include ../spice/frictiongain.spice

vdd vdd 0 {vdd}
vref vref 0 1.2
* hold maximum gain, ramp down over 4 ms, hold minimum gain
vctrl vctrl 0 pwl(0 1.5 3m 1.5 7m 0.9 10m 0.9)
vicm icm 0 0.9
vdiff diff 0 sin(0 2.5m 1k)
einp inp_s icm diff 0 0.5
einn inn_s icm diff 0 -0.5
rinp inp_s inp 1k
rinn inn_s inn 1k
ibias ib 0 1u
xdut vdd 0 inp inn outp outn vctrl vref ib frictiongain
cload_p outp 0 2p
cload_n outn 0 2p

.control
set num_threads=1
tran 2u 10m 0 2u
let vout = v(outp) - v(outn)
meas tran swing_max pp vout from=2m to=3m
meas tran swing_min pp vout from=9m to=10m
let span_db = 20*log10(swing_max/swing_min)
let swing_max_mv = 1000*swing_max
let swing_min_mv = 1000*swing_min
echo swing_max_mv = $&swing_max_mv
echo swing_min_mv = $&swing_min_mv
echo span_db = $&span_db
.endc
.end
