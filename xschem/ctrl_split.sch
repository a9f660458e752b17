v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {control splitter with replica-centred gate lines} -69 -150 0 0 0.6 0.6 {}
T {first drawn by tools/draw_leaf.py from the SPICE sketch ctrl_split.spice; edited by hand since} -69 -100 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1
lab=VDD
sim_pinnumber=1}
C {devices/iopin.sym} 0 40 0 0 {name=p2
lab=VSS
sim_pinnumber=2}
C {devices/ipin.sym} 0 80 0 0 {name=p3
lab=VCTRL
sim_pinnumber=3}
C {devices/ipin.sym} 0 120 0 0 {name=p4
lab=VREF
sim_pinnumber=4}
C {devices/ipin.sym} 0 160 0 0 {name=p5
lab=r1cm
sim_pinnumber=5}
C {devices/ipin.sym} 0 200 0 0 {name=p6
lab=vcm
sim_pinnumber=6}
C {devices/ipin.sym} 0 240 0 0 {name=p7
lab=vbn
sim_pinnumber=7}
C {devices/ipin.sym} 0 280 0 0 {name=p8
lab=vbp
sim_pinnumber=8}
C {devices/ipin.sym} 0 320 0 0 {name=p9
lab=vbpc
sim_pinnumber=9}
C {devices/opin.sym} 0 360 0 0 {name=p10
lab=vg1n
sim_pinnumber=10}
C {devices/opin.sym} 0 400 0 0 {name=p11
lab=vg1nx
sim_pinnumber=11}
C {devices/opin.sym} 0 440 0 0 {name=p12
lab=vg2a
sim_pinnumber=12}
C {devices/opin.sym} 0 480 0 0 {name=p13
lab=vg2ax
sim_pinnumber=13}
C {devices/opin.sym} 0 520 0 0 {name=p14
lab=vg2b
sim_pinnumber=14}
C {devices/opin.sym} 0 560 0 0 {name=p15
lab=vg2bx
sim_pinnumber=15}
C {devices/opin.sym} 0 600 0 0 {name=p16
lab=vg1p
sim_pinnumber=16}
C {sky130_fd_pr/pfet_01v8.sym} 220 100 0 0 {name=MF1A
W=4
L=8
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 240 130 1 1 {name=l1
lab=da}
C {devices/lab_pin.sym} 200 100 0 0 {name=l2
lab=vbp}
C {devices/lab_pin.sym} 240 70 3 1 {name=l3
lab=VDD}
C {devices/lab_pin.sym} 240 100 0 1 {name=l4
lab=VDD}
T {fold source, 2 units for 1 uA} 151 209 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 100 0 0 {name=MF2A
W=4
L=8
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 130 1 1 {name=l5
lab=da}
C {devices/lab_pin.sym} 500 100 0 0 {name=l6
lab=vbp}
C {devices/lab_pin.sym} 540 70 3 1 {name=l7
lab=VDD}
C {devices/lab_pin.sym} 540 100 0 1 {name=l8
lab=VDD}
T {fold source, 2 units for 1 uA} 451 209 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 100 0 0 {name=MF1B
W=4
L=8
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 840 130 1 1 {name=l9
lab=db}
C {devices/lab_pin.sym} 800 100 0 0 {name=l10
lab=vbp}
C {devices/lab_pin.sym} 840 70 3 1 {name=l11
lab=VDD}
C {devices/lab_pin.sym} 840 100 0 1 {name=l12
lab=VDD}
T {fold source, 2 units for 1 uA} 751 209 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 100 0 0 {name=MF2B
W=4
L=8
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1140 130 1 1 {name=l13
lab=db}
C {devices/lab_pin.sym} 1100 100 0 0 {name=l14
lab=vbp}
C {devices/lab_pin.sym} 1140 70 3 1 {name=l15
lab=VDD}
C {devices/lab_pin.sym} 1140 100 0 1 {name=l16
lab=VDD}
T {fold source, 2 units for 1 uA} 1051 209 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 400 0 0 {name=MC1A
W=4
L=1
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 240 430 1 1 {name=l17
lab=dn}
C {devices/lab_pin.sym} 200 400 0 0 {name=l18
lab=vbpc}
C {devices/lab_pin.sym} 240 370 3 1 {name=l19
lab=da}
C {devices/lab_pin.sym} 240 400 0 1 {name=l20
lab=VDD}
T {fold cascode, keeps the pair drain} 151 509 0 0 0.25 0.25 {}
T {high} 151 526 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=MC2A
W=4
L=1
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 430 1 1 {name=l21
lab=dn}
C {devices/lab_pin.sym} 500 400 0 0 {name=l22
lab=vbpc}
C {devices/lab_pin.sym} 540 370 3 1 {name=l23
lab=da}
C {devices/lab_pin.sym} 540 400 0 1 {name=l24
lab=VDD}
T {fold cascode, keeps the pair drain} 451 509 0 0 0.25 0.25 {}
T {high} 451 526 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 400 0 0 {name=MC1B
W=4
L=1
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 840 430 1 1 {name=l25
lab=up}
C {devices/lab_pin.sym} 800 400 0 0 {name=l26
lab=vbpc}
C {devices/lab_pin.sym} 840 370 3 1 {name=l27
lab=db}
C {devices/lab_pin.sym} 840 400 0 1 {name=l28
lab=VDD}
T {fold cascode, keeps the pair drain} 751 509 0 0 0.25 0.25 {}
T {high} 751 526 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 400 0 0 {name=MC2B
W=4
L=1
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1140 430 1 1 {name=l29
lab=up}
C {devices/lab_pin.sym} 1100 400 0 0 {name=l30
lab=vbpc}
C {devices/lab_pin.sym} 1140 370 3 1 {name=l31
lab=db}
C {devices/lab_pin.sym} 1140 400 0 1 {name=l32
lab=VDD}
T {fold cascode, keeps the pair drain} 1051 509 0 0 0.25 0.25 {}
T {high} 1051 526 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 700 0 0 {name=MQUP
W=4
L=8
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 240 730 1 1 {name=l33
lab=pup}
C {devices/lab_pin.sym} 200 700 0 0 {name=l34
lab=pup}
C {devices/lab_pin.sym} 240 670 3 1 {name=l35
lab=VDD}
C {devices/lab_pin.sym} 240 700 0 1 {name=l36
lab=VDD}
T {PMOS master diode} 151 809 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 700 0 0 {name=MQDN
W=4
L=8
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 730 1 1 {name=l37
lab=pdn}
C {devices/lab_pin.sym} 500 700 0 0 {name=l38
lab=pdn}
C {devices/lab_pin.sym} 540 670 3 1 {name=l39
lab=VDD}
C {devices/lab_pin.sym} 540 700 0 1 {name=l40
lab=VDD}
T {PMOS master diode} 451 809 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 700 0 0 {name=ML1N
W=4
L=8
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 840 730 1 1 {name=l41
lab=vg1n}
C {devices/lab_pin.sym} 800 700 0 0 {name=l42
lab=pup}
C {devices/lab_pin.sym} 840 670 3 1 {name=l43
lab=VDD}
C {devices/lab_pin.sym} 840 700 0 1 {name=l44
lab=VDD}
T {line current, rises with VCTRL} 751 809 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 700 0 0 {name=ML1NO
W=4
L=8
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1140 730 1 1 {name=l45
lab=vg1n}
C {devices/lab_pin.sym} 1100 700 0 0 {name=l46
lab=vbp}
C {devices/lab_pin.sym} 1140 670 3 1 {name=l47
lab=VDD}
C {devices/lab_pin.sym} 1140 700 0 1 {name=l48
lab=VDD}
T {feeds the partner offset} 1051 809 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 1000 0 0 {name=ML1NC
W=4
L=8
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 240 1030 1 1 {name=l49
lab=r1top}
C {devices/lab_pin.sym} 200 1000 0 0 {name=l50
lab=pdn}
C {devices/lab_pin.sym} 240 970 3 1 {name=l51
lab=VDD}
C {devices/lab_pin.sym} 240 1000 0 1 {name=l52
lab=VDD}
T {complement, holds the replica current} 151 1109 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1000 0 0 {name=MS1A1
W=4
L=8
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 1030 1 1 {name=l53
lab=a1}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l54
lab=vbp}
C {devices/lab_pin.sym} 540 970 3 1 {name=l55
lab=VDD}
C {devices/lab_pin.sym} 540 1000 0 1 {name=l56
lab=VDD}
T {R1 source copy, follower and diode} 451 1109 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1000 0 0 {name=MS1A2
W=4
L=8
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 840 1030 1 1 {name=l57
lab=a1}
C {devices/lab_pin.sym} 800 1000 0 0 {name=l58
lab=vbp}
C {devices/lab_pin.sym} 840 970 3 1 {name=l59
lab=VDD}
C {devices/lab_pin.sym} 840 1000 0 1 {name=l60
lab=VDD}
T {R1 source copy, follower and diode} 751 1109 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1000 0 0 {name=MS1F
W=20
L=1
nf=1
mult=1
ad=5.8
pd=40.58
as=5.8
ps=40.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1140 1030 1 1 {name=l61
lab=VSS}
C {devices/lab_pin.sym} 1100 1000 0 0 {name=l62
lab=r1cm}
C {devices/lab_pin.sym} 1140 970 3 1 {name=l63
lab=a1}
C {devices/lab_pin.sym} 1140 1000 0 1 {name=l64
lab=a1}
T {follower on the R1 midpoint, matched} 1051 1109 0 0 0.25 0.25 {}
T {to the diode below} 1051 1126 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 1300 0 0 {name=MS1D
W=20
L=1
nf=1
mult=1
ad=5.8
pd=40.58
as=5.8
ps=40.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 240 1330 1 1 {name=l65
lab=s1r}
C {devices/lab_pin.sym} 200 1300 0 0 {name=l66
lab=s1r}
C {devices/lab_pin.sym} 240 1270 3 1 {name=l67
lab=a1}
C {devices/lab_pin.sym} 240 1300 0 1 {name=l68
lab=a1}
T {diode, cancels the follower shift} 151 1409 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1300 0 0 {name=MY1
W=4
L=8
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 1330 1 1 {name=l69
lab=ay}
C {devices/lab_pin.sym} 500 1300 0 0 {name=l70
lab=vbp}
C {devices/lab_pin.sym} 540 1270 3 1 {name=l71
lab=VDD}
C {devices/lab_pin.sym} 540 1300 0 1 {name=l72
lab=VDD}
T {vcm copy source} 451 1409 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1300 0 0 {name=MY2
W=4
L=8
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 840 1330 1 1 {name=l73
lab=ay}
C {devices/lab_pin.sym} 800 1300 0 0 {name=l74
lab=vbp}
C {devices/lab_pin.sym} 840 1270 3 1 {name=l75
lab=VDD}
C {devices/lab_pin.sym} 840 1300 0 1 {name=l76
lab=VDD}
T {vcm copy source} 751 1409 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1300 0 0 {name=MYF
W=20
L=1
nf=1
mult=1
ad=5.8
pd=40.58
as=5.8
ps=40.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1140 1330 1 1 {name=l77
lab=VSS}
C {devices/lab_pin.sym} 1100 1300 0 0 {name=l78
lab=vcm}
C {devices/lab_pin.sym} 1140 1270 3 1 {name=l79
lab=ay}
C {devices/lab_pin.sym} 1140 1300 0 1 {name=l80
lab=ay}
T {follower, matched to the diode below} 1051 1409 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 1600 0 0 {name=MYD
W=20
L=1
nf=1
mult=1
ad=5.8
pd=40.58
as=5.8
ps=40.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 240 1630 1 1 {name=l81
lab=yc}
C {devices/lab_pin.sym} 200 1600 0 0 {name=l82
lab=yc}
C {devices/lab_pin.sym} 240 1570 3 1 {name=l83
lab=ay}
C {devices/lab_pin.sym} 240 1600 0 1 {name=l84
lab=ay}
T {diode, cancels the follower shift} 151 1709 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1600 0 0 {name=ML2A
W=4
L=8
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 1630 1 1 {name=l85
lab=vg2a}
C {devices/lab_pin.sym} 500 1600 0 0 {name=l86
lab=pdn}
C {devices/lab_pin.sym} 540 1570 3 1 {name=l87
lab=VDD}
C {devices/lab_pin.sym} 540 1600 0 1 {name=l88
lab=VDD}
T {line current, falls with VCTRL} 451 1709 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1600 0 0 {name=ML2AO
W=4
L=8
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 840 1630 1 1 {name=l89
lab=vg2a}
C {devices/lab_pin.sym} 800 1600 0 0 {name=l90
lab=vbp}
C {devices/lab_pin.sym} 840 1570 3 1 {name=l91
lab=VDD}
C {devices/lab_pin.sym} 840 1600 0 1 {name=l92
lab=VDD}
T {feeds the partner offset} 751 1709 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1600 0 0 {name=ML2AC
W=4
L=8
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1140 1630 1 1 {name=l93
lab=r2atop}
C {devices/lab_pin.sym} 1100 1600 0 0 {name=l94
lab=pup}
C {devices/lab_pin.sym} 1140 1570 3 1 {name=l95
lab=VDD}
C {devices/lab_pin.sym} 1140 1600 0 1 {name=l96
lab=VDD}
T {complement, holds the replica current} 1051 1709 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 1900 0 0 {name=ML2B
W=4
L=8
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 240 1930 1 1 {name=l97
lab=vg2b}
C {devices/lab_pin.sym} 200 1900 0 0 {name=l98
lab=pdn}
C {devices/lab_pin.sym} 240 1870 3 1 {name=l99
lab=VDD}
C {devices/lab_pin.sym} 240 1900 0 1 {name=l100
lab=VDD}
T {line current, falls with VCTRL} 151 2009 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1900 0 0 {name=ML2BO
W=4
L=8
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 1930 1 1 {name=l101
lab=vg2b}
C {devices/lab_pin.sym} 500 1900 0 0 {name=l102
lab=vbp}
C {devices/lab_pin.sym} 540 1870 3 1 {name=l103
lab=VDD}
C {devices/lab_pin.sym} 540 1900 0 1 {name=l104
lab=VDD}
T {feeds the partner offset} 451 2009 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1900 0 0 {name=ML2BK
W=4
L=8
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 840 1930 1 1 {name=l105
lab=vg2b}
C {devices/lab_pin.sym} 800 1900 0 0 {name=l106
lab=vbp}
C {devices/lab_pin.sym} 840 1870 3 1 {name=l107
lab=VDD}
C {devices/lab_pin.sym} 840 1900 0 1 {name=l108
lab=VDD}
T {centre offset for the narrower swing} 751 2009 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1900 0 0 {name=ML2BC
W=4
L=8
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1140 1930 1 1 {name=l109
lab=r2btop}
C {devices/lab_pin.sym} 1100 1900 0 0 {name=l110
lab=pup}
C {devices/lab_pin.sym} 1140 1870 3 1 {name=l111
lab=VDD}
C {devices/lab_pin.sym} 1140 1900 0 1 {name=l112
lab=VDD}
T {complement, holds the replica current} 1051 2009 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 2200 0 0 {name=MS2R1
W=4
L=8
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 240 2230 1 1 {name=l113
lab=s2r}
C {devices/lab_pin.sym} 200 2200 0 0 {name=l114
lab=vbp}
C {devices/lab_pin.sym} 240 2170 3 1 {name=l115
lab=VDD}
C {devices/lab_pin.sym} 240 2200 0 1 {name=l116
lab=VDD}
T {replica source, pair and diode} 151 2309 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2200 0 0 {name=MS2R2
W=4
L=8
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 2230 1 1 {name=l117
lab=s2r}
C {devices/lab_pin.sym} 500 2200 0 0 {name=l118
lab=vbp}
C {devices/lab_pin.sym} 540 2170 3 1 {name=l119
lab=VDD}
C {devices/lab_pin.sym} 540 2200 0 1 {name=l120
lab=VDD}
T {replica source, pair and diode} 451 2309 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 2200 0 0 {name=MS2R3
W=4
L=8
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 840 2230 1 1 {name=l121
lab=s2r}
C {devices/lab_pin.sym} 800 2200 0 0 {name=l122
lab=vbp}
C {devices/lab_pin.sym} 840 2170 3 1 {name=l123
lab=VDD}
C {devices/lab_pin.sym} 840 2200 0 1 {name=l124
lab=VDD}
T {replica source, pair and diode} 751 2309 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 2200 0 0 {name=MPR
W=20
L=1
nf=1
mult=1
ad=5.8
pd=40.58
as=5.8
ps=40.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1140 2230 1 1 {name=l125
lab=VSS}
C {devices/lab_pin.sym} 1100 2200 0 0 {name=l126
lab=vcm}
C {devices/lab_pin.sym} 1140 2170 3 1 {name=l127
lab=s2r}
C {devices/lab_pin.sym} 1140 2200 0 1 {name=l128
lab=s2r}
T {replica of the second pair, 0.5 uA} 1051 2309 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 2500 0 0 {name=MRR1P
W=3.61
L=1
nf=1
mult=1
ad=1.0469
pd=7.8
as=1.0469
ps=7.8
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 240 2530 1 1 {name=l129
lab=r1ptop}
C {devices/lab_pin.sym} 200 2500 0 0 {name=l130
lab=r1ptop}
C {devices/lab_pin.sym} 240 2470 3 1 {name=l131
lab=s2r}
C {devices/lab_pin.sym} 240 2500 0 1 {name=l132
lab=s2r}
T {R1p replica diode, sets the centre} 151 2609 0 0 0.25 0.25 {}
T {overdrive} 151 2626 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2500 0 0 {name=MW1P
W=4
L=8
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 2530 1 1 {name=l133
lab=wup}
C {devices/lab_pin.sym} 500 2500 0 0 {name=l134
lab=pup}
C {devices/lab_pin.sym} 540 2470 3 1 {name=l135
lab=VDD}
C {devices/lab_pin.sym} 540 2500 0 1 {name=l136
lab=VDD}
T {copy into the wide master} 451 2609 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 2800 0 0 {name=MA
W=8
L=2
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 240 2770 3 1 {name=l137
lab=da}
C {devices/lab_pin.sym} 200 2800 0 0 {name=l138
lab=VCTRL}
C {devices/lab_pin.sym} 240 2830 1 1 {name=l139
lab=sa}
C {devices/lab_pin.sym} 240 2800 0 1 {name=l140
lab=VSS}
T {steering pair, weak inversion} 151 2909 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2800 0 0 {name=MB
W=8
L=2
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 2770 3 1 {name=l141
lab=db}
C {devices/lab_pin.sym} 500 2800 0 0 {name=l142
lab=VREF}
C {devices/lab_pin.sym} 540 2830 1 1 {name=l143
lab=sb}
C {devices/lab_pin.sym} 540 2800 0 1 {name=l144
lab=VSS}
T {steering pair, weak inversion} 451 2909 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 2800 0 0 {name=MTA
W=2
L=8
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 840 2770 3 1 {name=l145
lab=sa}
C {devices/lab_pin.sym} 800 2800 0 0 {name=l146
lab=vbn}
C {devices/lab_pin.sym} 840 2830 1 1 {name=l147
lab=VSS}
C {devices/lab_pin.sym} 840 2800 0 1 {name=l148
lab=VSS}
T {split tail, 0.5 uA} 751 2909 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2800 0 0 {name=MTB
W=2
L=8
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1140 2770 3 1 {name=l149
lab=sb}
C {devices/lab_pin.sym} 1100 2800 0 0 {name=l150
lab=vbn}
C {devices/lab_pin.sym} 1140 2830 1 1 {name=l151
lab=VSS}
C {devices/lab_pin.sym} 1140 2800 0 1 {name=l152
lab=VSS}
T {split tail, 0.5 uA} 1051 2909 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 3100 0 0 {name=MDA
W=2
L=8
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 240 3070 3 1 {name=l153
lab=dn}
C {devices/lab_pin.sym} 200 3100 0 0 {name=l154
lab=dn}
C {devices/lab_pin.sym} 240 3130 1 1 {name=l155
lab=VSS}
C {devices/lab_pin.sym} 240 3100 0 1 {name=l156
lab=VSS}
T {mirror diode of the steered current} 151 3209 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 3100 0 0 {name=MDB
W=2
L=8
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 3070 3 1 {name=l157
lab=up}
C {devices/lab_pin.sym} 500 3100 0 0 {name=l158
lab=up}
C {devices/lab_pin.sym} 540 3130 1 1 {name=l159
lab=VSS}
C {devices/lab_pin.sym} 540 3100 0 1 {name=l160
lab=VSS}
T {mirror diode of the steered current} 451 3209 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 3100 0 0 {name=MKUP
W=2
L=8
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 840 3070 3 1 {name=l161
lab=pup}
C {devices/lab_pin.sym} 800 3100 0 0 {name=l162
lab=up}
C {devices/lab_pin.sym} 840 3130 1 1 {name=l163
lab=VSS}
C {devices/lab_pin.sym} 840 3100 0 1 {name=l164
lab=VSS}
T {copy into the PMOS master} 751 3209 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 3100 0 0 {name=MKDN
W=2
L=8
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1140 3070 3 1 {name=l165
lab=pdn}
C {devices/lab_pin.sym} 1100 3100 0 0 {name=l166
lab=dn}
C {devices/lab_pin.sym} 1140 3130 1 1 {name=l167
lab=VSS}
C {devices/lab_pin.sym} 1140 3100 0 1 {name=l168
lab=VSS}
T {copy into the PMOS master} 1051 3209 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 3400 0 0 {name=MO1N
W=2
L=8
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 240 3370 3 1 {name=l169
lab=vg1nx}
C {devices/lab_pin.sym} 200 3400 0 0 {name=l170
lab=vbn}
C {devices/lab_pin.sym} 240 3430 1 1 {name=l171
lab=VSS}
C {devices/lab_pin.sym} 240 3400 0 1 {name=l172
lab=VSS}
T {partner offset current} 151 3509 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 3400 0 0 {name=MRR1
W=2.58
L=4
nf=1
mult=1
ad=0.7482
pd=5.74
as=0.7482
ps=5.74
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 3370 3 1 {name=l173
lab=r1top}
C {devices/lab_pin.sym} 500 3400 0 0 {name=l174
lab=r1top}
C {devices/lab_pin.sym} 540 3430 1 1 {name=l175
lab=s1r}
C {devices/lab_pin.sym} 540 3400 0 1 {name=l176
lab=VSS}
T {R1 replica diode, sets the centre} 451 3509 0 0 0.25 0.25 {}
T {overdrive} 451 3526 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 3400 0 0 {name=MS1R1
W=2
L=8
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 840 3370 3 1 {name=l177
lab=s1r}
C {devices/lab_pin.sym} 800 3400 0 0 {name=l178
lab=vbn}
C {devices/lab_pin.sym} 840 3430 1 1 {name=l179
lab=VSS}
C {devices/lab_pin.sym} 840 3400 0 1 {name=l180
lab=VSS}
T {R1 source copy sink, diode plus} 751 3509 0 0 0.25 0.25 {}
T {replica current} 751 3526 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 3400 0 0 {name=MS1R2
W=2
L=8
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1140 3370 3 1 {name=l181
lab=s1r}
C {devices/lab_pin.sym} 1100 3400 0 0 {name=l182
lab=vbn}
C {devices/lab_pin.sym} 1140 3430 1 1 {name=l183
lab=VSS}
C {devices/lab_pin.sym} 1140 3400 0 1 {name=l184
lab=VSS}
T {R1 source copy sink, diode plus} 1051 3509 0 0 0.25 0.25 {}
T {replica current} 1051 3526 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 3700 0 0 {name=MS1R3
W=2
L=8
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 240 3670 3 1 {name=l185
lab=s1r}
C {devices/lab_pin.sym} 200 3700 0 0 {name=l186
lab=vbn}
C {devices/lab_pin.sym} 240 3730 1 1 {name=l187
lab=VSS}
C {devices/lab_pin.sym} 240 3700 0 1 {name=l188
lab=VSS}
T {R1 source copy sink, diode plus} 151 3809 0 0 0.25 0.25 {}
T {replica current} 151 3826 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 3700 0 0 {name=MYS1
W=2
L=8
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 3670 3 1 {name=l189
lab=yc}
C {devices/lab_pin.sym} 500 3700 0 0 {name=l190
lab=vbn}
C {devices/lab_pin.sym} 540 3730 1 1 {name=l191
lab=VSS}
C {devices/lab_pin.sym} 540 3700 0 1 {name=l192
lab=VSS}
T {vcm copy sink, diode plus replica} 451 3809 0 0 0.25 0.25 {}
T {currents} 451 3826 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 3700 0 0 {name=MYS2
W=2
L=8
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 840 3670 3 1 {name=l193
lab=yc}
C {devices/lab_pin.sym} 800 3700 0 0 {name=l194
lab=vbn}
C {devices/lab_pin.sym} 840 3730 1 1 {name=l195
lab=VSS}
C {devices/lab_pin.sym} 840 3700 0 1 {name=l196
lab=VSS}
T {vcm copy sink, diode plus replica} 751 3809 0 0 0.25 0.25 {}
T {currents} 751 3826 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 3700 0 0 {name=MYS3
W=2
L=8
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1140 3670 3 1 {name=l197
lab=yc}
C {devices/lab_pin.sym} 1100 3700 0 0 {name=l198
lab=vbn}
C {devices/lab_pin.sym} 1140 3730 1 1 {name=l199
lab=VSS}
C {devices/lab_pin.sym} 1140 3700 0 1 {name=l200
lab=VSS}
T {vcm copy sink, diode plus replica} 1051 3809 0 0 0.25 0.25 {}
T {currents} 1051 3826 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 4000 0 0 {name=MYS4
W=2
L=8
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 240 3970 3 1 {name=l201
lab=yc}
C {devices/lab_pin.sym} 200 4000 0 0 {name=l202
lab=vbn}
C {devices/lab_pin.sym} 240 4030 1 1 {name=l203
lab=VSS}
C {devices/lab_pin.sym} 240 4000 0 1 {name=l204
lab=VSS}
T {vcm copy sink, diode plus replica} 151 4109 0 0 0.25 0.25 {}
T {currents} 151 4126 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 4000 0 0 {name=MYS5
W=2
L=8
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 3970 3 1 {name=l205
lab=yc}
C {devices/lab_pin.sym} 500 4000 0 0 {name=l206
lab=vbn}
C {devices/lab_pin.sym} 540 4030 1 1 {name=l207
lab=VSS}
C {devices/lab_pin.sym} 540 4000 0 1 {name=l208
lab=VSS}
T {vcm copy sink, diode plus replica} 451 4109 0 0 0.25 0.25 {}
T {currents} 451 4126 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 4000 0 0 {name=MYS6
W=2
L=8
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 840 3970 3 1 {name=l209
lab=yc}
C {devices/lab_pin.sym} 800 4000 0 0 {name=l210
lab=vbn}
C {devices/lab_pin.sym} 840 4030 1 1 {name=l211
lab=VSS}
C {devices/lab_pin.sym} 840 4000 0 1 {name=l212
lab=VSS}
T {vcm copy sink, diode plus replica} 751 4109 0 0 0.25 0.25 {}
T {currents} 751 4126 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 4000 0 0 {name=MO2A
W=2
L=8
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1140 3970 3 1 {name=l213
lab=vg2ax}
C {devices/lab_pin.sym} 1100 4000 0 0 {name=l214
lab=vbn}
C {devices/lab_pin.sym} 1140 4030 1 1 {name=l215
lab=VSS}
C {devices/lab_pin.sym} 1140 4000 0 1 {name=l216
lab=VSS}
T {partner offset current} 1051 4109 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 4300 0 0 {name=MO2B
W=2
L=8
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 240 4270 3 1 {name=l217
lab=vg2bx}
C {devices/lab_pin.sym} 200 4300 0 0 {name=l218
lab=vbn}
C {devices/lab_pin.sym} 240 4330 1 1 {name=l219
lab=VSS}
C {devices/lab_pin.sym} 240 4300 0 1 {name=l220
lab=VSS}
T {partner offset current} 151 4409 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 4300 0 0 {name=MRR2A
W=12.36
L=4
nf=1
mult=1
ad=3.5844
pd=25.3
as=3.5844
ps=25.3
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 4270 3 1 {name=l221
lab=r2atop}
C {devices/lab_pin.sym} 500 4300 0 0 {name=l222
lab=r2atop}
C {devices/lab_pin.sym} 540 4330 1 1 {name=l223
lab=yc}
C {devices/lab_pin.sym} 540 4300 0 1 {name=l224
lab=yc}
T {R2 replica diode, isolated p-well} 451 4409 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 4300 0 0 {name=MRR2B
W=18.07
L=4
nf=1
mult=1
ad=5.2403
pd=36.72
as=5.2403
ps=36.72
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 840 4270 3 1 {name=l225
lab=r2btop}
C {devices/lab_pin.sym} 800 4300 0 0 {name=l226
lab=r2btop}
C {devices/lab_pin.sym} 840 4330 1 1 {name=l227
lab=yc}
C {devices/lab_pin.sym} 840 4300 0 1 {name=l228
lab=yc}
T {R2 replica diode, isolated p-well} 751 4409 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 4300 0 0 {name=MWD
W=20
L=8
nf=1
mult=1
ad=5.8
pd=40.58
as=5.8
ps=40.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1140 4270 3 1 {name=l229
lab=wup}
C {devices/lab_pin.sym} 1100 4300 0 0 {name=l230
lab=wup}
C {devices/lab_pin.sym} 1140 4330 1 1 {name=l231
lab=VSS}
C {devices/lab_pin.sym} 1140 4300 0 1 {name=l232
lab=VSS}
T {wide master, deep weak inversion} 1051 4409 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 4600 0 0 {name=ML1P
W=20
L=8
nf=1
mult=1
ad=5.8
pd=40.58
as=5.8
ps=40.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 240 4570 3 1 {name=l233
lab=vg1p}
C {devices/lab_pin.sym} 200 4600 0 0 {name=l234
lab=wup}
C {devices/lab_pin.sym} 240 4630 1 1 {name=l235
lab=VSS}
C {devices/lab_pin.sym} 240 4600 0 1 {name=l236
lab=VSS}
T {line sink, saturated down to 0.1 V} 151 4709 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 4600 0 0 {name=ML1PC
W=2
L=8
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 4570 3 1 {name=l237
lab=r1ptop}
C {devices/lab_pin.sym} 500 4600 0 0 {name=l238
lab=dn}
C {devices/lab_pin.sym} 540 4630 1 1 {name=l239
lab=VSS}
C {devices/lab_pin.sym} 540 4600 0 1 {name=l240
lab=VSS}
T {complement, holds the replica current} 451 4709 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 220 4900 0 0 {name=RS1
W=0.35
L=160.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 220 4930 1 1 {name=l241
lab=sa}
C {devices/lab_pin.sym} 220 4870 3 1 {name=l242
lab=s_1}
C {devices/lab_pin.sym} 200 4900 0 0 {name=l243
lab=VSS}
T {degeneration, sets 0.35 uA of} 151 5009 0 0 0.25 0.25 {}
T {steering at 0.3 V} 151 5026 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 520 4900 0 0 {name=RS2
W=0.35
L=160.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 4930 1 1 {name=l244
lab=s_1}
C {devices/lab_pin.sym} 520 4870 3 1 {name=l245
lab=s_2}
C {devices/lab_pin.sym} 500 4900 0 0 {name=l246
lab=VSS}
T {degeneration, sets 0.35 uA of} 451 5009 0 0 0.25 0.25 {}
T {steering at 0.3 V} 451 5026 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 820 4900 0 0 {name=RS3
W=0.35
L=160.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 820 4930 1 1 {name=l247
lab=s_2}
C {devices/lab_pin.sym} 820 4870 3 1 {name=l248
lab=sb}
C {devices/lab_pin.sym} 800 4900 0 0 {name=l249
lab=VSS}
T {degeneration, sets 0.35 uA of} 751 5009 0 0 0.25 0.25 {}
T {steering at 0.3 V} 751 5026 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1120 4900 0 0 {name=R1N1
W=0.35
L=179.42
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 4930 1 1 {name=l250
lab=vg1n}
C {devices/lab_pin.sym} 1120 4870 3 1 {name=l251
lab=1n_1}
C {devices/lab_pin.sym} 1100 4900 0 0 {name=l252
lab=VSS}
T {vg1n swing, 0.7 of the centre} 1051 5009 0 0 0.25 0.25 {}
T {overdrive} 1051 5026 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 220 5200 0 0 {name=R1N2
W=0.35
L=179.42
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 220 5230 1 1 {name=l253
lab=1n_1}
C {devices/lab_pin.sym} 220 5170 3 1 {name=l254
lab=1n_2}
C {devices/lab_pin.sym} 200 5200 0 0 {name=l255
lab=VSS}
T {vg1n swing, 0.7 of the centre} 151 5309 0 0 0.25 0.25 {}
T {overdrive} 151 5326 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 520 5200 0 0 {name=R1N3
W=0.35
L=179.42
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 5230 1 1 {name=l256
lab=1n_2}
C {devices/lab_pin.sym} 520 5170 3 1 {name=l257
lab=r1top}
C {devices/lab_pin.sym} 500 5200 0 0 {name=l258
lab=VSS}
T {vg1n swing, 0.7 of the centre} 451 5309 0 0 0.25 0.25 {}
T {overdrive} 451 5326 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 820 5200 0 0 {name=R1NX1
W=0.35
L=200.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 820 5230 1 1 {name=l259
lab=vg1n}
C {devices/lab_pin.sym} 820 5170 3 1 {name=l260
lab=1nx_1}
C {devices/lab_pin.sym} 800 5200 0 0 {name=l261
lab=VSS}
T {partner offset, 0.3 V} 751 5309 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1120 5200 0 0 {name=R1NX2
W=0.35
L=200.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 5230 1 1 {name=l262
lab=1nx_1}
C {devices/lab_pin.sym} 1120 5170 3 1 {name=l263
lab=1nx_2}
C {devices/lab_pin.sym} 1100 5200 0 0 {name=l264
lab=VSS}
T {partner offset, 0.3 V} 1051 5309 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 220 5500 0 0 {name=R1NX3
W=0.35
L=200.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 220 5530 1 1 {name=l265
lab=1nx_2}
C {devices/lab_pin.sym} 220 5470 3 1 {name=l266
lab=vg1nx}
C {devices/lab_pin.sym} 200 5500 0 0 {name=l267
lab=VSS}
T {partner offset, 0.3 V} 151 5609 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 520 5500 0 0 {name=R2A1
W=0.35
L=162.75
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 5530 1 1 {name=l268
lab=vg2a}
C {devices/lab_pin.sym} 520 5470 3 1 {name=l269
lab=2a_1}
C {devices/lab_pin.sym} 500 5500 0 0 {name=l270
lab=VSS}
T {vg2a swing} 451 5609 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 820 5500 0 0 {name=R2A2
W=0.35
L=162.75
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 820 5530 1 1 {name=l271
lab=2a_1}
C {devices/lab_pin.sym} 820 5470 3 1 {name=l272
lab=2a_2}
C {devices/lab_pin.sym} 800 5500 0 0 {name=l273
lab=VSS}
T {vg2a swing} 751 5609 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1120 5500 0 0 {name=R2A3
W=0.35
L=162.75
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 5530 1 1 {name=l274
lab=2a_2}
C {devices/lab_pin.sym} 1120 5470 3 1 {name=l275
lab=2a_3}
C {devices/lab_pin.sym} 1100 5500 0 0 {name=l276
lab=VSS}
T {vg2a swing} 1051 5609 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 220 5800 0 0 {name=R2A4
W=0.35
L=162.75
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 220 5830 1 1 {name=l277
lab=2a_3}
C {devices/lab_pin.sym} 220 5770 3 1 {name=l278
lab=r2atop}
C {devices/lab_pin.sym} 200 5800 0 0 {name=l279
lab=VSS}
T {vg2a swing} 151 5909 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 520 5800 0 0 {name=R2AX1
W=0.35
L=200.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 5830 1 1 {name=l280
lab=vg2a}
C {devices/lab_pin.sym} 520 5770 3 1 {name=l281
lab=2ax_1}
C {devices/lab_pin.sym} 500 5800 0 0 {name=l282
lab=VSS}
T {partner offset, 0.3 V} 451 5909 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 820 5800 0 0 {name=R2AX2
W=0.35
L=200.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 820 5830 1 1 {name=l283
lab=2ax_1}
C {devices/lab_pin.sym} 820 5770 3 1 {name=l284
lab=2ax_2}
C {devices/lab_pin.sym} 800 5800 0 0 {name=l285
lab=VSS}
T {partner offset, 0.3 V} 751 5909 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1120 5800 0 0 {name=R2AX3
W=0.35
L=200.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 5830 1 1 {name=l286
lab=2ax_2}
C {devices/lab_pin.sym} 1120 5770 3 1 {name=l287
lab=vg2ax}
C {devices/lab_pin.sym} 1100 5800 0 0 {name=l288
lab=VSS}
T {partner offset, 0.3 V} 1051 5909 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 220 6100 0 0 {name=R2B1
W=0.35
L=179.01
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 220 6130 1 1 {name=l289
lab=vg2b}
C {devices/lab_pin.sym} 220 6070 3 1 {name=l290
lab=2b_1}
C {devices/lab_pin.sym} 200 6100 0 0 {name=l291
lab=VSS}
T {vg2b swing} 151 6209 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 520 6100 0 0 {name=R2B2
W=0.35
L=179.01
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 6130 1 1 {name=l292
lab=2b_1}
C {devices/lab_pin.sym} 520 6070 3 1 {name=l293
lab=r2btop}
C {devices/lab_pin.sym} 500 6100 0 0 {name=l294
lab=VSS}
T {vg2b swing} 451 6209 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 820 6100 0 0 {name=R2BX1
W=0.35
L=200.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 820 6130 1 1 {name=l295
lab=vg2b}
C {devices/lab_pin.sym} 820 6070 3 1 {name=l296
lab=2bx_1}
C {devices/lab_pin.sym} 800 6100 0 0 {name=l297
lab=VSS}
T {partner offset, 0.3 V} 751 6209 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1120 6100 0 0 {name=R2BX2
W=0.35
L=200.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 6130 1 1 {name=l298
lab=2bx_1}
C {devices/lab_pin.sym} 1120 6070 3 1 {name=l299
lab=2bx_2}
C {devices/lab_pin.sym} 1100 6100 0 0 {name=l300
lab=VSS}
T {partner offset, 0.3 V} 1051 6209 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 220 6400 0 0 {name=R2BX3
W=0.35
L=200.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 220 6430 1 1 {name=l301
lab=2bx_2}
C {devices/lab_pin.sym} 220 6370 3 1 {name=l302
lab=vg2bx}
C {devices/lab_pin.sym} 200 6400 0 0 {name=l303
lab=VSS}
T {partner offset, 0.3 V} 151 6509 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 520 6400 0 0 {name=R1P1
W=0.35
L=115.74
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 6430 1 1 {name=l304
lab=r1ptop}
C {devices/lab_pin.sym} 520 6370 3 1 {name=l305
lab=1p_1}
C {devices/lab_pin.sym} 500 6400 0 0 {name=l306
lab=VSS}
T {vg1p swing} 451 6509 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 820 6400 0 0 {name=R1P2
W=0.35
L=115.74
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 820 6430 1 1 {name=l307
lab=1p_1}
C {devices/lab_pin.sym} 820 6370 3 1 {name=l308
lab=vg1p}
C {devices/lab_pin.sym} 800 6400 0 0 {name=l309
lab=VSS}
T {vg1p swing} 751 6509 0 0 0.25 0.25 {}
C {devices/capa.sym} 220 6700 0 0 {name=Cw_vg1n
m=1
value=20f}
C {devices/lab_pin.sym} 220 6670 3 1 {name=l310
lab=vg1n}
C {devices/lab_pin.sym} 220 6730 1 1 {name=l311
lab=VSS}
T {wire load estimate} 151 6809 0 0 0.25 0.25 {}
C {devices/capa.sym} 520 6700 0 0 {name=Cw_vg2a
m=1
value=20f}
C {devices/lab_pin.sym} 520 6670 3 1 {name=l312
lab=vg2a}
C {devices/lab_pin.sym} 520 6730 1 1 {name=l313
lab=VSS}
T {wire load estimate} 451 6809 0 0 0.25 0.25 {}
C {devices/capa.sym} 820 6700 0 0 {name=Cw_vg2b
m=1
value=20f}
C {devices/lab_pin.sym} 820 6670 3 1 {name=l314
lab=vg2b}
C {devices/lab_pin.sym} 820 6730 1 1 {name=l315
lab=VSS}
T {wire load estimate} 751 6809 0 0 0.25 0.25 {}
C {devices/capa.sym} 1120 6700 0 0 {name=Cw_vg1p
m=1
value=20f}
C {devices/lab_pin.sym} 1120 6670 3 1 {name=l316
lab=vg1p}
C {devices/lab_pin.sym} 1120 6730 1 1 {name=l317
lab=VSS}
T {wire load estimate} 1051 6809 0 0 0.25 0.25 {}
