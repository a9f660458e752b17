v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {control splitter with replica-centred gate lines} -69 -150 0 0 0.6 0.6 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 220 100 0 0 {name=MRS1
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
lab=ar}
C {devices/lab_pin.sym} 200 100 0 0 {name=l2
lab=vbp}
C {devices/lab_pin.sym} 240 70 3 1 {name=l3
lab=VDD}
C {devices/lab_pin.sym} 240 100 0 1 {name=l4
lab=VDD}
T {reference copy source, 2 uA} 151 209 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 100 0 0 {name=MRS2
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
lab=ar}
C {devices/lab_pin.sym} 500 100 0 0 {name=l6
lab=vbp}
C {devices/lab_pin.sym} 540 70 3 1 {name=l7
lab=VDD}
C {devices/lab_pin.sym} 540 100 0 1 {name=l8
lab=VDD}
T {reference copy source, 2 uA} 451 209 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 100 0 0 {name=MRS3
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
lab=ar}
C {devices/lab_pin.sym} 800 100 0 0 {name=l10
lab=vbp}
C {devices/lab_pin.sym} 840 70 3 1 {name=l11
lab=VDD}
C {devices/lab_pin.sym} 840 100 0 1 {name=l12
lab=VDD}
T {reference copy source, 2 uA} 751 209 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 100 0 0 {name=MRS4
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
lab=ar}
C {devices/lab_pin.sym} 1100 100 0 0 {name=l14
lab=vbp}
C {devices/lab_pin.sym} 1140 70 3 1 {name=l15
lab=VDD}
C {devices/lab_pin.sym} 1140 100 0 1 {name=l16
lab=VDD}
T {reference copy source, 2 uA} 1051 209 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 400 0 0 {name=MRF
W=40
L=1
nf=1
mult=1
ad=11.6
pd=80.58
as=11.6
ps=80.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 240 430 1 1 {name=l17
lab=VSS}
C {devices/lab_pin.sym} 200 400 0 0 {name=l18
lab=vcm}
C {devices/lab_pin.sym} 240 370 3 1 {name=l19
lab=ar}
C {devices/lab_pin.sym} 240 400 0 1 {name=l20
lab=ar}
T {follower on vcm, weak inversion} 151 509 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=MRD
W=2
L=2.5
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 430 1 1 {name=l21
lab=xr}
C {devices/lab_pin.sym} 500 400 0 0 {name=l22
lab=xr}
C {devices/lab_pin.sym} 540 370 3 1 {name=l23
lab=ar}
C {devices/lab_pin.sym} 540 400 0 1 {name=l24
lab=ar}
T {diode at much higher density, so the} 451 509 0 0 0.25 0.25 {}
T {resistor sees vcm less a PTAT step} 451 526 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 400 0 0 {name=MRC
W=2
L=2.5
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 840 430 1 1 {name=l25
lab=vbnr}
C {devices/lab_pin.sym} 800 400 0 0 {name=l26
lab=xr}
C {devices/lab_pin.sym} 840 370 3 1 {name=l27
lab=ar}
C {devices/lab_pin.sym} 840 400 0 1 {name=l28
lab=ar}
T {copy of the reference current} 751 509 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 400 0 0 {name=MRP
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
C {devices/lab_pin.sym} 1140 430 1 1 {name=l29
lab=vbpr}
C {devices/lab_pin.sym} 1100 400 0 0 {name=l30
lab=vbpr}
C {devices/lab_pin.sym} 1140 370 3 1 {name=l31
lab=VDD}
C {devices/lab_pin.sym} 1140 400 0 1 {name=l32
lab=VDD}
T {local P line, scales as 1/R} 1051 509 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 700 0 0 {name=MF1A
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
lab=da}
C {devices/lab_pin.sym} 200 700 0 0 {name=l34
lab=vbpr}
C {devices/lab_pin.sym} 240 670 3 1 {name=l35
lab=VDD}
C {devices/lab_pin.sym} 240 700 0 1 {name=l36
lab=VDD}
T {fold source, 2 units for 1 uA} 151 809 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 700 0 0 {name=MF2A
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
lab=da}
C {devices/lab_pin.sym} 500 700 0 0 {name=l38
lab=vbpr}
C {devices/lab_pin.sym} 540 670 3 1 {name=l39
lab=VDD}
C {devices/lab_pin.sym} 540 700 0 1 {name=l40
lab=VDD}
T {fold source, 2 units for 1 uA} 451 809 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 700 0 0 {name=MF1B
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
lab=db}
C {devices/lab_pin.sym} 800 700 0 0 {name=l42
lab=vbpr}
C {devices/lab_pin.sym} 840 670 3 1 {name=l43
lab=VDD}
C {devices/lab_pin.sym} 840 700 0 1 {name=l44
lab=VDD}
T {fold source, 2 units for 1 uA} 751 809 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 700 0 0 {name=MF2B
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
lab=db}
C {devices/lab_pin.sym} 1100 700 0 0 {name=l46
lab=vbpr}
C {devices/lab_pin.sym} 1140 670 3 1 {name=l47
lab=VDD}
C {devices/lab_pin.sym} 1140 700 0 1 {name=l48
lab=VDD}
T {fold source, 2 units for 1 uA} 1051 809 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 1000 0 0 {name=MC1A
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
C {devices/lab_pin.sym} 240 1030 1 1 {name=l49
lab=dn}
C {devices/lab_pin.sym} 200 1000 0 0 {name=l50
lab=vbpc}
C {devices/lab_pin.sym} 240 970 3 1 {name=l51
lab=da}
C {devices/lab_pin.sym} 240 1000 0 1 {name=l52
lab=VDD}
T {fold cascode, keeps the pair drain} 151 1109 0 0 0.25 0.25 {}
T {high} 151 1126 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1000 0 0 {name=MC2A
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
C {devices/lab_pin.sym} 540 1030 1 1 {name=l53
lab=dn}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l54
lab=vbpc}
C {devices/lab_pin.sym} 540 970 3 1 {name=l55
lab=da}
C {devices/lab_pin.sym} 540 1000 0 1 {name=l56
lab=VDD}
T {fold cascode, keeps the pair drain} 451 1109 0 0 0.25 0.25 {}
T {high} 451 1126 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1000 0 0 {name=MC1B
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
C {devices/lab_pin.sym} 840 1030 1 1 {name=l57
lab=up}
C {devices/lab_pin.sym} 800 1000 0 0 {name=l58
lab=vbpc}
C {devices/lab_pin.sym} 840 970 3 1 {name=l59
lab=db}
C {devices/lab_pin.sym} 840 1000 0 1 {name=l60
lab=VDD}
T {fold cascode, keeps the pair drain} 751 1109 0 0 0.25 0.25 {}
T {high} 751 1126 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1000 0 0 {name=MC2B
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
C {devices/lab_pin.sym} 1140 1030 1 1 {name=l61
lab=up}
C {devices/lab_pin.sym} 1100 1000 0 0 {name=l62
lab=vbpc}
C {devices/lab_pin.sym} 1140 970 3 1 {name=l63
lab=db}
C {devices/lab_pin.sym} 1140 1000 0 1 {name=l64
lab=VDD}
T {fold cascode, keeps the pair drain} 1051 1109 0 0 0.25 0.25 {}
T {high} 1051 1126 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 1300 0 0 {name=MQUP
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
C {devices/lab_pin.sym} 240 1330 1 1 {name=l65
lab=pup}
C {devices/lab_pin.sym} 200 1300 0 0 {name=l66
lab=pup}
C {devices/lab_pin.sym} 240 1270 3 1 {name=l67
lab=VDD}
C {devices/lab_pin.sym} 240 1300 0 1 {name=l68
lab=VDD}
T {PMOS master diode} 151 1409 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1300 0 0 {name=MQDN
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
lab=pdn}
C {devices/lab_pin.sym} 500 1300 0 0 {name=l70
lab=pdn}
C {devices/lab_pin.sym} 540 1270 3 1 {name=l71
lab=VDD}
C {devices/lab_pin.sym} 540 1300 0 1 {name=l72
lab=VDD}
T {PMOS master diode} 451 1409 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1300 0 0 {name=ML1N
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
lab=vg1n}
C {devices/lab_pin.sym} 800 1300 0 0 {name=l74
lab=pup}
C {devices/lab_pin.sym} 840 1270 3 1 {name=l75
lab=VDD}
C {devices/lab_pin.sym} 840 1300 0 1 {name=l76
lab=VDD}
T {line current, rises with VCTRL} 751 1409 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1300 0 0 {name=ML1NO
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
C {devices/lab_pin.sym} 1140 1330 1 1 {name=l77
lab=vg1n}
C {devices/lab_pin.sym} 1100 1300 0 0 {name=l78
lab=vbpr}
C {devices/lab_pin.sym} 1140 1270 3 1 {name=l79
lab=VDD}
C {devices/lab_pin.sym} 1140 1300 0 1 {name=l80
lab=VDD}
T {feeds the partner offset} 1051 1409 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 1600 0 0 {name=ML1NC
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
C {devices/lab_pin.sym} 240 1630 1 1 {name=l81
lab=r1top}
C {devices/lab_pin.sym} 200 1600 0 0 {name=l82
lab=pdn}
C {devices/lab_pin.sym} 240 1570 3 1 {name=l83
lab=VDD}
C {devices/lab_pin.sym} 240 1600 0 1 {name=l84
lab=VDD}
T {complement, holds the replica current} 151 1709 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1600 0 0 {name=MS1A1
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
lab=a1}
C {devices/lab_pin.sym} 500 1600 0 0 {name=l86
lab=vbp}
C {devices/lab_pin.sym} 540 1570 3 1 {name=l87
lab=VDD}
C {devices/lab_pin.sym} 540 1600 0 1 {name=l88
lab=VDD}
T {R1 source copy, follower and diode} 451 1709 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1600 0 0 {name=MS1A2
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
lab=a1}
C {devices/lab_pin.sym} 800 1600 0 0 {name=l90
lab=vbp}
C {devices/lab_pin.sym} 840 1570 3 1 {name=l91
lab=VDD}
C {devices/lab_pin.sym} 840 1600 0 1 {name=l92
lab=VDD}
T {R1 source copy, follower and diode} 751 1709 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1600 0 0 {name=MS1F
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
C {devices/lab_pin.sym} 1140 1630 1 1 {name=l93
lab=VSS}
C {devices/lab_pin.sym} 1100 1600 0 0 {name=l94
lab=r1cm}
C {devices/lab_pin.sym} 1140 1570 3 1 {name=l95
lab=a1}
C {devices/lab_pin.sym} 1140 1600 0 1 {name=l96
lab=a1}
T {follower on the R1 midpoint, matched} 1051 1709 0 0 0.25 0.25 {}
T {to the diode below} 1051 1726 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 1900 0 0 {name=MS1D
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
C {devices/lab_pin.sym} 240 1930 1 1 {name=l97
lab=s1r}
C {devices/lab_pin.sym} 200 1900 0 0 {name=l98
lab=s1r}
C {devices/lab_pin.sym} 240 1870 3 1 {name=l99
lab=a1}
C {devices/lab_pin.sym} 240 1900 0 1 {name=l100
lab=a1}
T {diode, cancels the follower shift} 151 2009 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1900 0 0 {name=MY1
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
lab=ay}
C {devices/lab_pin.sym} 500 1900 0 0 {name=l102
lab=vbp}
C {devices/lab_pin.sym} 540 1870 3 1 {name=l103
lab=VDD}
C {devices/lab_pin.sym} 540 1900 0 1 {name=l104
lab=VDD}
T {vcm copy source} 451 2009 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1900 0 0 {name=MY2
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
lab=ay}
C {devices/lab_pin.sym} 800 1900 0 0 {name=l106
lab=vbp}
C {devices/lab_pin.sym} 840 1870 3 1 {name=l107
lab=VDD}
C {devices/lab_pin.sym} 840 1900 0 1 {name=l108
lab=VDD}
T {vcm copy source} 751 2009 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1900 0 0 {name=MYF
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
C {devices/lab_pin.sym} 1140 1930 1 1 {name=l109
lab=VSS}
C {devices/lab_pin.sym} 1100 1900 0 0 {name=l110
lab=vcm}
C {devices/lab_pin.sym} 1140 1870 3 1 {name=l111
lab=ay}
C {devices/lab_pin.sym} 1140 1900 0 1 {name=l112
lab=ay}
T {follower, matched to the diode below} 1051 2009 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 2200 0 0 {name=MYD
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
C {devices/lab_pin.sym} 240 2230 1 1 {name=l113
lab=yc}
C {devices/lab_pin.sym} 200 2200 0 0 {name=l114
lab=yc}
C {devices/lab_pin.sym} 240 2170 3 1 {name=l115
lab=ay}
C {devices/lab_pin.sym} 240 2200 0 1 {name=l116
lab=ay}
T {diode, cancels the follower shift} 151 2309 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2200 0 0 {name=ML2A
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
lab=vg2a}
C {devices/lab_pin.sym} 500 2200 0 0 {name=l118
lab=pdn}
C {devices/lab_pin.sym} 540 2170 3 1 {name=l119
lab=VDD}
C {devices/lab_pin.sym} 540 2200 0 1 {name=l120
lab=VDD}
T {line current, falls with VCTRL} 451 2309 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 2200 0 0 {name=ML2AO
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
lab=vg2a}
C {devices/lab_pin.sym} 800 2200 0 0 {name=l122
lab=vbpr}
C {devices/lab_pin.sym} 840 2170 3 1 {name=l123
lab=VDD}
C {devices/lab_pin.sym} 840 2200 0 1 {name=l124
lab=VDD}
T {feeds the partner offset} 751 2309 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 2200 0 0 {name=ML2AC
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
C {devices/lab_pin.sym} 1140 2230 1 1 {name=l125
lab=r2atop}
C {devices/lab_pin.sym} 1100 2200 0 0 {name=l126
lab=pup}
C {devices/lab_pin.sym} 1140 2170 3 1 {name=l127
lab=VDD}
C {devices/lab_pin.sym} 1140 2200 0 1 {name=l128
lab=VDD}
T {complement, holds the replica current} 1051 2309 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 2500 0 0 {name=ML2B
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
C {devices/lab_pin.sym} 240 2530 1 1 {name=l129
lab=vg2b}
C {devices/lab_pin.sym} 200 2500 0 0 {name=l130
lab=pdn}
C {devices/lab_pin.sym} 240 2470 3 1 {name=l131
lab=VDD}
C {devices/lab_pin.sym} 240 2500 0 1 {name=l132
lab=VDD}
T {line current, falls with VCTRL} 151 2609 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2500 0 0 {name=ML2BO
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
lab=vg2b}
C {devices/lab_pin.sym} 500 2500 0 0 {name=l134
lab=vbpr}
C {devices/lab_pin.sym} 540 2470 3 1 {name=l135
lab=VDD}
C {devices/lab_pin.sym} 540 2500 0 1 {name=l136
lab=VDD}
T {feeds the partner offset} 451 2609 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 2500 0 0 {name=ML2BK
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
C {devices/lab_pin.sym} 840 2530 1 1 {name=l137
lab=vg2b}
C {devices/lab_pin.sym} 800 2500 0 0 {name=l138
lab=vbpr}
C {devices/lab_pin.sym} 840 2470 3 1 {name=l139
lab=VDD}
C {devices/lab_pin.sym} 840 2500 0 1 {name=l140
lab=VDD}
T {centre offset for the narrower swing} 751 2609 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 2500 0 0 {name=ML2BC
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
C {devices/lab_pin.sym} 1140 2530 1 1 {name=l141
lab=r2btop}
C {devices/lab_pin.sym} 1100 2500 0 0 {name=l142
lab=pup}
C {devices/lab_pin.sym} 1140 2470 3 1 {name=l143
lab=VDD}
C {devices/lab_pin.sym} 1140 2500 0 1 {name=l144
lab=VDD}
T {complement, holds the replica current} 1051 2609 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 2800 0 0 {name=MS2R1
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
C {devices/lab_pin.sym} 240 2830 1 1 {name=l145
lab=s2r}
C {devices/lab_pin.sym} 200 2800 0 0 {name=l146
lab=vbp}
C {devices/lab_pin.sym} 240 2770 3 1 {name=l147
lab=VDD}
C {devices/lab_pin.sym} 240 2800 0 1 {name=l148
lab=VDD}
T {replica source, pair current} 151 2909 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2800 0 0 {name=MS2R2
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
C {devices/lab_pin.sym} 540 2830 1 1 {name=l149
lab=s2r}
C {devices/lab_pin.sym} 500 2800 0 0 {name=l150
lab=vbpr}
C {devices/lab_pin.sym} 540 2770 3 1 {name=l151
lab=VDD}
C {devices/lab_pin.sym} 540 2800 0 1 {name=l152
lab=VDD}
T {replica source, diode current} 451 2909 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 2800 0 0 {name=MS2R3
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
C {devices/lab_pin.sym} 840 2830 1 1 {name=l153
lab=s2r}
C {devices/lab_pin.sym} 800 2800 0 0 {name=l154
lab=vbpr}
C {devices/lab_pin.sym} 840 2770 3 1 {name=l155
lab=VDD}
C {devices/lab_pin.sym} 840 2800 0 1 {name=l156
lab=VDD}
T {replica source, diode current} 751 2909 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 2800 0 0 {name=MPR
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
C {devices/lab_pin.sym} 1140 2830 1 1 {name=l157
lab=VSS}
C {devices/lab_pin.sym} 1100 2800 0 0 {name=l158
lab=vcm}
C {devices/lab_pin.sym} 1140 2770 3 1 {name=l159
lab=s2r}
C {devices/lab_pin.sym} 1140 2800 0 1 {name=l160
lab=s2r}
T {replica of the second pair, 0.5 uA} 1051 2909 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 3100 0 0 {name=MRR1P
W=2.15
L=1
nf=1
mult=1
ad=0.6235
pd=4.88
as=0.6235
ps=4.88
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 240 3130 1 1 {name=l161
lab=r1ptop}
C {devices/lab_pin.sym} 200 3100 0 0 {name=l162
lab=r1ptop}
C {devices/lab_pin.sym} 240 3070 3 1 {name=l163
lab=s2r}
C {devices/lab_pin.sym} 240 3100 0 1 {name=l164
lab=s2r}
T {R1p replica diode, sets the centre} 151 3209 0 0 0.25 0.25 {}
T {overdrive} 151 3226 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 3100 0 0 {name=MW1P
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
C {devices/lab_pin.sym} 540 3130 1 1 {name=l165
lab=wup}
C {devices/lab_pin.sym} 500 3100 0 0 {name=l166
lab=pup}
C {devices/lab_pin.sym} 540 3070 3 1 {name=l167
lab=VDD}
C {devices/lab_pin.sym} 540 3100 0 1 {name=l168
lab=VDD}
T {copy into the wide master} 451 3209 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 3400 0 0 {name=MRN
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
lab=vbnr}
C {devices/lab_pin.sym} 200 3400 0 0 {name=l170
lab=vbnr}
C {devices/lab_pin.sym} 240 3430 1 1 {name=l171
lab=VSS}
C {devices/lab_pin.sym} 240 3400 0 1 {name=l172
lab=VSS}
T {local N line, scales as 1/R} 151 3509 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 3400 0 0 {name=MRK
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
C {devices/lab_pin.sym} 540 3370 3 1 {name=l173
lab=vbpr}
C {devices/lab_pin.sym} 500 3400 0 0 {name=l174
lab=vbnr}
C {devices/lab_pin.sym} 540 3430 1 1 {name=l175
lab=VSS}
C {devices/lab_pin.sym} 540 3400 0 1 {name=l176
lab=VSS}
T {copy into the local P line} 451 3509 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 3400 0 0 {name=MA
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
C {devices/lab_pin.sym} 840 3370 3 1 {name=l177
lab=da}
C {devices/lab_pin.sym} 800 3400 0 0 {name=l178
lab=VCTRL}
C {devices/lab_pin.sym} 840 3430 1 1 {name=l179
lab=sa}
C {devices/lab_pin.sym} 840 3400 0 1 {name=l180
lab=VSS}
T {steering pair, weak inversion} 751 3509 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 3400 0 0 {name=MB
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
C {devices/lab_pin.sym} 1140 3370 3 1 {name=l181
lab=db}
C {devices/lab_pin.sym} 1100 3400 0 0 {name=l182
lab=VREF}
C {devices/lab_pin.sym} 1140 3430 1 1 {name=l183
lab=sb}
C {devices/lab_pin.sym} 1140 3400 0 1 {name=l184
lab=VSS}
T {steering pair, weak inversion} 1051 3509 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 3700 0 0 {name=MTA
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
lab=sa}
C {devices/lab_pin.sym} 200 3700 0 0 {name=l186
lab=vbnr}
C {devices/lab_pin.sym} 240 3730 1 1 {name=l187
lab=VSS}
C {devices/lab_pin.sym} 240 3700 0 1 {name=l188
lab=VSS}
T {split tail, 0.5 uA} 151 3809 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 3700 0 0 {name=MTB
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
lab=sb}
C {devices/lab_pin.sym} 500 3700 0 0 {name=l190
lab=vbnr}
C {devices/lab_pin.sym} 540 3730 1 1 {name=l191
lab=VSS}
C {devices/lab_pin.sym} 540 3700 0 1 {name=l192
lab=VSS}
T {split tail, 0.5 uA} 451 3809 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 3700 0 0 {name=MDA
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
lab=dn}
C {devices/lab_pin.sym} 800 3700 0 0 {name=l194
lab=dn}
C {devices/lab_pin.sym} 840 3730 1 1 {name=l195
lab=VSS}
C {devices/lab_pin.sym} 840 3700 0 1 {name=l196
lab=VSS}
T {mirror diode of the steered current} 751 3809 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 3700 0 0 {name=MDB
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
lab=up}
C {devices/lab_pin.sym} 1100 3700 0 0 {name=l198
lab=up}
C {devices/lab_pin.sym} 1140 3730 1 1 {name=l199
lab=VSS}
C {devices/lab_pin.sym} 1140 3700 0 1 {name=l200
lab=VSS}
T {mirror diode of the steered current} 1051 3809 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 4000 0 0 {name=MKUP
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
lab=pup}
C {devices/lab_pin.sym} 200 4000 0 0 {name=l202
lab=up}
C {devices/lab_pin.sym} 240 4030 1 1 {name=l203
lab=VSS}
C {devices/lab_pin.sym} 240 4000 0 1 {name=l204
lab=VSS}
T {copy into the PMOS master} 151 4109 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 4000 0 0 {name=MKDN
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
lab=pdn}
C {devices/lab_pin.sym} 500 4000 0 0 {name=l206
lab=dn}
C {devices/lab_pin.sym} 540 4030 1 1 {name=l207
lab=VSS}
C {devices/lab_pin.sym} 540 4000 0 1 {name=l208
lab=VSS}
T {copy into the PMOS master} 451 4109 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 4000 0 0 {name=MO1N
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
lab=vg1nx}
C {devices/lab_pin.sym} 800 4000 0 0 {name=l210
lab=vbnr}
C {devices/lab_pin.sym} 840 4030 1 1 {name=l211
lab=VSS}
C {devices/lab_pin.sym} 840 4000 0 1 {name=l212
lab=VSS}
T {partner offset current} 751 4109 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 4000 0 0 {name=MRR1
W=1.59
L=4
nf=1
mult=1
ad=0.4611
pd=3.76
as=0.4611
ps=3.76
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1140 3970 3 1 {name=l213
lab=r1top}
C {devices/lab_pin.sym} 1100 4000 0 0 {name=l214
lab=r1top}
C {devices/lab_pin.sym} 1140 4030 1 1 {name=l215
lab=s1r}
C {devices/lab_pin.sym} 1140 4000 0 1 {name=l216
lab=VSS}
T {R1 replica diode, sets the centre} 1051 4109 0 0 0.25 0.25 {}
T {overdrive} 1051 4126 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 4300 0 0 {name=MS1R1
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
lab=s1r}
C {devices/lab_pin.sym} 200 4300 0 0 {name=l218
lab=vbn}
C {devices/lab_pin.sym} 240 4330 1 1 {name=l219
lab=VSS}
C {devices/lab_pin.sym} 240 4300 0 1 {name=l220
lab=VSS}
T {R1 source copy sink, diode current} 151 4409 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 4300 0 0 {name=MS1R2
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
C {devices/lab_pin.sym} 540 4270 3 1 {name=l221
lab=s1r}
C {devices/lab_pin.sym} 500 4300 0 0 {name=l222
lab=vbnr}
C {devices/lab_pin.sym} 540 4330 1 1 {name=l223
lab=VSS}
C {devices/lab_pin.sym} 540 4300 0 1 {name=l224
lab=VSS}
T {R1 source copy sink, replica current} 451 4409 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 4300 0 0 {name=MS1R3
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
C {devices/lab_pin.sym} 840 4270 3 1 {name=l225
lab=s1r}
C {devices/lab_pin.sym} 800 4300 0 0 {name=l226
lab=vbnr}
C {devices/lab_pin.sym} 840 4330 1 1 {name=l227
lab=VSS}
C {devices/lab_pin.sym} 840 4300 0 1 {name=l228
lab=VSS}
T {R1 source copy sink, replica current} 751 4409 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 4300 0 0 {name=MYS1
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
C {devices/lab_pin.sym} 1140 4270 3 1 {name=l229
lab=yc}
C {devices/lab_pin.sym} 1100 4300 0 0 {name=l230
lab=vbn}
C {devices/lab_pin.sym} 1140 4330 1 1 {name=l231
lab=VSS}
C {devices/lab_pin.sym} 1140 4300 0 1 {name=l232
lab=VSS}
T {vcm copy sink, diode current} 1051 4409 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 4600 0 0 {name=MYS2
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
C {devices/lab_pin.sym} 240 4570 3 1 {name=l233
lab=yc}
C {devices/lab_pin.sym} 200 4600 0 0 {name=l234
lab=vbnr}
C {devices/lab_pin.sym} 240 4630 1 1 {name=l235
lab=VSS}
C {devices/lab_pin.sym} 240 4600 0 1 {name=l236
lab=VSS}
T {vcm copy sink, replica currents} 151 4709 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 4600 0 0 {name=MYS3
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
lab=yc}
C {devices/lab_pin.sym} 500 4600 0 0 {name=l238
lab=vbnr}
C {devices/lab_pin.sym} 540 4630 1 1 {name=l239
lab=VSS}
C {devices/lab_pin.sym} 540 4600 0 1 {name=l240
lab=VSS}
T {vcm copy sink, replica currents} 451 4709 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 4600 0 0 {name=MYS4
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
C {devices/lab_pin.sym} 840 4570 3 1 {name=l241
lab=yc}
C {devices/lab_pin.sym} 800 4600 0 0 {name=l242
lab=vbnr}
C {devices/lab_pin.sym} 840 4630 1 1 {name=l243
lab=VSS}
C {devices/lab_pin.sym} 840 4600 0 1 {name=l244
lab=VSS}
T {vcm copy sink, replica currents} 751 4709 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 4600 0 0 {name=MYS5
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
C {devices/lab_pin.sym} 1140 4570 3 1 {name=l245
lab=yc}
C {devices/lab_pin.sym} 1100 4600 0 0 {name=l246
lab=vbnr}
C {devices/lab_pin.sym} 1140 4630 1 1 {name=l247
lab=VSS}
C {devices/lab_pin.sym} 1140 4600 0 1 {name=l248
lab=VSS}
T {vcm copy sink, replica currents} 1051 4709 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 4900 0 0 {name=MYS6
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
C {devices/lab_pin.sym} 240 4870 3 1 {name=l249
lab=yc}
C {devices/lab_pin.sym} 200 4900 0 0 {name=l250
lab=vbnr}
C {devices/lab_pin.sym} 240 4930 1 1 {name=l251
lab=VSS}
C {devices/lab_pin.sym} 240 4900 0 1 {name=l252
lab=VSS}
T {vcm copy sink, replica currents} 151 5009 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 4900 0 0 {name=MO2A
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
C {devices/lab_pin.sym} 540 4870 3 1 {name=l253
lab=vg2ax}
C {devices/lab_pin.sym} 500 4900 0 0 {name=l254
lab=vbnr}
C {devices/lab_pin.sym} 540 4930 1 1 {name=l255
lab=VSS}
C {devices/lab_pin.sym} 540 4900 0 1 {name=l256
lab=VSS}
T {partner offset current} 451 5009 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 4900 0 0 {name=MO2B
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
C {devices/lab_pin.sym} 840 4870 3 1 {name=l257
lab=vg2bx}
C {devices/lab_pin.sym} 800 4900 0 0 {name=l258
lab=vbnr}
C {devices/lab_pin.sym} 840 4930 1 1 {name=l259
lab=VSS}
C {devices/lab_pin.sym} 840 4900 0 1 {name=l260
lab=VSS}
T {partner offset current} 751 5009 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 4900 0 0 {name=MRR2A
W=5.77
L=4
nf=1
mult=1
ad=1.6733
pd=12.12
as=1.6733
ps=12.12
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1140 4870 3 1 {name=l261
lab=r2atop}
C {devices/lab_pin.sym} 1100 4900 0 0 {name=l262
lab=r2atop}
C {devices/lab_pin.sym} 1140 4930 1 1 {name=l263
lab=yc}
C {devices/lab_pin.sym} 1140 4900 0 1 {name=l264
lab=yc}
T {R2 replica diode, isolated p-well} 1051 5009 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 5200 0 0 {name=MRR2B
W=5.2
L=4
nf=1
mult=1
ad=1.508
pd=10.98
as=1.508
ps=10.98
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 240 5170 3 1 {name=l265
lab=r2btop}
C {devices/lab_pin.sym} 200 5200 0 0 {name=l266
lab=r2btop}
C {devices/lab_pin.sym} 240 5230 1 1 {name=l267
lab=yc}
C {devices/lab_pin.sym} 240 5200 0 1 {name=l268
lab=yc}
T {R2 replica diode, isolated p-well} 151 5309 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 5200 0 0 {name=MWD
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
C {devices/lab_pin.sym} 540 5170 3 1 {name=l269
lab=wup}
C {devices/lab_pin.sym} 500 5200 0 0 {name=l270
lab=wup}
C {devices/lab_pin.sym} 540 5230 1 1 {name=l271
lab=VSS}
C {devices/lab_pin.sym} 540 5200 0 1 {name=l272
lab=VSS}
T {wide master, deep weak inversion} 451 5309 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 5200 0 0 {name=ML1P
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
C {devices/lab_pin.sym} 840 5170 3 1 {name=l273
lab=vg1p}
C {devices/lab_pin.sym} 800 5200 0 0 {name=l274
lab=wup}
C {devices/lab_pin.sym} 840 5230 1 1 {name=l275
lab=VSS}
C {devices/lab_pin.sym} 840 5200 0 1 {name=l276
lab=VSS}
T {line sink, saturated down to 0.1 V} 751 5309 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 5200 0 0 {name=ML1PC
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
C {devices/lab_pin.sym} 1140 5170 3 1 {name=l277
lab=r1ptop}
C {devices/lab_pin.sym} 1100 5200 0 0 {name=l278
lab=dn}
C {devices/lab_pin.sym} 1140 5230 1 1 {name=l279
lab=VSS}
C {devices/lab_pin.sym} 1140 5200 0 1 {name=l280
lab=VSS}
T {complement, holds the replica current} 1051 5309 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 220 5500 0 0 {name=RREF1
W=0.35
L=186.67
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 220 5530 1 1 {name=l281
lab=xr}
C {devices/lab_pin.sym} 220 5470 3 1 {name=l282
lab=ref_1}
C {devices/lab_pin.sym} 200 5500 0 0 {name=l283
lab=VSS}
T {reference, 0.5 uA from vcm} 151 5609 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 520 5500 0 0 {name=RREF2
W=0.35
L=186.67
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 5530 1 1 {name=l284
lab=ref_1}
C {devices/lab_pin.sym} 520 5470 3 1 {name=l285
lab=ref_2}
C {devices/lab_pin.sym} 500 5500 0 0 {name=l286
lab=VSS}
T {reference, 0.5 uA from vcm} 451 5609 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 820 5500 0 0 {name=RREF3
W=0.35
L=186.67
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 820 5530 1 1 {name=l287
lab=ref_2}
C {devices/lab_pin.sym} 820 5470 3 1 {name=l288
lab=VSS}
C {devices/lab_pin.sym} 800 5500 0 0 {name=l289
lab=VSS}
T {reference, 0.5 uA from vcm} 751 5609 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1120 5500 0 0 {name=RS1
W=0.35
L=160.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 5530 1 1 {name=l290
lab=sa}
C {devices/lab_pin.sym} 1120 5470 3 1 {name=l291
lab=s_1}
C {devices/lab_pin.sym} 1100 5500 0 0 {name=l292
lab=VSS}
T {degeneration, sets 0.35 uA of} 1051 5609 0 0 0.25 0.25 {}
T {steering at 0.3 V} 1051 5626 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 220 5800 0 0 {name=RS2
W=0.35
L=160.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 220 5830 1 1 {name=l293
lab=s_1}
C {devices/lab_pin.sym} 220 5770 3 1 {name=l294
lab=s_2}
C {devices/lab_pin.sym} 200 5800 0 0 {name=l295
lab=VSS}
T {degeneration, sets 0.35 uA of} 151 5909 0 0 0.25 0.25 {}
T {steering at 0.3 V} 151 5926 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 520 5800 0 0 {name=RS3
W=0.35
L=160.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 5830 1 1 {name=l296
lab=s_2}
C {devices/lab_pin.sym} 520 5770 3 1 {name=l297
lab=sb}
C {devices/lab_pin.sym} 500 5800 0 0 {name=l298
lab=VSS}
T {degeneration, sets 0.35 uA of} 451 5909 0 0 0.25 0.25 {}
T {steering at 0.3 V} 451 5926 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 820 5800 0 0 {name=R1N1
W=0.35
L=192.23
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 820 5830 1 1 {name=l299
lab=vg1n}
C {devices/lab_pin.sym} 820 5770 3 1 {name=l300
lab=1n_1}
C {devices/lab_pin.sym} 800 5800 0 0 {name=l301
lab=VSS}
T {vg1n swing, 0.7 of the centre} 751 5909 0 0 0.25 0.25 {}
T {overdrive} 751 5926 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1120 5800 0 0 {name=R1N2
W=0.35
L=192.23
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 5830 1 1 {name=l302
lab=1n_1}
C {devices/lab_pin.sym} 1120 5770 3 1 {name=l303
lab=1n_2}
C {devices/lab_pin.sym} 1100 5800 0 0 {name=l304
lab=VSS}
T {vg1n swing, 0.7 of the centre} 1051 5909 0 0 0.25 0.25 {}
T {overdrive} 1051 5926 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 220 6100 0 0 {name=R1N3
W=0.35
L=192.23
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 220 6130 1 1 {name=l305
lab=1n_2}
C {devices/lab_pin.sym} 220 6070 3 1 {name=l306
lab=r1top}
C {devices/lab_pin.sym} 200 6100 0 0 {name=l307
lab=VSS}
T {vg1n swing, 0.7 of the centre} 151 6209 0 0 0.25 0.25 {}
T {overdrive} 151 6226 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 520 6100 0 0 {name=R1NX1
W=0.35
L=200.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 6130 1 1 {name=l308
lab=vg1n}
C {devices/lab_pin.sym} 520 6070 3 1 {name=l309
lab=1nx_1}
C {devices/lab_pin.sym} 500 6100 0 0 {name=l310
lab=VSS}
T {partner offset, 0.3 V} 451 6209 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 820 6100 0 0 {name=R1NX2
W=0.35
L=200.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 820 6130 1 1 {name=l311
lab=1nx_1}
C {devices/lab_pin.sym} 820 6070 3 1 {name=l312
lab=1nx_2}
C {devices/lab_pin.sym} 800 6100 0 0 {name=l313
lab=VSS}
T {partner offset, 0.3 V} 751 6209 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1120 6100 0 0 {name=R1NX3
W=0.35
L=200.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 6130 1 1 {name=l314
lab=1nx_2}
C {devices/lab_pin.sym} 1120 6070 3 1 {name=l315
lab=vg1nx}
C {devices/lab_pin.sym} 1100 6100 0 0 {name=l316
lab=VSS}
T {partner offset, 0.3 V} 1051 6209 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 220 6400 0 0 {name=R2A1
W=0.35
L=174.66
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 220 6430 1 1 {name=l317
lab=vg2a}
C {devices/lab_pin.sym} 220 6370 3 1 {name=l318
lab=2a_1}
C {devices/lab_pin.sym} 200 6400 0 0 {name=l319
lab=VSS}
T {vg2a swing} 151 6509 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 520 6400 0 0 {name=R2A2
W=0.35
L=174.66
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 6430 1 1 {name=l320
lab=2a_1}
C {devices/lab_pin.sym} 520 6370 3 1 {name=l321
lab=2a_2}
C {devices/lab_pin.sym} 500 6400 0 0 {name=l322
lab=VSS}
T {vg2a swing} 451 6509 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 820 6400 0 0 {name=R2A3
W=0.35
L=174.66
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 820 6430 1 1 {name=l323
lab=2a_2}
C {devices/lab_pin.sym} 820 6370 3 1 {name=l324
lab=2a_3}
C {devices/lab_pin.sym} 800 6400 0 0 {name=l325
lab=VSS}
T {vg2a swing} 751 6509 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1120 6400 0 0 {name=R2A4
W=0.35
L=174.66
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 6430 1 1 {name=l326
lab=2a_3}
C {devices/lab_pin.sym} 1120 6370 3 1 {name=l327
lab=r2atop}
C {devices/lab_pin.sym} 1100 6400 0 0 {name=l328
lab=VSS}
T {vg2a swing} 1051 6509 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 220 6700 0 0 {name=R2AX1
W=0.35
L=200.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 220 6730 1 1 {name=l329
lab=vg2a}
C {devices/lab_pin.sym} 220 6670 3 1 {name=l330
lab=2ax_1}
C {devices/lab_pin.sym} 200 6700 0 0 {name=l331
lab=VSS}
T {partner offset, 0.3 V} 151 6809 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 520 6700 0 0 {name=R2AX2
W=0.35
L=200.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 6730 1 1 {name=l332
lab=2ax_1}
C {devices/lab_pin.sym} 520 6670 3 1 {name=l333
lab=2ax_2}
C {devices/lab_pin.sym} 500 6700 0 0 {name=l334
lab=VSS}
T {partner offset, 0.3 V} 451 6809 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 820 6700 0 0 {name=R2AX3
W=0.35
L=200.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 820 6730 1 1 {name=l335
lab=2ax_2}
C {devices/lab_pin.sym} 820 6670 3 1 {name=l336
lab=vg2ax}
C {devices/lab_pin.sym} 800 6700 0 0 {name=l337
lab=VSS}
T {partner offset, 0.3 V} 751 6809 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1120 6700 0 0 {name=R2B1
W=0.35
L=180.96
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 6730 1 1 {name=l338
lab=vg2b}
C {devices/lab_pin.sym} 1120 6670 3 1 {name=l339
lab=2b_1}
C {devices/lab_pin.sym} 1100 6700 0 0 {name=l340
lab=VSS}
T {vg2b swing} 1051 6809 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 220 7000 0 0 {name=R2B2
W=0.35
L=180.96
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 220 7030 1 1 {name=l341
lab=2b_1}
C {devices/lab_pin.sym} 220 6970 3 1 {name=l342
lab=r2btop}
C {devices/lab_pin.sym} 200 7000 0 0 {name=l343
lab=VSS}
T {vg2b swing} 151 7109 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 520 7000 0 0 {name=R2BX1
W=0.35
L=266.67
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 7030 1 1 {name=l344
lab=vg2b}
C {devices/lab_pin.sym} 520 6970 3 1 {name=l345
lab=2bx_1}
C {devices/lab_pin.sym} 500 7000 0 0 {name=l346
lab=VSS}
T {partner offset, 0.4 V, off at maximum gain} 451 7109 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 820 7000 0 0 {name=R2BX2
W=0.35
L=266.67
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 820 7030 1 1 {name=l347
lab=2bx_1}
C {devices/lab_pin.sym} 820 6970 3 1 {name=l348
lab=2bx_2}
C {devices/lab_pin.sym} 800 7000 0 0 {name=l349
lab=VSS}
T {partner offset, 0.4 V, off at maximum gain} 751 7109 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1120 7000 0 0 {name=R2BX3
W=0.35
L=266.67
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 7030 1 1 {name=l350
lab=2bx_2}
C {devices/lab_pin.sym} 1120 6970 3 1 {name=l351
lab=vg2bx}
C {devices/lab_pin.sym} 1100 7000 0 0 {name=l352
lab=VSS}
T {partner offset, 0.3 V} 1051 7109 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 220 7300 0 0 {name=R1P1
W=0.35
L=123.68
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 220 7330 1 1 {name=l353
lab=r1ptop}
C {devices/lab_pin.sym} 220 7270 3 1 {name=l354
lab=1p_1}
C {devices/lab_pin.sym} 200 7300 0 0 {name=l355
lab=VSS}
T {vg1p swing} 151 7409 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 520 7300 0 0 {name=R1P2
W=0.35
L=123.68
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 7330 1 1 {name=l356
lab=1p_1}
C {devices/lab_pin.sym} 520 7270 3 1 {name=l357
lab=vg1p}
C {devices/lab_pin.sym} 500 7300 0 0 {name=l358
lab=VSS}
T {vg1p swing} 451 7409 0 0 0.25 0.25 {}
C {devices/capa.sym} 220 7600 0 0 {name=Cw_vg1n
m=1
value=20f}
C {devices/lab_pin.sym} 220 7570 3 1 {name=l359
lab=vg1n}
C {devices/lab_pin.sym} 220 7630 1 1 {name=l360
lab=VSS}
T {wire load estimate} 151 7709 0 0 0.25 0.25 {}
C {devices/capa.sym} 520 7600 0 0 {name=Cw_vg2a
m=1
value=20f}
C {devices/lab_pin.sym} 520 7570 3 1 {name=l361
lab=vg2a}
C {devices/lab_pin.sym} 520 7630 1 1 {name=l362
lab=VSS}
T {wire load estimate} 451 7709 0 0 0.25 0.25 {}
C {devices/capa.sym} 820 7600 0 0 {name=Cw_vg2b
m=1
value=20f}
C {devices/lab_pin.sym} 820 7570 3 1 {name=l363
lab=vg2b}
C {devices/lab_pin.sym} 820 7630 1 1 {name=l364
lab=VSS}
T {wire load estimate} 751 7709 0 0 0.25 0.25 {}
C {devices/capa.sym} 1120 7600 0 0 {name=Cw_vg1p
m=1
value=20f}
C {devices/lab_pin.sym} 1120 7570 3 1 {name=l365
lab=vg1p}
C {devices/lab_pin.sym} 1120 7630 1 1 {name=l366
lab=VSS}
T {wire load estimate} 1051 7709 0 0 0.25 0.25 {}
