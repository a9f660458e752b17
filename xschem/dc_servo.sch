v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output offset servo} -760 -260 0 0 0.6 0.6 {}
T {closed around one gain cell: senses its outputs on SENP and SENN, integrates on C1
and returns a differential current into the same outputs on CORP and CORN} -760 -200 0 0 0.25 0.25 {}
T {correcting range +/-22 nA, 0.16 uW at tt} -760 -140 0 0 0.25 0.25 {}
C {devices/iopin.sym} -760 -80 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -760 -40 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/iopin.sym} -200 420 0 1 {name=p3 lab=SENP sim_pinnumber=3}
C {devices/iopin.sym} 240 420 0 0 {name=p4 lab=SENN sim_pinnumber=4}
C {devices/iopin.sym} 760 480 0 1 {name=p5 lab=CORP sim_pinnumber=5}
C {devices/iopin.sym} 1260 480 0 0 {name=p6 lab=CORN sim_pinnumber=6}
C {devices/iopin.sym} -660 -80 0 1 {name=p7 lab=vcm sim_pinnumber=7}
C {devices/iopin.sym} -660 -40 0 1 {name=p8 lab=vbp sim_pinnumber=8}
C {devices/iopin.sym} -560 -80 0 1 {name=p9 lab=vbn sim_pinnumber=9}

T {sense tail, three 0.5/20 in series from vbp, 20 nA at tt} 60 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MT1A
W=0.5
L=20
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
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MT1B
W=0.5
L=20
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
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MT1C
W=0.5
L=20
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 40 3 0 {name=l1 sig_type=std_logic lab=VDD}
N 20 40 20 70 {}
N 20 130 20 170 {}
N 20 230 20 270 {}
N 20 330 20 360 {}
N -20 100 -20 200 {}
N -20 200 -20 300 {}
N -60 100 -20 100 {}
C {devices/lab_pin.sym} -60 100 0 0 {name=l2 sig_type=std_logic lab=vbp}
N 20 100 50 100 {}
C {devices/lab_pin.sym} 50 100 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 20 200 50 200 {}
C {devices/lab_pin.sym} 50 200 0 1 {name=l4 sig_type=std_logic lab=VDD}
N 20 300 50 300 {}
C {devices/lab_pin.sym} 50 300 0 1 {name=l5 sig_type=std_logic lab=VDD}

T {sense pair 8/2, weak inversion at 10 nA a side
its own offset is the servo's} -260 330 0 0 0.25 0.25 {}
N -80 360 20 360 {}
N 20 360 120 360 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 420 0 0 {name=MI1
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
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 140 420 0 1 {name=MI2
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
model=pfet_01v8
spiceprefix=X}
N -80 360 -80 390 {}
N 120 360 120 390 {}
N -200 420 -120 420 {}
N 160 420 240 420 {}
N -80 420 -50 420 {}
C {devices/lab_pin.sym} -50 420 0 1 {name=l6 sig_type=std_logic lab=VDD}
N 120 420 90 420 {}
C {devices/lab_pin.sym} 90 420 0 0 {name=l7 sig_type=std_logic lab=VDD}

T {pair loads 7/1} -60 610 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 560 0 0 {name=MD1
W=7
L=1
nf=1
mult=1
ad=2.03
pd=14.58
as=2.03
ps=14.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 140 560 0 1 {name=MD2
W=7
L=1
nf=1
mult=1
ad=2.03
pd=14.58
as=2.03
ps=14.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
N -80 450 -80 500 {}
N -80 500 -80 530 {}
N -80 500 -140 500 {}
N -140 500 -140 560 {}
N -140 560 -120 560 {}
N -280 560 -140 560 {}
N -80 590 -80 620 {}
C {devices/lab_pin.sym} -80 620 3 0 {name=l8 sig_type=std_logic lab=VSS}
N -80 560 -50 560 {}
C {devices/lab_pin.sym} -50 560 0 1 {name=l9 sig_type=std_logic lab=VSS}
N 120 450 120 500 {}
N 120 500 120 530 {}
N 120 500 190 500 {}
N 190 500 190 560 {}
N 160 560 190 560 {}
N 190 560 320 560 {}
N 120 590 120 620 {}
C {devices/lab_pin.sym} 120 620 3 0 {name=l10 sig_type=std_logic lab=VSS}
N 120 560 90 560 {}
C {devices/lab_pin.sym} 90 560 0 0 {name=l11 sig_type=std_logic lab=VSS}

T {first division, 1/20 copies
about 1/80 of the pair current} -460 610 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 560 0 1 {name=MO1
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
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 560 0 0 {name=MO2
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
model=nfet_01v8
spiceprefix=X}
N -320 590 -320 620 {}
C {devices/lab_pin.sym} -320 620 3 0 {name=l12 sig_type=std_logic lab=VSS}
N -320 560 -350 560 {}
C {devices/lab_pin.sym} -350 560 0 0 {name=l13 sig_type=std_logic lab=VSS}
N 360 590 360 620 {}
C {devices/lab_pin.sym} 360 620 3 0 {name=l14 sig_type=std_logic lab=VSS}
N 360 560 390 560 {}
C {devices/lab_pin.sym} 390 560 0 1 {name=l15 sig_type=std_logic lab=VSS}

T {second division, 7/1 diodes
into 0.5/10 copies} -500 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -340 100 0 0 {name=ME1
W=7
L=1
nf=1
mult=1
ad=2.03
pd=14.58
as=2.03
ps=14.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -540 100 0 1 {name=MF1
W=0.5
L=10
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
model=pfet_01v8
spiceprefix=X}
N -320 530 -320 160 {}
N -320 160 -320 130 {}
N -320 160 -380 160 {}
N -380 160 -380 100 {}
N -380 100 -360 100 {}
N -520 100 -380 100 {}
N -320 40 -320 70 {}
C {devices/lab_pin.sym} -320 40 3 0 {name=l16 sig_type=std_logic lab=VDD}
N -320 100 -290 100 {}
C {devices/lab_pin.sym} -290 100 0 1 {name=l17 sig_type=std_logic lab=VDD}
N -560 40 -560 70 {}
C {devices/lab_pin.sym} -560 40 3 0 {name=l18 sig_type=std_logic lab=VDD}
N -560 100 -590 100 {}
C {devices/lab_pin.sym} -590 100 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 380 100 0 1 {name=ME2
W=7
L=1
nf=1
mult=1
ad=2.03
pd=14.58
as=2.03
ps=14.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 540 100 0 0 {name=MF2
W=0.5
L=10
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
model=pfet_01v8
spiceprefix=X}
N 360 530 360 160 {}
N 360 160 360 130 {}
N 360 160 420 160 {}
N 420 160 420 100 {}
N 400 100 420 100 {}
N 420 100 520 100 {}
N 360 40 360 70 {}
C {devices/lab_pin.sym} 360 40 3 0 {name=l20 sig_type=std_logic lab=VDD}
N 360 100 330 100 {}
C {devices/lab_pin.sym} 330 100 0 0 {name=l21 sig_type=std_logic lab=VDD}
N 560 40 560 70 {}
C {devices/lab_pin.sym} 560 40 3 0 {name=l22 sig_type=std_logic lab=VDD}
N 560 100 590 100 {}
C {devices/lab_pin.sym} 590 100 0 1 {name=l23 sig_type=std_logic lab=VDD}

T {turn-round mirror 1/10} -500 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -540 700 0 1 {name=MG1
W=1
L=10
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
C {sky130_fd_pr/nfet_01v8.sym} 540 700 0 0 {name=MG2
W=1
L=10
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
N -560 130 -560 640 {}
N -560 640 -560 670 {}
N -560 640 -500 640 {}
N -500 640 -500 700 {}
N -520 700 -500 700 {}
N -500 700 520 700 {}
N -560 730 -560 760 {}
C {devices/lab_pin.sym} -560 760 3 0 {name=l24 sig_type=std_logic lab=VSS}
N -560 700 -590 700 {}
C {devices/lab_pin.sym} -590 700 0 0 {name=l25 sig_type=std_logic lab=VSS}
N 560 730 560 760 {}
C {devices/lab_pin.sym} 560 760 3 0 {name=l26 sig_type=std_logic lab=VSS}
N 560 700 590 700 {}
C {devices/lab_pin.sym} 590 700 0 1 {name=l27 sig_type=std_logic lab=VSS}

C {devices/lab_wire.sym} 560 250 3 0 {name=l51 sig_type=std_logic lab=vc}
N 560 130 560 400 {}
N 560 400 560 670 {}
N 560 400 700 400 {}
N 700 400 700 430 {}
N 700 400 820 400 {}
T {C1 36 pF, twenty 30x30 MIM units: the high-pass
corner stays under 1 Hz at ff_hot, the fastest corner;
to vcm, so vc starts at vcm} 720 490 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 460 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=20 spiceprefix=X}
N 700 490 700 520 {}
C {devices/lab_pin.sym} 700 520 3 0 {name=l28 sig_type=std_logic lab=vcm}

T {correcting pair 8/1, split 22 nA tails from MJD
degenerated by RJ, 3.6 Mohm} 1220 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 100 0 1 {name=MJTA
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
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1010 100 0 0 {name=MJD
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
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1140 100 0 0 {name=MJTB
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
model=pfet_01v8
spiceprefix=X}
N 860 40 860 70 {}
C {devices/lab_pin.sym} 860 40 3 0 {name=l29 sig_type=std_logic lab=VDD}
N 860 100 830 100 {}
C {devices/lab_pin.sym} 830 100 0 0 {name=l30 sig_type=std_logic lab=VDD}
N 1030 40 1030 70 {}
C {devices/lab_pin.sym} 1030 40 3 0 {name=l31 sig_type=std_logic lab=VDD}
N 1030 100 1060 100 {}
C {devices/lab_pin.sym} 1060 100 0 1 {name=l32 sig_type=std_logic lab=VDD}
N 1160 40 1160 70 {}
C {devices/lab_pin.sym} 1160 40 3 0 {name=l33 sig_type=std_logic lab=VDD}
N 1160 100 1190 100 {}
C {devices/lab_pin.sym} 1190 100 0 1 {name=l34 sig_type=std_logic lab=VDD}
N 900 100 900 160 {}
N 900 160 990 160 {}
N 990 100 990 160 {}
N 990 160 1030 160 {}
N 1030 130 1030 160 {}
N 1030 160 1120 160 {}
N 1120 160 1120 100 {}
N 1030 160 1030 530 {}
N 860 130 860 250 {}
N 860 250 860 370 {}
N 860 250 960 250 {}
C {sky130_fd_pr/res_xhigh_po.sym} 960 280 0 0 {name=RJ
W=0.35
L=800
model=res_xhigh_po
spiceprefix=X
mult=1}
N 960 280 940 280 {}
C {devices/lab_pin.sym} 940 280 0 0 {name=l35 sig_type=std_logic lab=VSS}
N 960 310 960 330 {}
N 960 330 1160 330 {}
N 1160 130 1160 330 {}
N 1160 330 1160 370 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 400 0 0 {name=MJ1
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
C {sky130_fd_pr/pfet_01v8.sym} 1180 400 0 1 {name=MJ2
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
N 860 400 890 400 {}
C {devices/lab_pin.sym} 890 400 0 1 {name=l36 sig_type=std_logic lab=VDD}
N 1160 400 1130 400 {}
C {devices/lab_pin.sym} 1130 400 0 0 {name=l37 sig_type=std_logic lab=VDD}
N 1200 400 1240 400 {}
C {devices/lab_pin.sym} 1240 400 0 1 {name=l38 sig_type=std_logic lab=vcm}
N 860 430 860 480 {}
N 860 480 860 530 {}
N 760 480 860 480 {}
N 1160 430 1160 480 {}
N 1160 480 1160 530 {}
N 1160 480 1260 480 {}

T {sinks, two 0.5/20 in series from vbn
matched to MK0 so that no common-mode
current reaches the first cell} 1220 600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 560 0 0 {name=MK1B
W=0.5
L=20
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
C {sky130_fd_pr/nfet_01v8.sym} 840 660 0 0 {name=MK1A
W=0.5
L=20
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
C {sky130_fd_pr/nfet_01v8.sym} 1010 560 0 0 {name=MK0B
W=0.5
L=20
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
C {sky130_fd_pr/nfet_01v8.sym} 1010 660 0 0 {name=MK0A
W=0.5
L=20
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
C {sky130_fd_pr/nfet_01v8.sym} 1180 560 0 1 {name=MK2B
W=0.5
L=20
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
C {sky130_fd_pr/nfet_01v8.sym} 1180 660 0 1 {name=MK2A
W=0.5
L=20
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
N 860 590 860 630 {}
N 860 690 860 720 {}
C {devices/lab_pin.sym} 860 720 3 0 {name=l39 sig_type=std_logic lab=VSS}
N 1030 590 1030 630 {}
N 1030 690 1030 720 {}
C {devices/lab_pin.sym} 1030 720 3 0 {name=l40 sig_type=std_logic lab=VSS}
N 1160 590 1160 630 {}
N 1160 690 1160 720 {}
C {devices/lab_pin.sym} 1160 720 3 0 {name=l41 sig_type=std_logic lab=VSS}
N 820 560 820 660 {}
N 990 560 990 660 {}
N 1200 560 1200 660 {}
N 780 560 820 560 {}
C {devices/lab_pin.sym} 780 560 0 0 {name=l42 sig_type=std_logic lab=vbn}
N 950 560 990 560 {}
C {devices/lab_pin.sym} 950 560 0 0 {name=l43 sig_type=std_logic lab=vbn}
N 1200 560 1240 560 {}
C {devices/lab_pin.sym} 1240 560 0 1 {name=l44 sig_type=std_logic lab=vbn}
N 860 560 890 560 {}
C {devices/lab_pin.sym} 890 560 0 1 {name=l45 sig_type=std_logic lab=VSS}
N 860 660 890 660 {}
C {devices/lab_pin.sym} 890 660 0 1 {name=l46 sig_type=std_logic lab=VSS}
N 1030 560 1060 560 {}
C {devices/lab_pin.sym} 1060 560 0 1 {name=l47 sig_type=std_logic lab=VSS}
N 1030 660 1060 660 {}
C {devices/lab_pin.sym} 1060 660 0 1 {name=l48 sig_type=std_logic lab=VSS}
N 1160 560 1130 560 {}
C {devices/lab_pin.sym} 1130 560 0 0 {name=l49 sig_type=std_logic lab=VSS}
N 1160 660 1130 660 {}
C {devices/lab_pin.sym} 1130 660 0 0 {name=l50 sig_type=std_logic lab=VSS}
