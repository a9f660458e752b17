* frictiongain gain law, 1 kHz gain against VCTRL
.include ../spice/frictiongain.spice
.param vicm=0.9

vdd vdd 0 {vdd}
vref vref 0 1.2
vctrl vctrl 0 1.2
vicm icm 0 {vicm}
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

* sweep the control over 61 points
setplot new
let vctrl = 0.9 + 0.01*vector(61)
let points = length(vctrl)
let gain_db = vector(points)
set sweep = $curplot
let index = 0
while index < points
  let vnow = vctrl[index]
  alter vctrl dc = $&vnow
  ac lin 1 1k 1k
  let gain_db_here = vdb(outp, outn)
  set acplot = $curplot
  setplot $sweep
  let gain_db[index] = {$acplot}.gain_db_here
  destroy $acplot
  let index = index + 1
end
wrdata gain_curve.txt gain_db

* output offset at maximum gain
alter vctrl dc = 1.5
op
let offset_mv = 1000*(v(outp) - v(outn))
echo offset_mv = $&offset_mv
.endc
.end
