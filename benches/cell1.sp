* frictiongain first cell bandwidth at maximum gain
.include ../build/netlist/vga_cell_p.spice

vdd vdd 0 {vdd}

* Bias currents into diode-connected devices sized as in bias_gen
ibn vdd vbn 0.5u
xmbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibp vbp 0 0.5u
xmbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibnc vdd vbnc 0.5u
xmbnc1 vbnc vbnc nc1 0 sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbnc2 nc1 vbnc nc2 0 sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbnc3 nc2 vbnc nc3 0 sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbnc4 nc3 vbnc nc4 0 sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbnc5 nc4 vbnc 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibpc vbpc 0 0.5u
xmbpc1 pc1 vbpc vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbpc2 vbpc vbpc pc1 vdd sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Output common-mode reference from the bias divider
vref vref 0 1.2
xrd1 vref d1 0 sky130_fd_pr__res_high_po W=0.35 L=250
xrd2 d1 d2 0 sky130_fd_pr__res_high_po W=0.35 L=250
xrd3 d2 d3 0 sky130_fd_pr__res_high_po W=0.35 L=250
xrd4 d3 vcm 0 sky130_fd_pr__res_high_po W=0.35 L=250
xrd5 vcm d5 0 sky130_fd_pr__res_high_po W=0.35 L=250
xrd6 d5 0 0 sky130_fd_pr__res_high_po W=0.35 L=250

* Gate lines at maximum control
* Each line sits a fixed step above the node the splitter centres it on, with the steps
* of the whole chain's operating point at tt (VCTRL = 1.5 V). The splitter's replica
* loops are not rebuilt here, so the steps do not follow the corner.
eg1n vg1n s1n r1cm 0 1
vs1n s1n 0 1.170
eg1nx vg1nx s1nx r1cm 0 1
vs1nx s1nx 0 0.912
eg2a vg2a s2a vcm 0 1
vs2a s2a 0 0.621
eg2ax vg2ax s2ax vcm 0 1
vs2ax s2ax 0 0.367
eg2b vg2b s2b vcm 0 1
vs2b s2b 0 0.781
eg2bx vg2bx s2bx vcm 0 1
vs2bx s2bx 0 0.442
vg1p vg1p 0 0.101

* Inputs at 0.9 V common mode through 1 kohm
vicm icm 0 0.9
vdiff diff 0 0 ac 1
einp inp_s icm diff 0 0.5
einn inn_s icm diff 0 -0.5
rinp inp_s inp 1k
rinn inn_s inn 1k

* First cell with its common-mode loop closed, loaded by the second cell
xdut vdd 0 inp inn o1p o1n vg1n vg1nx vg2a vg2ax vcm vbn vbp cm1 cm1 r1cm vga_cell_n
xload vdd 0 o1p o1n outp outn vg1p vg2b vg2bx vcm vbn vbnc vbp vbpc cm2 cm2 vga_cell_p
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
