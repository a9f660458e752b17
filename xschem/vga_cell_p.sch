v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {second gain cell, PMOS input} -69 -150 0 0 0.6 0.6 {}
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
lab=vg1p
sim_pinnumber=7}
C {devices/ipin.sym} 0 280 0 0 {name=p8
lab=vg2b
sim_pinnumber=8}
C {devices/ipin.sym} 0 320 0 0 {name=p9
lab=vg2bx
sim_pinnumber=9}
C {devices/ipin.sym} 0 360 0 0 {name=p10
lab=vcm
sim_pinnumber=10}
C {devices/ipin.sym} 0 400 0 0 {name=p11
lab=vbn
sim_pinnumber=11}
C {devices/ipin.sym} 0 440 0 0 {name=p12
lab=vbnc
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
C {sky130_fd_pr/pfet_01v8.sym} 220 100 0 0 {name=M1A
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
C {devices/lab_pin.sym} 240 130 1 1 {name=l1
lab=fa}
C {devices/lab_pin.sym} 200 100 0 0 {name=l2
lab=INP}
C {devices/lab_pin.sym} 240 70 3 1 {name=l3
lab=sa}
C {devices/lab_pin.sym} 240 100 0 1 {name=l4
lab=sa}
T {input pair, weak inversion, own well} 151 209 0 0 0.25 0.25 {}
T {for headroom} 151 226 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 100 0 0 {name=M1B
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
C {devices/lab_pin.sym} 540 130 1 1 {name=l5
lab=fb}
C {devices/lab_pin.sym} 500 100 0 0 {name=l6
lab=INN}
C {devices/lab_pin.sym} 540 70 3 1 {name=l7
lab=sb}
C {devices/lab_pin.sym} 540 100 0 1 {name=l8
lab=sb}
T {input pair, weak inversion, own well} 451 209 0 0 0.25 0.25 {}
T {for headroom} 451 226 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 100 0 0 {name=MT1A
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
lab=sa}
C {devices/lab_pin.sym} 800 100 0 0 {name=l10
lab=vbp}
C {devices/lab_pin.sym} 840 70 3 1 {name=l11
lab=VDD}
C {devices/lab_pin.sym} 840 100 0 1 {name=l12
lab=VDD}
T {split tail, 2 units for 1 uA} 751 209 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 100 0 0 {name=MT2A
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
lab=sa}
C {devices/lab_pin.sym} 1100 100 0 0 {name=l14
lab=vbp}
C {devices/lab_pin.sym} 1140 70 3 1 {name=l15
lab=VDD}
C {devices/lab_pin.sym} 1140 100 0 1 {name=l16
lab=VDD}
T {split tail, 2 units for 1 uA} 1051 209 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 400 0 0 {name=MT1B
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
C {devices/lab_pin.sym} 240 430 1 1 {name=l17
lab=sb}
C {devices/lab_pin.sym} 200 400 0 0 {name=l18
lab=vbp}
C {devices/lab_pin.sym} 240 370 3 1 {name=l19
lab=VDD}
C {devices/lab_pin.sym} 240 400 0 1 {name=l20
lab=VDD}
T {split tail, 2 units for 1 uA} 151 509 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=MT2B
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
C {devices/lab_pin.sym} 540 430 1 1 {name=l21
lab=sb}
C {devices/lab_pin.sym} 500 400 0 0 {name=l22
lab=vbp}
C {devices/lab_pin.sym} 540 370 3 1 {name=l23
lab=VDD}
C {devices/lab_pin.sym} 540 400 0 1 {name=l24
lab=VDD}
T {split tail, 2 units for 1 uA} 451 509 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 400 0 0 {name=MR1A
W=1
L=3.5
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
C {devices/lab_pin.sym} 840 430 1 1 {name=l25
lab=sa}
C {devices/lab_pin.sym} 800 400 0 0 {name=l26
lab=vg1p}
C {devices/lab_pin.sym} 840 370 3 1 {name=l27
lab=r1m}
C {devices/lab_pin.sym} 840 400 0 1 {name=l28
lab=r1m}
T {R1p first half, n-well at the} 751 509 0 0 0.25 0.25 {}
T {midpoint} 751 526 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 400 0 0 {name=MR1B
W=1
L=3.5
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
C {devices/lab_pin.sym} 1140 430 1 1 {name=l29
lab=r1m}
C {devices/lab_pin.sym} 1100 400 0 0 {name=l30
lab=vg1p}
C {devices/lab_pin.sym} 1140 370 3 1 {name=l31
lab=sb}
C {devices/lab_pin.sym} 1140 400 0 1 {name=l32
lab=r1m}
T {R1p second half, n-well at the} 1051 509 0 0 0.25 0.25 {}
T {midpoint} 1051 526 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 700 0 0 {name=MPA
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
lab=pa}
C {devices/lab_pin.sym} 200 700 0 0 {name=l34
lab=vbp}
C {devices/lab_pin.sym} 240 670 3 1 {name=l35
lab=VDD}
C {devices/lab_pin.sym} 240 700 0 1 {name=l36
lab=VDD}
T {output source, 0.5 uA} 151 809 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 700 0 0 {name=MQA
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
lab=OUTN}
C {devices/lab_pin.sym} 500 700 0 0 {name=l38
lab=vbpc}
C {devices/lab_pin.sym} 540 670 3 1 {name=l39
lab=pa}
C {devices/lab_pin.sym} 540 700 0 1 {name=l40
lab=VDD}
T {output source cascode} 451 809 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 700 0 0 {name=MPB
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
lab=pb}
C {devices/lab_pin.sym} 800 700 0 0 {name=l42
lab=vbp}
C {devices/lab_pin.sym} 840 670 3 1 {name=l43
lab=VDD}
C {devices/lab_pin.sym} 840 700 0 1 {name=l44
lab=VDD}
T {output source, 0.5 uA} 751 809 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 700 0 0 {name=MQB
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
C {devices/lab_pin.sym} 1140 730 1 1 {name=l45
lab=OUTP}
C {devices/lab_pin.sym} 1100 700 0 0 {name=l46
lab=vbpc}
C {devices/lab_pin.sym} 1140 670 3 1 {name=l47
lab=pb}
C {devices/lab_pin.sym} 1140 700 0 1 {name=l48
lab=VDD}
T {output source cascode} 1051 809 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 1000 0 0 {name=MCTA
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
lab=cta}
C {devices/lab_pin.sym} 200 1000 0 0 {name=l50
lab=vbp}
C {devices/lab_pin.sym} 240 970 3 1 {name=l51
lab=VDD}
C {devices/lab_pin.sym} 240 1000 0 1 {name=l52
lab=VDD}
T {sense pair tail, 0.5 uA} 151 1109 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1000 0 0 {name=MCTB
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
lab=ctb}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l54
lab=vbp}
C {devices/lab_pin.sym} 540 970 3 1 {name=l55
lab=VDD}
C {devices/lab_pin.sym} 540 1000 0 1 {name=l56
lab=VDD}
T {sense pair tail, 0.5 uA} 451 1109 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1000 0 0 {name=MCA1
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
lab=cmx}
C {devices/lab_pin.sym} 800 1000 0 0 {name=l58
lab=OUTP}
C {devices/lab_pin.sym} 840 970 3 1 {name=l59
lab=cta}
C {devices/lab_pin.sym} 840 1000 0 1 {name=l60
lab=cta}
T {sense pair, wide for low source-gate} 751 1109 0 0 0.25 0.25 {}
T {voltage} 751 1126 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1000 0 0 {name=MCA2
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
lab=cm_out}
C {devices/lab_pin.sym} 1100 1000 0 0 {name=l62
lab=vcm}
C {devices/lab_pin.sym} 1140 970 3 1 {name=l63
lab=cta}
C {devices/lab_pin.sym} 1140 1000 0 1 {name=l64
lab=cta}
T {sense pair, reference side} 1051 1109 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 1300 0 0 {name=MCB1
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
lab=cmx}
C {devices/lab_pin.sym} 200 1300 0 0 {name=l66
lab=OUTN}
C {devices/lab_pin.sym} 240 1270 3 1 {name=l67
lab=ctb}
C {devices/lab_pin.sym} 240 1300 0 1 {name=l68
lab=ctb}
T {sense pair, wide for low source-gate} 151 1409 0 0 0.25 0.25 {}
T {voltage} 151 1426 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1300 0 0 {name=MCB2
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
C {devices/lab_pin.sym} 540 1330 1 1 {name=l69
lab=cm_out}
C {devices/lab_pin.sym} 500 1300 0 0 {name=l70
lab=vcm}
C {devices/lab_pin.sym} 540 1270 3 1 {name=l71
lab=ctb}
C {devices/lab_pin.sym} 540 1300 0 1 {name=l72
lab=ctb}
T {sense pair, reference side} 451 1409 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 1600 0 0 {name=MF1A
W=3.6
L=16
nf=1
mult=1
ad=1.044
pd=7.78
as=1.044
ps=7.78
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 240 1570 3 1 {name=l73
lab=fa}
C {devices/lab_pin.sym} 200 1600 0 0 {name=l74
lab=vbn}
C {devices/lab_pin.sym} 240 1630 1 1 {name=l75
lab=VSS}
C {devices/lab_pin.sym} 240 1600 0 1 {name=l76
lab=VSS}
T {folding sink, fixed part, L=16 for offset} 151 1709 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1600 0 0 {name=MF2A
W=3.6
L=16
nf=1
mult=1
ad=1.044
pd=7.78
as=1.044
ps=7.78
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 1570 3 1 {name=l77
lab=fa}
C {devices/lab_pin.sym} 500 1600 0 0 {name=l78
lab=vbn}
C {devices/lab_pin.sym} 540 1630 1 1 {name=l79
lab=VSS}
C {devices/lab_pin.sym} 540 1600 0 1 {name=l80
lab=VSS}
T {folding sink, fixed part, L=16 for offset} 451 1709 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1600 0 0 {name=MSA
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
C {devices/lab_pin.sym} 840 1570 3 1 {name=l81
lab=fa}
C {devices/lab_pin.sym} 800 1600 0 0 {name=l82
lab=cm_ctl}
C {devices/lab_pin.sym} 840 1630 1 1 {name=l83
lab=VSS}
C {devices/lab_pin.sym} 840 1600 0 1 {name=l84
lab=VSS}
T {folding sink, common-mode controlled} 751 1709 0 0 0.25 0.25 {}
T {part} 751 1726 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1600 0 0 {name=MF1B
W=3.6
L=16
nf=1
mult=1
ad=1.044
pd=7.78
as=1.044
ps=7.78
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1140 1570 3 1 {name=l85
lab=fb}
C {devices/lab_pin.sym} 1100 1600 0 0 {name=l86
lab=vbn}
C {devices/lab_pin.sym} 1140 1630 1 1 {name=l87
lab=VSS}
C {devices/lab_pin.sym} 1140 1600 0 1 {name=l88
lab=VSS}
T {folding sink, fixed part, L=16 for offset} 1051 1709 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 1900 0 0 {name=MF2B
W=3.6
L=16
nf=1
mult=1
ad=1.044
pd=7.78
as=1.044
ps=7.78
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 240 1870 3 1 {name=l89
lab=fb}
C {devices/lab_pin.sym} 200 1900 0 0 {name=l90
lab=vbn}
C {devices/lab_pin.sym} 240 1930 1 1 {name=l91
lab=VSS}
C {devices/lab_pin.sym} 240 1900 0 1 {name=l92
lab=VSS}
T {folding sink, fixed part, L=16 for offset} 151 2009 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1900 0 0 {name=MSB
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
C {devices/lab_pin.sym} 540 1870 3 1 {name=l93
lab=fb}
C {devices/lab_pin.sym} 500 1900 0 0 {name=l94
lab=cm_ctl}
C {devices/lab_pin.sym} 540 1930 1 1 {name=l95
lab=VSS}
C {devices/lab_pin.sym} 540 1900 0 1 {name=l96
lab=VSS}
T {folding sink, common-mode controlled} 451 2009 0 0 0.25 0.25 {}
T {part} 451 2026 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1900 0 0 {name=MCA
W=2
L=2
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
C {devices/lab_pin.sym} 840 1870 3 1 {name=l97
lab=OUTN}
C {devices/lab_pin.sym} 800 1900 0 0 {name=l98
lab=vbnc}
C {devices/lab_pin.sym} 840 1930 1 1 {name=l99
lab=fa}
C {devices/lab_pin.sym} 840 1900 0 1 {name=l100
lab=VSS}
T {half-strength cascode, holds the fold} 751 2009 0 0 0.25 0.25 {}
T {near 0.19 V for output swing} 751 2026 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1900 0 0 {name=MCB
W=2
L=2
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
C {devices/lab_pin.sym} 1140 1870 3 1 {name=l101
lab=OUTP}
C {devices/lab_pin.sym} 1100 1900 0 0 {name=l102
lab=vbnc}
C {devices/lab_pin.sym} 1140 1930 1 1 {name=l103
lab=fb}
C {devices/lab_pin.sym} 1140 1900 0 1 {name=l104
lab=VSS}
T {half-strength cascode, holds the fold} 1051 2009 0 0 0.25 0.25 {}
T {near 0.19 V for output swing} 1051 2026 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 2200 0 0 {name=MR2A
W=0.42
L=17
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
C {devices/lab_pin.sym} 240 2170 3 1 {name=l105
lab=OUTP}
C {devices/lab_pin.sym} 200 2200 0 0 {name=l106
lab=vg2b}
C {devices/lab_pin.sym} 240 2230 1 1 {name=l107
lab=r2m1}
C {devices/lab_pin.sym} 240 2200 0 1 {name=l108
lab=vcm}
T {R2 triode, isolated p-well at vcm} 151 2309 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2200 0 0 {name=MR2B
W=0.42
L=17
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
C {devices/lab_pin.sym} 540 2170 3 1 {name=l109
lab=r2m1}
C {devices/lab_pin.sym} 500 2200 0 0 {name=l110
lab=vg2b}
C {devices/lab_pin.sym} 540 2230 1 1 {name=l111
lab=r2m2}
C {devices/lab_pin.sym} 540 2200 0 1 {name=l112
lab=vcm}
T {R2 triode, middle of the symmetric} 451 2309 0 0 0.25 0.25 {}
T {stack} 451 2326 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 2200 0 0 {name=MR2C
W=0.42
L=17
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
C {devices/lab_pin.sym} 840 2170 3 1 {name=l113
lab=r2m2}
C {devices/lab_pin.sym} 800 2200 0 0 {name=l114
lab=vg2b}
C {devices/lab_pin.sym} 840 2230 1 1 {name=l115
lab=OUTN}
C {devices/lab_pin.sym} 840 2200 0 1 {name=l116
lab=vcm}
T {R2 triode, last of the symmetric} 751 2309 0 0 0.25 0.25 {}
T {stack} 751 2326 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2200 0 0 {name=MR2AX
W=0.42
L=17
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
C {devices/lab_pin.sym} 1140 2170 3 1 {name=l117
lab=OUTP}
C {devices/lab_pin.sym} 1100 2200 0 0 {name=l118
lab=vg2bx}
C {devices/lab_pin.sym} 1140 2230 1 1 {name=l119
lab=r2x1}
C {devices/lab_pin.sym} 1140 2200 0 1 {name=l120
lab=vcm}
T {R2 partner, gate 0.3 V lower} 1051 2309 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 2500 0 0 {name=MR2BX
W=0.42
L=17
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
C {devices/lab_pin.sym} 240 2470 3 1 {name=l121
lab=r2x1}
C {devices/lab_pin.sym} 200 2500 0 0 {name=l122
lab=vg2bx}
C {devices/lab_pin.sym} 240 2530 1 1 {name=l123
lab=r2x2}
C {devices/lab_pin.sym} 240 2500 0 1 {name=l124
lab=vcm}
T {R2 partner, middle} 151 2609 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2500 0 0 {name=MR2CX
W=0.42
L=17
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
C {devices/lab_pin.sym} 540 2470 3 1 {name=l125
lab=r2x2}
C {devices/lab_pin.sym} 500 2500 0 0 {name=l126
lab=vg2bx}
C {devices/lab_pin.sym} 540 2530 1 1 {name=l127
lab=OUTN}
C {devices/lab_pin.sym} 540 2500 0 1 {name=l128
lab=vcm}
T {R2 partner, last} 451 2609 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 2500 0 0 {name=MCD1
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
C {devices/lab_pin.sym} 840 2470 3 1 {name=l129
lab=cm_out}
C {devices/lab_pin.sym} 800 2500 0 0 {name=l130
lab=cm_out}
C {devices/lab_pin.sym} 840 2530 1 1 {name=l131
lab=VSS}
C {devices/lab_pin.sym} 840 2500 0 1 {name=l132
lab=VSS}
T {loop output diode, repeated copy of} 751 2609 0 0 0.25 0.25 {}
T {the controlled sink} 751 2626 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2500 0 0 {name=MCX1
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
C {devices/lab_pin.sym} 1140 2470 3 1 {name=l133
lab=cmx}
C {devices/lab_pin.sym} 1100 2500 0 0 {name=l134
lab=cmx}
C {devices/lab_pin.sym} 1140 2530 1 1 {name=l135
lab=VSS}
C {devices/lab_pin.sym} 1140 2500 0 1 {name=l136
lab=VSS}
T {dummy diode, balances the sense} 1051 2609 0 0 0.25 0.25 {}
T {drains} 1051 2626 0 0 0.25 0.25 {}
C {devices/capa.sym} 220 2800 0 0 {name=Cw_outp
m=1
value=30f}
C {devices/lab_pin.sym} 220 2770 3 1 {name=l137
lab=OUTP}
C {devices/lab_pin.sym} 220 2830 1 1 {name=l138
lab=VSS}
T {wire load estimate} 151 2909 0 0 0.25 0.25 {}
C {devices/capa.sym} 520 2800 0 0 {name=Cw_outn
m=1
value=30f}
C {devices/lab_pin.sym} 520 2770 3 1 {name=l139
lab=OUTN}
C {devices/lab_pin.sym} 520 2830 1 1 {name=l140
lab=VSS}
T {wire load estimate} 451 2909 0 0 0.25 0.25 {}
C {devices/capa.sym} 820 2800 0 0 {name=Cw_sa
m=1
value=10f}
C {devices/lab_pin.sym} 820 2770 3 1 {name=l141
lab=sa}
C {devices/lab_pin.sym} 820 2830 1 1 {name=l142
lab=VSS}
T {wire load estimate} 751 2909 0 0 0.25 0.25 {}
C {devices/capa.sym} 1120 2800 0 0 {name=Cw_sb
m=1
value=10f}
C {devices/lab_pin.sym} 1120 2770 3 1 {name=l143
lab=sb}
C {devices/lab_pin.sym} 1120 2830 1 1 {name=l144
lab=VSS}
T {wire load estimate} 1051 2909 0 0 0.25 0.25 {}
