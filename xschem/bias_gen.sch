v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {frictiongain bias generator} -97.5 -150 0 0 0.6 0.6 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1
lab=VDD
sim_pinnumber=1}
C {devices/iopin.sym} 0 40 0 0 {name=p2
lab=VSS
sim_pinnumber=2}
C {devices/iopin.sym} 0 80 0 0 {name=p3
lab=IBIAS
sim_pinnumber=3}
C {devices/iopin.sym} 0 120 0 0 {name=p4
lab=VREF
sim_pinnumber=4}
C {devices/iopin.sym} 0 160 0 0 {name=p5
lab=vbn
sim_pinnumber=5}
C {devices/iopin.sym} 0 200 0 0 {name=p6
lab=vbnc
sim_pinnumber=6}
C {devices/iopin.sym} 0 240 0 0 {name=p7
lab=vbp
sim_pinnumber=7}
C {devices/iopin.sym} 0 280 0 0 {name=p8
lab=vbpc
sim_pinnumber=8}
C {devices/iopin.sym} 0 320 0 0 {name=p9
lab=vcm
sim_pinnumber=9}
C {sky130_fd_pr/pfet_01v8.sym} 280 130 0 0 {name=MP1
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
C {devices/lab_pin.sym} 300 160 1 1 {name=l1
lab=IBIAS}
C {devices/lab_pin.sym} 260 130 0 0 {name=l2
lab=IBIAS}
C {devices/lab_pin.sym} 300 100 3 1 {name=l3
lab=VDD}
C {devices/lab_pin.sym} 300 130 0 1 {name=l4
lab=VDD}
T {input diode, unit P at 0.25 uA lifts the pin} 182.5 267.5 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 130 0 0 {name=MP2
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
C {devices/lab_pin.sym} 660 160 1 1 {name=l5
lab=IBIAS}
C {devices/lab_pin.sym} 620 130 0 0 {name=l6
lab=IBIAS}
C {devices/lab_pin.sym} 660 100 3 1 {name=l7
lab=VDD}
C {devices/lab_pin.sym} 660 130 0 1 {name=l8
lab=VDD}
T {input diode, unit P at 0.25 uA lifts the pin} 542.5 267.5 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 130 0 0 {name=MP3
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
C {devices/lab_pin.sym} 1020 160 1 1 {name=l9
lab=IBIAS}
C {devices/lab_pin.sym} 980 130 0 0 {name=l10
lab=IBIAS}
C {devices/lab_pin.sym} 1020 100 3 1 {name=l11
lab=VDD}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l12
lab=VDD}
T {input diode, unit P at 0.25 uA lifts the pin} 902.5 267.5 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 130 0 0 {name=MP4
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
C {devices/lab_pin.sym} 1380 160 1 1 {name=l13
lab=IBIAS}
C {devices/lab_pin.sym} 1340 130 0 0 {name=l14
lab=IBIAS}
C {devices/lab_pin.sym} 1380 100 3 1 {name=l15
lab=VDD}
C {devices/lab_pin.sym} 1380 130 0 1 {name=l16
lab=VDD}
T {input diode, unit P at 0.25 uA lifts the pin} 1262.5 267.5 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 480 0 0 {name=MP5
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
C {devices/lab_pin.sym} 300 510 1 1 {name=l17
lab=vbnc}
C {devices/lab_pin.sym} 260 480 0 0 {name=l18
lab=IBIAS}
C {devices/lab_pin.sym} 300 450 3 1 {name=l19
lab=VDD}
C {devices/lab_pin.sym} 300 480 0 1 {name=l20
lab=VDD}
T {2 of 4 input units, 0.5 uA} 182.5 617.5 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 480 0 0 {name=MP6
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
C {devices/lab_pin.sym} 660 510 1 1 {name=l21
lab=vbnc}
C {devices/lab_pin.sym} 620 480 0 0 {name=l22
lab=IBIAS}
C {devices/lab_pin.sym} 660 450 3 1 {name=l23
lab=VDD}
C {devices/lab_pin.sym} 660 480 0 1 {name=l24
lab=VDD}
T {2 of 4 input units, 0.5 uA} 542.5 617.5 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 480 0 0 {name=MP7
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
C {devices/lab_pin.sym} 1020 510 1 1 {name=l25
lab=vbn}
C {devices/lab_pin.sym} 980 480 0 0 {name=l26
lab=IBIAS}
C {devices/lab_pin.sym} 1020 450 3 1 {name=l27
lab=VDD}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l28
lab=VDD}
T {2 of 4 input units, 0.5 uA} 902.5 617.5 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 480 0 0 {name=MP8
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
C {devices/lab_pin.sym} 1380 510 1 1 {name=l29
lab=vbn}
C {devices/lab_pin.sym} 1340 480 0 0 {name=l30
lab=IBIAS}
C {devices/lab_pin.sym} 1380 450 3 1 {name=l31
lab=VDD}
C {devices/lab_pin.sym} 1380 480 0 1 {name=l32
lab=VDD}
T {2 of 4 input units, 0.5 uA} 1262.5 617.5 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 830 0 0 {name=MP9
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
C {devices/lab_pin.sym} 300 860 1 1 {name=l33
lab=pstack1}
C {devices/lab_pin.sym} 260 830 0 0 {name=l34
lab=vbpc}
C {devices/lab_pin.sym} 300 800 3 1 {name=l35
lab=VDD}
C {devices/lab_pin.sym} 300 830 0 1 {name=l36
lab=VDD}
T {2 units in series put about 0.2 V over the} 182.5 967.5 0 0 0.25 0.25 {}
T {cascode} 182.5 984.5 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 830 0 0 {name=MP10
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
C {devices/lab_pin.sym} 660 860 1 1 {name=l37
lab=vbpc}
C {devices/lab_pin.sym} 620 830 0 0 {name=l38
lab=vbpc}
C {devices/lab_pin.sym} 660 800 3 1 {name=l39
lab=pstack1}
C {devices/lab_pin.sym} 660 830 0 1 {name=l40
lab=VDD}
T {stack, unit P} 542.5 967.5 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 830 0 0 {name=MP11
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
C {devices/lab_pin.sym} 1020 860 1 1 {name=l41
lab=pref_mid}
C {devices/lab_pin.sym} 980 830 0 0 {name=l42
lab=vbp}
C {devices/lab_pin.sym} 1020 800 3 1 {name=l43
lab=VDD}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l44
lab=VDD}
T {reference diode, unit P} 902.5 967.5 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 830 0 0 {name=MP12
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
C {devices/lab_pin.sym} 1380 860 1 1 {name=l45
lab=vbp}
C {devices/lab_pin.sym} 1340 830 0 0 {name=l46
lab=vbpc}
C {devices/lab_pin.sym} 1380 800 3 1 {name=l47
lab=pref_mid}
C {devices/lab_pin.sym} 1380 830 0 1 {name=l48
lab=VDD}
T {reference cascode, unit PC} 1262.5 967.5 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 1180 0 0 {name=MN1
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
C {devices/lab_pin.sym} 300 1150 3 1 {name=l49
lab=vbnc}
C {devices/lab_pin.sym} 260 1180 0 0 {name=l50
lab=vbnc}
C {devices/lab_pin.sym} 300 1210 1 1 {name=l51
lab=nstack1}
C {devices/lab_pin.sym} 300 1180 0 1 {name=l52
lab=VSS}
T {5 units in series put about 0.2 V under the} 182.5 1317.5 0 0 0.25 0.25 {}
T {cascode} 182.5 1334.5 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1180 0 0 {name=MN2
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
C {devices/lab_pin.sym} 660 1150 3 1 {name=l53
lab=nstack1}
C {devices/lab_pin.sym} 620 1180 0 0 {name=l54
lab=vbnc}
C {devices/lab_pin.sym} 660 1210 1 1 {name=l55
lab=nstack2}
C {devices/lab_pin.sym} 660 1180 0 1 {name=l56
lab=VSS}
T {stack, unit N} 542.5 1317.5 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1180 0 0 {name=MN3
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
C {devices/lab_pin.sym} 1020 1150 3 1 {name=l57
lab=nstack2}
C {devices/lab_pin.sym} 980 1180 0 0 {name=l58
lab=vbnc}
C {devices/lab_pin.sym} 1020 1210 1 1 {name=l59
lab=nstack3}
C {devices/lab_pin.sym} 1020 1180 0 1 {name=l60
lab=VSS}
T {stack, unit N} 902.5 1317.5 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1180 0 0 {name=MN4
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
C {devices/lab_pin.sym} 1380 1150 3 1 {name=l61
lab=nstack3}
C {devices/lab_pin.sym} 1340 1180 0 0 {name=l62
lab=vbnc}
C {devices/lab_pin.sym} 1380 1210 1 1 {name=l63
lab=nstack4}
C {devices/lab_pin.sym} 1380 1180 0 1 {name=l64
lab=VSS}
T {stack, unit N} 1262.5 1317.5 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 1530 0 0 {name=MN5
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
C {devices/lab_pin.sym} 300 1500 3 1 {name=l65
lab=nstack4}
C {devices/lab_pin.sym} 260 1530 0 0 {name=l66
lab=vbnc}
C {devices/lab_pin.sym} 300 1560 1 1 {name=l67
lab=VSS}
C {devices/lab_pin.sym} 300 1530 0 1 {name=l68
lab=VSS}
T {stack, unit N} 182.5 1667.5 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1530 0 0 {name=MN6
W=2
L=1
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
C {devices/lab_pin.sym} 660 1500 3 1 {name=l69
lab=vbn}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l70
lab=vbnc}
C {devices/lab_pin.sym} 660 1560 1 1 {name=l71
lab=nref_mid}
C {devices/lab_pin.sym} 660 1530 0 1 {name=l72
lab=VSS}
T {reference cascode, unit NC} 542.5 1667.5 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1530 0 0 {name=MN7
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
C {devices/lab_pin.sym} 1020 1500 3 1 {name=l73
lab=nref_mid}
C {devices/lab_pin.sym} 980 1530 0 0 {name=l74
lab=vbn}
C {devices/lab_pin.sym} 1020 1560 1 1 {name=l75
lab=VSS}
C {devices/lab_pin.sym} 1020 1530 0 1 {name=l76
lab=VSS}
T {reference diode, unit N} 902.5 1667.5 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1530 0 0 {name=MN8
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
C {devices/lab_pin.sym} 1380 1500 3 1 {name=l77
lab=vbpc}
C {devices/lab_pin.sym} 1340 1530 0 0 {name=l78
lab=vbn}
C {devices/lab_pin.sym} 1380 1560 1 1 {name=l79
lab=VSS}
C {devices/lab_pin.sym} 1380 1530 0 1 {name=l80
lab=VSS}
T {sink, unit N} 1262.5 1667.5 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 1880 0 0 {name=MN9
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
C {devices/lab_pin.sym} 300 1850 3 1 {name=l81
lab=psink_mid}
C {devices/lab_pin.sym} 260 1880 0 0 {name=l82
lab=vbn}
C {devices/lab_pin.sym} 300 1910 1 1 {name=l83
lab=VSS}
C {devices/lab_pin.sym} 300 1880 0 1 {name=l84
lab=VSS}
T {sink, unit N} 182.5 2017.5 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1880 0 0 {name=MN10
W=2
L=1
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
C {devices/lab_pin.sym} 660 1850 3 1 {name=l85
lab=vbp}
C {devices/lab_pin.sym} 620 1880 0 0 {name=l86
lab=vbnc}
C {devices/lab_pin.sym} 660 1910 1 1 {name=l87
lab=psink_mid}
C {devices/lab_pin.sym} 660 1880 0 1 {name=l88
lab=VSS}
T {sink cascode, unit NC} 542.5 2017.5 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 280 2230 0 0 {name=R1
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 280 2260 1 1 {name=l89
lab=VREF}
C {devices/lab_pin.sym} 280 2200 3 1 {name=l90
lab=div1}
C {devices/lab_pin.sym} 260 2230 0 0 {name=l91
lab=VSS}
T {6 segments of 250 kohm hold VREF under 1 uA} 182.5 2367.5 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 640 2230 0 0 {name=R2
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 640 2260 1 1 {name=l92
lab=div1}
C {devices/lab_pin.sym} 640 2200 3 1 {name=l93
lab=div2}
C {devices/lab_pin.sym} 620 2230 0 0 {name=l94
lab=VSS}
T {upper leg, segment} 542.5 2367.5 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1000 2230 0 0 {name=R3
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 2260 1 1 {name=l95
lab=div2}
C {devices/lab_pin.sym} 1000 2200 3 1 {name=l96
lab=div3}
C {devices/lab_pin.sym} 980 2230 0 0 {name=l97
lab=VSS}
T {upper leg, segment} 902.5 2367.5 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1360 2230 0 0 {name=R4
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1360 2260 1 1 {name=l98
lab=div3}
C {devices/lab_pin.sym} 1360 2200 3 1 {name=l99
lab=vcm}
C {devices/lab_pin.sym} 1340 2230 0 0 {name=l100
lab=VSS}
T {upper leg, segment} 1262.5 2367.5 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 280 2580 0 0 {name=R5
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 280 2610 1 1 {name=l101
lab=vcm}
C {devices/lab_pin.sym} 280 2550 3 1 {name=l102
lab=div5}
C {devices/lab_pin.sym} 260 2580 0 0 {name=l103
lab=VSS}
T {lower leg, segment} 182.5 2717.5 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 640 2580 0 0 {name=R6
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 640 2610 1 1 {name=l104
lab=div5}
C {devices/lab_pin.sym} 640 2550 3 1 {name=l105
lab=VSS}
C {devices/lab_pin.sym} 620 2580 0 0 {name=l106
lab=VSS}
T {lower leg, segment} 542.5 2717.5 0 0 0.25 0.25 {}
C {devices/capa.sym} 280 2930 0 0 {name=Cw_vbn
m=1
value=50f}
C {devices/lab_pin.sym} 280 2900 3 1 {name=l107
lab=vbn}
C {devices/lab_pin.sym} 280 2960 1 1 {name=l108
lab=VSS}
T {wire load estimate} 182.5 3067.5 0 0 0.25 0.25 {}
C {devices/capa.sym} 640 2930 0 0 {name=Cw_vbnc
m=1
value=50f}
C {devices/lab_pin.sym} 640 2900 3 1 {name=l109
lab=vbnc}
C {devices/lab_pin.sym} 640 2960 1 1 {name=l110
lab=VSS}
T {wire load estimate} 542.5 3067.5 0 0 0.25 0.25 {}
C {devices/capa.sym} 1000 2930 0 0 {name=Cw_vbp
m=1
value=50f}
C {devices/lab_pin.sym} 1000 2900 3 1 {name=l111
lab=vbp}
C {devices/lab_pin.sym} 1000 2960 1 1 {name=l112
lab=VSS}
T {wire load estimate} 902.5 3067.5 0 0 0.25 0.25 {}
C {devices/capa.sym} 1360 2930 0 0 {name=Cw_vbpc
m=1
value=50f}
C {devices/lab_pin.sym} 1360 2900 3 1 {name=l113
lab=vbpc}
C {devices/lab_pin.sym} 1360 2960 1 1 {name=l114
lab=VSS}
T {wire load estimate} 1262.5 3067.5 0 0 0.25 0.25 {}
C {devices/capa.sym} 280 3280 0 0 {name=Cw_vcm
m=1
value=50f}
C {devices/lab_pin.sym} 280 3250 3 1 {name=l115
lab=vcm}
C {devices/lab_pin.sym} 280 3310 1 1 {name=l116
lab=VSS}
T {wire load estimate} 182.5 3417.5 0 0 0.25 0.25 {}
