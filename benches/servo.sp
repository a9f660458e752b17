* frictiongain offset servos: low-frequency response and settling from power-up
.include ../spice/frictiongain.spice

* DC values serve the AC analysis's operating point; the ramps serve the power-up run
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vref vref 0 dc 1.2 pwl(0 0 10u 1.2)
vctrl vctrl 0 1.5
vicm icm 0 dc 0.9 pwl(0 0 10u 0.9)
* 1 mV of DC input offset, which the servos take out after power-up
vdiff diff 0 dc 1m ac 1
einp inp_s icm diff 0 0.5
einn inn_s icm diff 0 -0.5
rinp inp_s inp 1k
rinn inn_s inn 1k
ibias ib 0 dc 1u pwl(0 0 10u 1u)
xdut vdd 0 inp inn outp outn vctrl vref ib frictiongain
cload_p outp 0 2p
cload_n outn 0 2p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* find the high-pass corner and the loss at 10 Hz, both against 1 kHz
ac dec 40 0.01 10k
let gain_db = vdb(outp, outn)
meas ac midband_db find gain_db at=1k
meas ac low_db find gain_db at=10
let corner_db = midband_db - 3
meas ac corner_hz when gain_db=corner_db rise=1
let loss_10hz_db = midband_db - low_db
echo corner_hz = $&corner_hz
echo loss_10hz_db = $&loss_10hz_db
wrdata response_low.txt gain_db

* settle the output offset from a dead supply
* Every node starts at zero. Each servo's capacitor hangs from vcm, so the correction
* starts at zero and the output first shows the whole offset of 48 mV.
tran 1m 4 0 5m uic
let offset_mv = 1000*(v(outp) - v(outn))
meas tran start_mv find offset_mv at=20m
meas tran final_mv avg offset_mv from=3.5 to=4
let away = abs(offset_mv - final_mv)
meas tran settled when away=5 fall=last
let settle_s = settled
echo start_mv = $&start_mv
echo final_mv = $&final_mv
echo settle_s = $&settle_s
.endc
.end
