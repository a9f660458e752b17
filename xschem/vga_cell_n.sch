v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first gain cell, NMOS input} -69 -150 0 0 0.6 0.6 {}
T {first drawn by tools/draw_leaf.py from the SPICE sketch vga_cell_n.spice; edited by hand since} -69 -100 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1
lab=VDD
sim_pinnumber=1}
C {devices/iopin.sym} 0 40 0 0 {name=p2
lab=VSS
sim_pinnumber=2}
C {devices/ipin.sym} 0 80 0 0 {name=p3
lab=INP
sim_pinnumber=3}
C {devices/ipin.sym} 0 120 0 0 {name=p4
lab=INN
sim_pinnumber=4}
C {devices/opin.sym} 0 160 0 0 {name=p5
lab=OUTP
sim_pinnumber=5}
C {devices/opin.sym} 0 200 0 0 {name=p6
lab=OUTN
sim_pinnumber=6}
C {devices/ipin.sym} 0 240 0 0 {name=p7
lab=vg1n
sim_pinnumber=7}
C {devices/ipin.sym} 0 280 0 0 {name=p8
lab=vg1nx
sim_pinnumber=8}
C {devices/ipin.sym} 0 320 0 0 {name=p9
lab=vg2a
sim_pinnumber=9}
C {devices/ipin.sym} 0 360 0 0 {name=p10
lab=vg2ax
sim_pinnumber=10}
C {devices/ipin.sym} 0 400 0 0 {name=p11
lab=vcm
sim_pinnumber=11}
C {devices/ipin.sym} 0 440 0 0 {name=p12
lab=vbn
sim_pinnumber=12}
C {devices/ipin.sym} 0 480 0 0 {name=p13
lab=vbp
sim_pinnumber=13}
C {devices/ipin.sym} 0 520 0 0 {name=p14
lab=vbpc
sim_pinnumber=14}
C {devices/opin.sym} 0 560 0 0 {name=p15
lab=cm_out
sim_pinnumber=15}
C {devices/ipin.sym} 0 600 0 0 {name=p16
lab=cm_ctl
sim_pinnumber=16}
C {devices/opin.sym} 0 640 0 0 {name=p17
lab=r1cm
sim_pinnumber=17}
C {sky130_fd_pr/pfet_01v8.sym} 220 100 0 0 {name=MBD
W=4
L=20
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
lab=vbpf}
C {devices/lab_pin.sym} 200 100 0 0 {name=l2
lab=vbpf}
C {devices/lab_pin.sym} 240 70 3 1 {name=l3
lab=VDD}
C {devices/lab_pin.sym} 240 100 0 1 {name=l4
lab=VDD}
T {diode at 0.3 V overdrive, low gm} 151 209 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 100 0 0 {name=MBE
W=1
L=20
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 130 1 1 {name=l5
lab=vbpc1}
C {devices/lab_pin.sym} 500 100 0 0 {name=l6
lab=vbpc1}
C {devices/lab_pin.sym} 540 70 3 1 {name=l7
lab=VDD}
C {devices/lab_pin.sym} 540 100 0 1 {name=l8
lab=VDD}
T {strong-inversion diode, holds the} 451 209 0 0 0.25 0.25 {}
T {fold near VDD - 0.5 V} 451 226 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 100 0 0 {name=MF1A
W=4
L=20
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
lab=fa}
C {devices/lab_pin.sym} 800 100 0 0 {name=l10
lab=vbpf}
C {devices/lab_pin.sym} 840 70 3 1 {name=l11
lab=VDD}
C {devices/lab_pin.sym} 840 100 0 1 {name=l12
lab=VDD}
T {folding source, high overdrive and} 751 209 0 0 0.25 0.25 {}
T {area for noise} 751 226 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 100 0 0 {name=MF2A
W=4
L=20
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
lab=fa}
C {devices/lab_pin.sym} 1100 100 0 0 {name=l14
lab=vbpf}
C {devices/lab_pin.sym} 1140 70 3 1 {name=l15
lab=VDD}
C {devices/lab_pin.sym} 1140 100 0 1 {name=l16
lab=VDD}
T {folding source, high overdrive and} 1051 209 0 0 0.25 0.25 {}
T {area for noise} 1051 226 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 400 0 0 {name=MF3A
W=4
L=20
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
lab=fa}
C {devices/lab_pin.sym} 200 400 0 0 {name=l18
lab=vbpf}
C {devices/lab_pin.sym} 240 370 3 1 {name=l19
lab=VDD}
C {devices/lab_pin.sym} 240 400 0 1 {name=l20
lab=VDD}
T {folding source, high overdrive and} 151 509 0 0 0.25 0.25 {}
T {area for noise} 151 526 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=MF1B
W=4
L=20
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
lab=fb}
C {devices/lab_pin.sym} 500 400 0 0 {name=l22
lab=vbpf}
C {devices/lab_pin.sym} 540 370 3 1 {name=l23
lab=VDD}
C {devices/lab_pin.sym} 540 400 0 1 {name=l24
lab=VDD}
T {folding source, high overdrive and} 451 509 0 0 0.25 0.25 {}
T {area for noise} 451 526 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 400 0 0 {name=MF2B
W=4
L=20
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
lab=fb}
C {devices/lab_pin.sym} 800 400 0 0 {name=l26
lab=vbpf}
C {devices/lab_pin.sym} 840 370 3 1 {name=l27
lab=VDD}
C {devices/lab_pin.sym} 840 400 0 1 {name=l28
lab=VDD}
T {folding source, high overdrive and} 751 509 0 0 0.25 0.25 {}
T {area for noise} 751 526 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 400 0 0 {name=MF3B
W=4
L=20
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
lab=fb}
C {devices/lab_pin.sym} 1100 400 0 0 {name=l30
lab=vbpf}
C {devices/lab_pin.sym} 1140 370 3 1 {name=l31
lab=VDD}
C {devices/lab_pin.sym} 1140 400 0 1 {name=l32
lab=VDD}
T {folding source, high overdrive and} 1051 509 0 0 0.25 0.25 {}
T {area for noise} 1051 526 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 700 0 0 {name=MCA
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
C {devices/lab_pin.sym} 240 730 1 1 {name=l33
lab=OUTN}
C {devices/lab_pin.sym} 200 700 0 0 {name=l34
lab=vbpc1}
C {devices/lab_pin.sym} 240 670 3 1 {name=l35
lab=fa}
C {devices/lab_pin.sym} 240 700 0 1 {name=l36
lab=VDD}
T {folding cascode, 0.5 uA} 151 809 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 700 0 0 {name=MCB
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
C {devices/lab_pin.sym} 540 730 1 1 {name=l37
lab=OUTP}
C {devices/lab_pin.sym} 500 700 0 0 {name=l38
lab=vbpc1}
C {devices/lab_pin.sym} 540 670 3 1 {name=l39
lab=fb}
C {devices/lab_pin.sym} 540 700 0 1 {name=l40
lab=VDD}
T {folding cascode, 0.5 uA} 451 809 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 700 0 0 {name=MBK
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
lab=vbk}
C {devices/lab_pin.sym} 800 700 0 0 {name=l42
lab=vbp}
C {devices/lab_pin.sym} 840 670 3 1 {name=l43
lab=VDD}
C {devices/lab_pin.sym} 840 700 0 1 {name=l44
lab=VDD}
T {local bias for the fixed output sinks} 751 809 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 700 0 0 {name=MCTA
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
lab=cta}
C {devices/lab_pin.sym} 1100 700 0 0 {name=l46
lab=vbp}
C {devices/lab_pin.sym} 1140 670 3 1 {name=l47
lab=VDD}
C {devices/lab_pin.sym} 1140 700 0 1 {name=l48
lab=VDD}
T {sense pair tail, 0.5 uA} 1051 809 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 1000 0 0 {name=MCTB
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
lab=ctb}
C {devices/lab_pin.sym} 200 1000 0 0 {name=l50
lab=vbp}
C {devices/lab_pin.sym} 240 970 3 1 {name=l51
lab=VDD}
C {devices/lab_pin.sym} 240 1000 0 1 {name=l52
lab=VDD}
T {sense pair tail, 0.5 uA} 151 1109 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1000 0 0 {name=MCA1
W=8
L=1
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 1030 1 1 {name=l53
lab=cmx}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l54
lab=OUTP}
C {devices/lab_pin.sym} 540 970 3 1 {name=l55
lab=cta}
C {devices/lab_pin.sym} 540 1000 0 1 {name=l56
lab=cta}
T {sense pair, wide for low source-gate} 451 1109 0 0 0.25 0.25 {}
T {voltage} 451 1126 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1000 0 0 {name=MCA2
W=8
L=1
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 840 1030 1 1 {name=l57
lab=cm_out}
C {devices/lab_pin.sym} 800 1000 0 0 {name=l58
lab=vcm}
C {devices/lab_pin.sym} 840 970 3 1 {name=l59
lab=cta}
C {devices/lab_pin.sym} 840 1000 0 1 {name=l60
lab=cta}
T {sense pair, reference side} 751 1109 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1000 0 0 {name=MCB1
W=8
L=1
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1140 1030 1 1 {name=l61
lab=cmx}
C {devices/lab_pin.sym} 1100 1000 0 0 {name=l62
lab=OUTN}
C {devices/lab_pin.sym} 1140 970 3 1 {name=l63
lab=ctb}
C {devices/lab_pin.sym} 1140 1000 0 1 {name=l64
lab=ctb}
T {sense pair, wide for low source-gate} 1051 1109 0 0 0.25 0.25 {}
T {voltage} 1051 1126 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 1300 0 0 {name=MCB2
W=8
L=1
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 240 1330 1 1 {name=l65
lab=cm_out}
C {devices/lab_pin.sym} 200 1300 0 0 {name=l66
lab=vcm}
C {devices/lab_pin.sym} 240 1270 3 1 {name=l67
lab=ctb}
C {devices/lab_pin.sym} 240 1300 0 1 {name=l68
lab=ctb}
T {sense pair, reference side} 151 1409 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 1600 0 0 {name=M1A
W=64
L=4
nf=1
mult=1
ad=18.56
pd=128.58
as=18.56
ps=128.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 240 1570 3 1 {name=l69
lab=fa}
C {devices/lab_pin.sym} 200 1600 0 0 {name=l70
lab=INP}
C {devices/lab_pin.sym} 240 1630 1 1 {name=l71
lab=sa}
C {devices/lab_pin.sym} 240 1600 0 1 {name=l72
lab=VSS}
T {input pair, weak inversion for gm/I} 151 1709 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1600 0 0 {name=M1B
W=64
L=4
nf=1
mult=1
ad=18.56
pd=128.58
as=18.56
ps=128.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 1570 3 1 {name=l73
lab=fb}
C {devices/lab_pin.sym} 500 1600 0 0 {name=l74
lab=INN}
C {devices/lab_pin.sym} 540 1630 1 1 {name=l75
lab=sb}
C {devices/lab_pin.sym} 540 1600 0 1 {name=l76
lab=VSS}
T {input pair, weak inversion for gm/I} 451 1709 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1600 0 0 {name=MT1A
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
C {devices/lab_pin.sym} 840 1570 3 1 {name=l77
lab=ta1}
C {devices/lab_pin.sym} 800 1600 0 0 {name=l78
lab=vbn}
C {devices/lab_pin.sym} 840 1630 1 1 {name=l79
lab=VSS}
C {devices/lab_pin.sym} 840 1600 0 1 {name=l80
lab=VSS}
T {split tail, 2 in series by 4 for 1 uA} 751 1709 0 0 0.25 0.25 {}
T {and 4x the area} 751 1726 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1600 0 0 {name=MU1A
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
C {devices/lab_pin.sym} 1140 1570 3 1 {name=l81
lab=sa}
C {devices/lab_pin.sym} 1100 1600 0 0 {name=l82
lab=vbn}
C {devices/lab_pin.sym} 1140 1630 1 1 {name=l83
lab=ta1}
C {devices/lab_pin.sym} 1140 1600 0 1 {name=l84
lab=VSS}
T {split tail, upper half of the series} 1051 1709 0 0 0.25 0.25 {}
T {pair} 1051 1726 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 1900 0 0 {name=MT2A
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
C {devices/lab_pin.sym} 240 1870 3 1 {name=l85
lab=ta2}
C {devices/lab_pin.sym} 200 1900 0 0 {name=l86
lab=vbn}
C {devices/lab_pin.sym} 240 1930 1 1 {name=l87
lab=VSS}
C {devices/lab_pin.sym} 240 1900 0 1 {name=l88
lab=VSS}
T {split tail, 2 in series by 4 for 1 uA} 151 2009 0 0 0.25 0.25 {}
T {and 4x the area} 151 2026 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1900 0 0 {name=MU2A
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
C {devices/lab_pin.sym} 540 1870 3 1 {name=l89
lab=sa}
C {devices/lab_pin.sym} 500 1900 0 0 {name=l90
lab=vbn}
C {devices/lab_pin.sym} 540 1930 1 1 {name=l91
lab=ta2}
C {devices/lab_pin.sym} 540 1900 0 1 {name=l92
lab=VSS}
T {split tail, upper half of the series} 451 2009 0 0 0.25 0.25 {}
T {pair} 451 2026 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1900 0 0 {name=MT3A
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
C {devices/lab_pin.sym} 840 1870 3 1 {name=l93
lab=ta3}
C {devices/lab_pin.sym} 800 1900 0 0 {name=l94
lab=vbn}
C {devices/lab_pin.sym} 840 1930 1 1 {name=l95
lab=VSS}
C {devices/lab_pin.sym} 840 1900 0 1 {name=l96
lab=VSS}
T {split tail, 2 in series by 4 for 1 uA} 751 2009 0 0 0.25 0.25 {}
T {and 4x the area} 751 2026 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1900 0 0 {name=MU3A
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
C {devices/lab_pin.sym} 1140 1870 3 1 {name=l97
lab=sa}
C {devices/lab_pin.sym} 1100 1900 0 0 {name=l98
lab=vbn}
C {devices/lab_pin.sym} 1140 1930 1 1 {name=l99
lab=ta3}
C {devices/lab_pin.sym} 1140 1900 0 1 {name=l100
lab=VSS}
T {split tail, upper half of the series} 1051 2009 0 0 0.25 0.25 {}
T {pair} 1051 2026 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 2200 0 0 {name=MT4A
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
C {devices/lab_pin.sym} 240 2170 3 1 {name=l101
lab=ta4}
C {devices/lab_pin.sym} 200 2200 0 0 {name=l102
lab=vbn}
C {devices/lab_pin.sym} 240 2230 1 1 {name=l103
lab=VSS}
C {devices/lab_pin.sym} 240 2200 0 1 {name=l104
lab=VSS}
T {split tail, 2 in series by 4 for 1 uA} 151 2309 0 0 0.25 0.25 {}
T {and 4x the area} 151 2326 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2200 0 0 {name=MU4A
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
C {devices/lab_pin.sym} 540 2170 3 1 {name=l105
lab=sa}
C {devices/lab_pin.sym} 500 2200 0 0 {name=l106
lab=vbn}
C {devices/lab_pin.sym} 540 2230 1 1 {name=l107
lab=ta4}
C {devices/lab_pin.sym} 540 2200 0 1 {name=l108
lab=VSS}
T {split tail, upper half of the series} 451 2309 0 0 0.25 0.25 {}
T {pair} 451 2326 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 2200 0 0 {name=MT1B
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
C {devices/lab_pin.sym} 840 2170 3 1 {name=l109
lab=tb1}
C {devices/lab_pin.sym} 800 2200 0 0 {name=l110
lab=vbn}
C {devices/lab_pin.sym} 840 2230 1 1 {name=l111
lab=VSS}
C {devices/lab_pin.sym} 840 2200 0 1 {name=l112
lab=VSS}
T {split tail, 2 in series by 4 for 1 uA} 751 2309 0 0 0.25 0.25 {}
T {and 4x the area} 751 2326 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2200 0 0 {name=MU1B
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
C {devices/lab_pin.sym} 1140 2170 3 1 {name=l113
lab=sb}
C {devices/lab_pin.sym} 1100 2200 0 0 {name=l114
lab=vbn}
C {devices/lab_pin.sym} 1140 2230 1 1 {name=l115
lab=tb1}
C {devices/lab_pin.sym} 1140 2200 0 1 {name=l116
lab=VSS}
T {split tail, upper half of the series} 1051 2309 0 0 0.25 0.25 {}
T {pair} 1051 2326 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 2500 0 0 {name=MT2B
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
C {devices/lab_pin.sym} 240 2470 3 1 {name=l117
lab=tb2}
C {devices/lab_pin.sym} 200 2500 0 0 {name=l118
lab=vbn}
C {devices/lab_pin.sym} 240 2530 1 1 {name=l119
lab=VSS}
C {devices/lab_pin.sym} 240 2500 0 1 {name=l120
lab=VSS}
T {split tail, 2 in series by 4 for 1 uA} 151 2609 0 0 0.25 0.25 {}
T {and 4x the area} 151 2626 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2500 0 0 {name=MU2B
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
C {devices/lab_pin.sym} 540 2470 3 1 {name=l121
lab=sb}
C {devices/lab_pin.sym} 500 2500 0 0 {name=l122
lab=vbn}
C {devices/lab_pin.sym} 540 2530 1 1 {name=l123
lab=tb2}
C {devices/lab_pin.sym} 540 2500 0 1 {name=l124
lab=VSS}
T {split tail, upper half of the series} 451 2609 0 0 0.25 0.25 {}
T {pair} 451 2626 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 2500 0 0 {name=MT3B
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
C {devices/lab_pin.sym} 840 2470 3 1 {name=l125
lab=tb3}
C {devices/lab_pin.sym} 800 2500 0 0 {name=l126
lab=vbn}
C {devices/lab_pin.sym} 840 2530 1 1 {name=l127
lab=VSS}
C {devices/lab_pin.sym} 840 2500 0 1 {name=l128
lab=VSS}
T {split tail, 2 in series by 4 for 1 uA} 751 2609 0 0 0.25 0.25 {}
T {and 4x the area} 751 2626 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2500 0 0 {name=MU3B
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
C {devices/lab_pin.sym} 1140 2470 3 1 {name=l129
lab=sb}
C {devices/lab_pin.sym} 1100 2500 0 0 {name=l130
lab=vbn}
C {devices/lab_pin.sym} 1140 2530 1 1 {name=l131
lab=tb3}
C {devices/lab_pin.sym} 1140 2500 0 1 {name=l132
lab=VSS}
T {split tail, upper half of the series} 1051 2609 0 0 0.25 0.25 {}
T {pair} 1051 2626 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 2800 0 0 {name=MT4B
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
C {devices/lab_pin.sym} 240 2770 3 1 {name=l133
lab=tb4}
C {devices/lab_pin.sym} 200 2800 0 0 {name=l134
lab=vbn}
C {devices/lab_pin.sym} 240 2830 1 1 {name=l135
lab=VSS}
C {devices/lab_pin.sym} 240 2800 0 1 {name=l136
lab=VSS}
T {split tail, 2 in series by 4 for 1 uA} 151 2909 0 0 0.25 0.25 {}
T {and 4x the area} 151 2926 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2800 0 0 {name=MU4B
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
C {devices/lab_pin.sym} 540 2770 3 1 {name=l137
lab=sb}
C {devices/lab_pin.sym} 500 2800 0 0 {name=l138
lab=vbn}
C {devices/lab_pin.sym} 540 2830 1 1 {name=l139
lab=tb4}
C {devices/lab_pin.sym} 540 2800 0 1 {name=l140
lab=VSS}
T {split tail, upper half of the series} 451 2909 0 0 0.25 0.25 {}
T {pair} 451 2926 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 2800 0 0 {name=MR1A
W=0.5
L=10.0
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 840 2770 3 1 {name=l141
lab=sa}
C {devices/lab_pin.sym} 800 2800 0 0 {name=l142
lab=vg1n}
C {devices/lab_pin.sym} 840 2830 1 1 {name=l143
lab=r1cm}
C {devices/lab_pin.sym} 840 2800 0 1 {name=l144
lab=VSS}
T {R1 triode half, midpoint gives the} 751 2909 0 0 0.25 0.25 {}
T {source potential} 751 2926 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2800 0 0 {name=MR1B
W=0.5
L=10.0
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1140 2770 3 1 {name=l145
lab=r1cm}
C {devices/lab_pin.sym} 1100 2800 0 0 {name=l146
lab=vg1n}
C {devices/lab_pin.sym} 1140 2830 1 1 {name=l147
lab=sb}
C {devices/lab_pin.sym} 1140 2800 0 1 {name=l148
lab=VSS}
T {R1 triode half, about 8/gm at full} 1051 2909 0 0 0.25 0.25 {}
T {overdrive} 1051 2926 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 3100 0 0 {name=MR1XA
W=0.5
L=10.0
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 240 3070 3 1 {name=l149
lab=sa}
C {devices/lab_pin.sym} 200 3100 0 0 {name=l150
lab=vg1nx}
C {devices/lab_pin.sym} 240 3130 1 1 {name=l151
lab=r1cm}
C {devices/lab_pin.sym} 240 3100 0 1 {name=l152
lab=VSS}
T {R1 partner half, gate 0.3 V lower} 151 3209 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 3100 0 0 {name=MR1XB
W=0.5
L=10.0
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 3070 3 1 {name=l153
lab=r1cm}
C {devices/lab_pin.sym} 500 3100 0 0 {name=l154
lab=vg1nx}
C {devices/lab_pin.sym} 540 3130 1 1 {name=l155
lab=sb}
C {devices/lab_pin.sym} 540 3100 0 1 {name=l156
lab=VSS}
T {R1 partner half, stretches the range} 451 3209 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 3100 0 0 {name=MBF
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
C {devices/lab_pin.sym} 840 3070 3 1 {name=l157
lab=vbpf}
C {devices/lab_pin.sym} 800 3100 0 0 {name=l158
lab=vbn}
C {devices/lab_pin.sym} 840 3130 1 1 {name=l159
lab=VSS}
C {devices/lab_pin.sym} 840 3100 0 1 {name=l160
lab=VSS}
T {local bias for the long folding} 751 3209 0 0 0.25 0.25 {}
T {sources} 751 3226 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 3100 0 0 {name=MBG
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
C {devices/lab_pin.sym} 1140 3070 3 1 {name=l161
lab=vbpc1}
C {devices/lab_pin.sym} 1100 3100 0 0 {name=l162
lab=vbn}
C {devices/lab_pin.sym} 1140 3130 1 1 {name=l163
lab=VSS}
C {devices/lab_pin.sym} 1140 3100 0 1 {name=l164
lab=VSS}
T {local cascode bias current} 1051 3209 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 3400 0 0 {name=MBKD
W=2
L=20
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
C {devices/lab_pin.sym} 240 3370 3 1 {name=l165
lab=vbk}
C {devices/lab_pin.sym} 200 3400 0 0 {name=l166
lab=vbk}
C {devices/lab_pin.sym} 240 3430 1 1 {name=l167
lab=VSS}
C {devices/lab_pin.sym} 240 3400 0 1 {name=l168
lab=VSS}
T {long diode, low gm and flicker} 151 3509 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 3400 0 0 {name=MKP
W=1.58
L=20
nf=1
mult=1
ad=0.4582
pd=3.74
as=0.4582
ps=3.74
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 3370 3 1 {name=l169
lab=OUTP}
C {devices/lab_pin.sym} 500 3400 0 0 {name=l170
lab=vbk}
C {devices/lab_pin.sym} 540 3430 1 1 {name=l171
lab=VSS}
C {devices/lab_pin.sym} 540 3400 0 1 {name=l172
lab=VSS}
T {fixed output sink, 0.395 uA, long for} 451 3509 0 0 0.25 0.25 {}
T {low gm and flicker} 451 3526 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 3400 0 0 {name=MSP
W=1
L=8
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 840 3370 3 1 {name=l173
lab=OUTP}
C {devices/lab_pin.sym} 800 3400 0 0 {name=l174
lab=cm_ctl}
C {devices/lab_pin.sym} 840 3430 1 1 {name=l175
lab=VSS}
C {devices/lab_pin.sym} 840 3400 0 1 {name=l176
lab=VSS}
T {controlled output sink, small for a} 751 3509 0 0 0.25 0.25 {}
T {fast loop} 751 3526 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 3400 0 0 {name=MKN
W=1.58
L=20
nf=1
mult=1
ad=0.4582
pd=3.74
as=0.4582
ps=3.74
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1140 3370 3 1 {name=l177
lab=OUTN}
C {devices/lab_pin.sym} 1100 3400 0 0 {name=l178
lab=vbk}
C {devices/lab_pin.sym} 1140 3430 1 1 {name=l179
lab=VSS}
C {devices/lab_pin.sym} 1140 3400 0 1 {name=l180
lab=VSS}
T {fixed output sink, 0.395 uA, long for} 1051 3509 0 0 0.25 0.25 {}
T {low gm and flicker} 1051 3526 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 3700 0 0 {name=MSN
W=1
L=8
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 240 3670 3 1 {name=l181
lab=OUTN}
C {devices/lab_pin.sym} 200 3700 0 0 {name=l182
lab=cm_ctl}
C {devices/lab_pin.sym} 240 3730 1 1 {name=l183
lab=VSS}
C {devices/lab_pin.sym} 240 3700 0 1 {name=l184
lab=VSS}
T {controlled output sink, small for a} 151 3809 0 0 0.25 0.25 {}
T {fast loop} 151 3826 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 3700 0 0 {name=MR2A
W=0.42
L=12
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 3670 3 1 {name=l185
lab=OUTP}
C {devices/lab_pin.sym} 500 3700 0 0 {name=l186
lab=vg2a}
C {devices/lab_pin.sym} 540 3730 1 1 {name=l187
lab=r2m}
C {devices/lab_pin.sym} 540 3700 0 1 {name=l188
lab=vcm}
T {R2 triode, isolated p-well at vcm} 451 3809 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 3700 0 0 {name=MR2B
W=0.42
L=12
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 840 3670 3 1 {name=l189
lab=r2m}
C {devices/lab_pin.sym} 800 3700 0 0 {name=l190
lab=vg2a}
C {devices/lab_pin.sym} 840 3730 1 1 {name=l191
lab=OUTN}
C {devices/lab_pin.sym} 840 3700 0 1 {name=l192
lab=vcm}
T {R2 triode, second half of the} 751 3809 0 0 0.25 0.25 {}
T {symmetric stack} 751 3826 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 3700 0 0 {name=MR2AX
W=0.42
L=12
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1140 3670 3 1 {name=l193
lab=OUTP}
C {devices/lab_pin.sym} 1100 3700 0 0 {name=l194
lab=vg2ax}
C {devices/lab_pin.sym} 1140 3730 1 1 {name=l195
lab=r2mx}
C {devices/lab_pin.sym} 1140 3700 0 1 {name=l196
lab=vcm}
T {R2 partner, gate 0.3 V lower} 1051 3809 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 4000 0 0 {name=MR2BX
W=0.42
L=12
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 240 3970 3 1 {name=l197
lab=r2mx}
C {devices/lab_pin.sym} 200 4000 0 0 {name=l198
lab=vg2ax}
C {devices/lab_pin.sym} 240 4030 1 1 {name=l199
lab=OUTN}
C {devices/lab_pin.sym} 240 4000 0 1 {name=l200
lab=vcm}
T {R2 partner, second half} 151 4109 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 4000 0 0 {name=MCD1
W=1
L=8
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 3970 3 1 {name=l201
lab=cm_out}
C {devices/lab_pin.sym} 500 4000 0 0 {name=l202
lab=cm_out}
C {devices/lab_pin.sym} 540 4030 1 1 {name=l203
lab=VSS}
C {devices/lab_pin.sym} 540 4000 0 1 {name=l204
lab=VSS}
T {loop output diode, repeated copy of} 451 4109 0 0 0.25 0.25 {}
T {the controlled sink} 451 4126 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 4000 0 0 {name=MCX1
W=1
L=8
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 840 3970 3 1 {name=l205
lab=cmx}
C {devices/lab_pin.sym} 800 4000 0 0 {name=l206
lab=cmx}
C {devices/lab_pin.sym} 840 4030 1 1 {name=l207
lab=VSS}
C {devices/lab_pin.sym} 840 4000 0 1 {name=l208
lab=VSS}
T {dummy diode, balances the sense} 751 4109 0 0 0.25 0.25 {}
T {drains} 751 4126 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 4000 0 0 {name=MCD2
W=1
L=8
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1140 3970 3 1 {name=l209
lab=cm_out}
C {devices/lab_pin.sym} 1100 4000 0 0 {name=l210
lab=cm_out}
C {devices/lab_pin.sym} 1140 4030 1 1 {name=l211
lab=VSS}
C {devices/lab_pin.sym} 1140 4000 0 1 {name=l212
lab=VSS}
T {loop output diode, repeated copy of} 1051 4109 0 0 0.25 0.25 {}
T {the controlled sink} 1051 4126 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 4300 0 0 {name=MCX2
W=1
L=8
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 240 4270 3 1 {name=l213
lab=cmx}
C {devices/lab_pin.sym} 200 4300 0 0 {name=l214
lab=cmx}
C {devices/lab_pin.sym} 240 4330 1 1 {name=l215
lab=VSS}
C {devices/lab_pin.sym} 240 4300 0 1 {name=l216
lab=VSS}
T {dummy diode, balances the sense} 151 4409 0 0 0.25 0.25 {}
T {drains} 151 4426 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 4300 0 0 {name=MCD3
W=1
L=8
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 4270 3 1 {name=l217
lab=cm_out}
C {devices/lab_pin.sym} 500 4300 0 0 {name=l218
lab=cm_out}
C {devices/lab_pin.sym} 540 4330 1 1 {name=l219
lab=VSS}
C {devices/lab_pin.sym} 540 4300 0 1 {name=l220
lab=VSS}
T {loop output diode, repeated copy of} 451 4409 0 0 0.25 0.25 {}
T {the controlled sink} 451 4426 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 4300 0 0 {name=MCX3
W=1
L=8
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 840 4270 3 1 {name=l221
lab=cmx}
C {devices/lab_pin.sym} 800 4300 0 0 {name=l222
lab=cmx}
C {devices/lab_pin.sym} 840 4330 1 1 {name=l223
lab=VSS}
C {devices/lab_pin.sym} 840 4300 0 1 {name=l224
lab=VSS}
T {dummy diode, balances the sense} 751 4409 0 0 0.25 0.25 {}
T {drains} 751 4426 0 0 0.25 0.25 {}
C {devices/capa.sym} 220 4600 0 0 {name=Cw_outp
m=1
value=20f}
C {devices/lab_pin.sym} 220 4570 3 1 {name=l225
lab=OUTP}
C {devices/lab_pin.sym} 220 4630 1 1 {name=l226
lab=VSS}
T {wire load estimate} 151 4709 0 0 0.25 0.25 {}
C {devices/capa.sym} 520 4600 0 0 {name=Cw_outn
m=1
value=20f}
C {devices/lab_pin.sym} 520 4570 3 1 {name=l227
lab=OUTN}
C {devices/lab_pin.sym} 520 4630 1 1 {name=l228
lab=VSS}
T {wire load estimate} 451 4709 0 0 0.25 0.25 {}
C {devices/capa.sym} 820 4600 0 0 {name=Cw_sa
m=1
value=10f}
C {devices/lab_pin.sym} 820 4570 3 1 {name=l229
lab=sa}
C {devices/lab_pin.sym} 820 4630 1 1 {name=l230
lab=VSS}
T {wire load estimate} 751 4709 0 0 0.25 0.25 {}
C {devices/capa.sym} 1120 4600 0 0 {name=Cw_sb
m=1
value=10f}
C {devices/lab_pin.sym} 1120 4570 3 1 {name=l231
lab=sb}
C {devices/lab_pin.sym} 1120 4630 1 1 {name=l232
lab=VSS}
T {wire load estimate} 1051 4709 0 0 0.25 0.25 {}
