* frictiongain input-referred noise at maximum gain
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
* ngspice over-counts a flat spectrum by 3% at 20 points a decade; 400 points agree to 0.1%
noise v(outp, outn) vdiff dec 400 10 20k
setplot noise2
let input_uv = inoise_total*1e6
echo input_uv = $&input_uv

* input-referred spectrum, for the datasheet
setplot noise1
let input_density = inoise_spectrum
wrdata input_spectrum.txt input_density
.endc
.end
