* frictiongain first cell bandwidth at maximum gain
.include ../build/netlist/bias_gen.spice
.include ../build/netlist/ctrl_split.spice
.include ../build/netlist/vga_cell_p.spice
.include ../build/netlist/dc_servo.spice

vdd vdd 0 {vdd}
vref vref 0 1.2
vctrl vctrl 0 1.5
ibias ib 0 1u

* Bias generator and control splitter wired as in the chain
* The gate lines follow the corner, and vg1n and vg1nx are centred on the first cell's r1cm.
xbias vdd 0 ib vref vbn vbnc vbp vbpc vcm bias_gen
xsplit vdd 0 vctrl vref r1cm vcm vbn vbp vbpc vg1n vg1nx vg2a vg2ax vg2b vg2bx vg1p
+ ctrl_split

* Inputs at 0.9 V common mode through 1 kohm
vicm icm 0 0.9
vdiff diff 0 0 ac 1
einp inp_s icm diff 0 0.5
einn inn_s icm diff 0 -0.5
rinp inp_s inp 1k
rinn inn_s inn 1k

* First cell with its common-mode loop closed, loaded by the second cell
xdut vdd 0 inp inn o1p o1n vg1n vg1nx vg2a vg2ax vcm vbn vbp cm1 cm1 r1cm vga_cell_n
xload vdd 0 o1p o1n outp outn vg1p vg2b vg2bx vcm vbp vbpc cm2 cm2 vga_cell_p
* the cell's own offset servo loads o1p and o1n with its sense gates and correcting drains
xservo1 vdd 0 o1p o1n o1p o1n vcm vbp vbn dc_servo
cload_p outp 0 2p
cload_n outn 0 2p

.control
set num_threads=1
op
let cm_mv = 1000*(v(o1p) + v(o1n))/2
echo cm_mv = $&cm_mv
ac dec 40 10 10meg
let gain_db = vdb(o1p, o1n)
meas ac midband_db find gain_db at=1k
let corner_db = midband_db - 3
meas ac bw_hz when gain_db=corner_db fall=1
let bw_khz = bw_hz/1000
echo bw_khz = $&bw_khz
.endc
.end
