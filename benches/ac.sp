* frictiongain bandwidth at maximum gain
.include ../spice/frictiongain.spice

vdd vdd 0 {vdd}
vref vref 0 1.2
vctrl vctrl 0 1.5
vicm icm 0 0.9
vdiff diff 0 0 ac 1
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
set wr_vecnames
set wr_singlescale
ac dec 40 10 10meg
let gain_db = vdb(outp, outn)
meas ac midband_db find gain_db at=1k
let corner_db = midband_db - 3
meas ac bw_hz when gain_db=corner_db fall=1
let bw_khz = bw_hz/1000
echo bw_khz = $&bw_khz
wrdata response_max.txt gain_db

* response at minimum gain, for the datasheet
alter vctrl dc = 0.9
ac dec 40 10 10meg
let gain_db = vdb(outp, outn)
wrdata response_min.txt gain_db
.endc
.end
