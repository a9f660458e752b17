v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output offset servo} -760 -400 0 0 0.6 0.6 {}
T {closed around one gain cell: senses its outputs on SENP and SENN, integrates on C1
and returns a differential current into the same outputs on CORP and CORN} -760 -340 0 0 0.25 0.25 {}
T {correcting range +/-41 nA, about 0.27 uW at tt} -760 -280 0 0 0.25 0.25 {}
C {devices/iopin.sym} -760 -220 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -760 -180 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/iopin.sym} -180 420 0 1 {name=p3 lab=SENP sim_pinnumber=3}
C {devices/iopin.sym} 220 420 0 0 {name=p4 lab=SENN sim_pinnumber=4}
C {devices/iopin.sym} 860 790 0 1 {name=p5 lab=CORP sim_pinnumber=5}
C {devices/iopin.sym} 1540 790 0 0 {name=p6 lab=CORN sim_pinnumber=6}
C {devices/iopin.sym} -660 -220 0 1 {name=p7 lab=vcm sim_pinnumber=7}
C {devices/iopin.sym} -660 -180 0 1 {name=p8 lab=vbp sim_pinnumber=8}
C {devices/iopin.sym} -560 -220 0 1 {name=p9 lab=vbn sim_pinnumber=9}

T {sense tail, three
0.5/20 in series
from vbp, 20 nA at tt} 130 140 0 0 0.25 0.25 {}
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

T {sense pair 16/4
weak inversion, 10 nA a side
with every mirror a long
stack, the servo's own input
offset is about 1.7 mV sigma
(1.67 mV over 20 samples);
n-wells on the common source
for headroom at 1.62 V cold} -240 220 0 0 0.25 0.25 {}
N -80 360 -50 360 {}
N -50 360 20 360 {}
N 20 360 90 360 {}
N 90 360 120 360 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 420 0 0 {name=MI1
W=16
L=4
nf=1
mult=1
ad=4.64
pd=32.58
as=4.64
ps=32.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 140 420 0 1 {name=MI2
W=16
L=4
nf=1
mult=1
ad=4.64
pd=32.58
as=4.64
ps=32.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
N -80 360 -80 390 {}
N 120 360 120 390 {}
N -180 420 -120 420 {}
N 160 420 220 420 {}
N -80 420 -50 420 {}
N -50 360 -50 420 {}
N 120 420 90 420 {}
N 90 360 90 420 {}

T {pair loads 48/4} -60 610 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 560 0 0 {name=MD1
W=48
L=4
nf=1
mult=1
ad=13.92
pd=96.58
as=13.92
ps=96.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 140 560 0 1 {name=MD2
W=48
L=4
nf=1
mult=1
ad=13.92
pd=96.58
as=13.92
ps=96.58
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
N 190 560 300 560 {}
N 120 590 120 620 {}
C {devices/lab_pin.sym} 120 620 3 0 {name=l10 sig_type=std_logic lab=VSS}
N 120 560 90 560 {}
C {devices/lab_pin.sym} 90 560 0 0 {name=l11 sig_type=std_logic lab=VSS}

T {first division, three 1/20 in series a side
about 700:1 from the 48/4 diodes to the 1/60 stacks
sets the integrator current near 20 pA, so the high-pass
corner stays under 1 Hz at ff_hot, the fastest corner} -250 690 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 560 0 1 {name=MO1C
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
C {sky130_fd_pr/nfet_01v8.sym} -300 660 0 1 {name=MO1B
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
C {sky130_fd_pr/nfet_01v8.sym} -300 760 0 1 {name=MO1A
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
N -280 560 -280 660 {}
N -280 660 -280 760 {}
N -320 590 -320 630 {}
N -320 690 -320 730 {}
N -320 790 -320 820 {}
C {devices/lab_pin.sym} -320 820 3 0 {name=l12 sig_type=std_logic lab=VSS}
N -320 560 -350 560 {}
C {devices/lab_pin.sym} -350 560 0 0 {name=l13 sig_type=std_logic lab=VSS}
N -320 660 -350 660 {}
C {devices/lab_pin.sym} -350 660 0 0 {name=l14 sig_type=std_logic lab=VSS}
N -320 760 -350 760 {}
C {devices/lab_pin.sym} -350 760 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 340 560 0 0 {name=MO2C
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
C {sky130_fd_pr/nfet_01v8.sym} 340 660 0 0 {name=MO2B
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
C {sky130_fd_pr/nfet_01v8.sym} 340 760 0 0 {name=MO2A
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
N 300 560 320 560 {}
N 300 660 320 660 {}
N 300 760 320 760 {}
N 300 560 300 660 {}
N 300 660 300 760 {}
N 360 590 360 630 {}
N 360 690 360 730 {}
N 360 790 360 820 {}
C {devices/lab_pin.sym} 360 820 3 0 {name=l16 sig_type=std_logic lab=VSS}
N 360 560 390 560 {}
C {devices/lab_pin.sym} 390 560 0 1 {name=l17 sig_type=std_logic lab=VSS}
N 360 660 390 660 {}
C {devices/lab_pin.sym} 390 660 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 360 760 390 760 {}
C {devices/lab_pin.sym} 390 760 0 1 {name=l19 sig_type=std_logic lab=VSS}

T {second stage, PMOS diodes ME and copies MF, each four 1/20 in series
narrow W = 1 stacks keep the drain junctions small, so that
junction leakage at 105 C leaves about 2 mV at the output} -560 -70 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -340 100 0 0 {name=ME1A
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
C {sky130_fd_pr/pfet_01v8.sym} -340 200 0 0 {name=ME1B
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
C {sky130_fd_pr/pfet_01v8.sym} -340 300 0 0 {name=ME1C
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
C {sky130_fd_pr/pfet_01v8.sym} -340 400 0 0 {name=ME1D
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
C {sky130_fd_pr/pfet_01v8.sym} -540 100 0 1 {name=MF1A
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
C {sky130_fd_pr/pfet_01v8.sym} -540 200 0 1 {name=MF1B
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
C {sky130_fd_pr/pfet_01v8.sym} -540 300 0 1 {name=MF1C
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
C {sky130_fd_pr/pfet_01v8.sym} -540 400 0 1 {name=MF1D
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
N -320 40 -320 70 {}
C {devices/lab_pin.sym} -320 40 3 0 {name=l20 sig_type=std_logic lab=VDD}
N -320 130 -320 170 {}
N -320 230 -320 270 {}
N -320 330 -320 370 {}
N -320 430 -320 460 {}
N -320 460 -320 530 {}
N -320 100 -290 100 {}
C {devices/lab_pin.sym} -290 100 0 1 {name=l21 sig_type=std_logic lab=VDD}
N -320 200 -290 200 {}
C {devices/lab_pin.sym} -290 200 0 1 {name=l22 sig_type=std_logic lab=VDD}
N -320 300 -290 300 {}
C {devices/lab_pin.sym} -290 300 0 1 {name=l23 sig_type=std_logic lab=VDD}
N -320 400 -290 400 {}
C {devices/lab_pin.sym} -290 400 0 1 {name=l24 sig_type=std_logic lab=VDD}
N -560 40 -560 70 {}
C {devices/lab_pin.sym} -560 40 3 0 {name=l25 sig_type=std_logic lab=VDD}
N -560 130 -560 170 {}
N -560 230 -560 270 {}
N -560 330 -560 370 {}
N -560 100 -590 100 {}
C {devices/lab_pin.sym} -590 100 0 0 {name=l26 sig_type=std_logic lab=VDD}
N -560 200 -590 200 {}
C {devices/lab_pin.sym} -590 200 0 0 {name=l27 sig_type=std_logic lab=VDD}
N -560 300 -590 300 {}
C {devices/lab_pin.sym} -590 300 0 0 {name=l28 sig_type=std_logic lab=VDD}
N -560 400 -590 400 {}
C {devices/lab_pin.sym} -590 400 0 0 {name=l29 sig_type=std_logic lab=VDD}
N -520 100 -440 100 {}
N -440 100 -360 100 {}
N -520 200 -440 200 {}
N -440 200 -360 200 {}
N -520 300 -440 300 {}
N -440 300 -360 300 {}
N -520 400 -440 400 {}
N -440 400 -360 400 {}
N -440 100 -440 200 {}
N -440 200 -440 300 {}
N -440 300 -440 400 {}
N -440 400 -440 460 {}
N -440 460 -320 460 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 100 0 1 {name=ME2A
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
C {sky130_fd_pr/pfet_01v8.sym} 380 200 0 1 {name=ME2B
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
C {sky130_fd_pr/pfet_01v8.sym} 380 300 0 1 {name=ME2C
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
C {sky130_fd_pr/pfet_01v8.sym} 380 400 0 1 {name=ME2D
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
C {sky130_fd_pr/pfet_01v8.sym} 540 100 0 0 {name=MF2A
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
C {sky130_fd_pr/pfet_01v8.sym} 540 200 0 0 {name=MF2B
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
C {sky130_fd_pr/pfet_01v8.sym} 540 300 0 0 {name=MF2C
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
C {sky130_fd_pr/pfet_01v8.sym} 540 400 0 0 {name=MF2D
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
N 360 40 360 70 {}
C {devices/lab_pin.sym} 360 40 3 0 {name=l30 sig_type=std_logic lab=VDD}
N 360 130 360 170 {}
N 360 230 360 270 {}
N 360 330 360 370 {}
N 360 430 360 460 {}
N 360 460 360 530 {}
N 360 100 330 100 {}
C {devices/lab_pin.sym} 330 100 0 0 {name=l31 sig_type=std_logic lab=VDD}
N 360 200 330 200 {}
C {devices/lab_pin.sym} 330 200 0 0 {name=l32 sig_type=std_logic lab=VDD}
N 360 300 330 300 {}
C {devices/lab_pin.sym} 330 300 0 0 {name=l33 sig_type=std_logic lab=VDD}
N 360 400 330 400 {}
C {devices/lab_pin.sym} 330 400 0 0 {name=l34 sig_type=std_logic lab=VDD}
N 560 40 560 70 {}
C {devices/lab_pin.sym} 560 40 3 0 {name=l35 sig_type=std_logic lab=VDD}
N 560 130 560 170 {}
N 560 230 560 270 {}
N 560 330 560 370 {}
N 560 100 590 100 {}
C {devices/lab_pin.sym} 590 100 0 1 {name=l36 sig_type=std_logic lab=VDD}
N 560 200 590 200 {}
C {devices/lab_pin.sym} 590 200 0 1 {name=l37 sig_type=std_logic lab=VDD}
N 560 300 590 300 {}
C {devices/lab_pin.sym} 590 300 0 1 {name=l38 sig_type=std_logic lab=VDD}
N 560 400 590 400 {}
C {devices/lab_pin.sym} 590 400 0 1 {name=l39 sig_type=std_logic lab=VDD}
N 400 100 460 100 {}
N 460 100 520 100 {}
N 400 200 460 200 {}
N 460 200 520 200 {}
N 400 300 460 300 {}
N 460 300 520 300 {}
N 400 400 460 400 {}
N 460 400 520 400 {}
N 460 100 460 200 {}
N 460 200 460 300 {}
N 460 300 460 400 {}
N 460 400 460 460 {}
N 360 460 460 460 {}

T {turn-round mirror, four 1/20 in series a side} -460 930 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -540 600 0 1 {name=MG1D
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
C {sky130_fd_pr/nfet_01v8.sym} -540 700 0 1 {name=MG1C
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
C {sky130_fd_pr/nfet_01v8.sym} -540 800 0 1 {name=MG1B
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
C {sky130_fd_pr/nfet_01v8.sym} -540 900 0 1 {name=MG1A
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
C {sky130_fd_pr/nfet_01v8.sym} 540 600 0 0 {name=MG2D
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
C {sky130_fd_pr/nfet_01v8.sym} 540 700 0 0 {name=MG2C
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
C {sky130_fd_pr/nfet_01v8.sym} 540 800 0 0 {name=MG2B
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
C {sky130_fd_pr/nfet_01v8.sym} 540 900 0 0 {name=MG2A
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
N -560 430 -560 500 {}
N -560 500 -560 570 {}
N -560 500 -500 500 {}
N -560 630 -560 670 {}
N -560 730 -560 770 {}
N -560 830 -560 870 {}
N -560 930 -560 960 {}
C {devices/lab_pin.sym} -560 960 3 0 {name=l40 sig_type=std_logic lab=VSS}
N -560 600 -590 600 {}
C {devices/lab_pin.sym} -590 600 0 0 {name=l41 sig_type=std_logic lab=VSS}
N -560 700 -590 700 {}
C {devices/lab_pin.sym} -590 700 0 0 {name=l42 sig_type=std_logic lab=VSS}
N -560 800 -590 800 {}
C {devices/lab_pin.sym} -590 800 0 0 {name=l43 sig_type=std_logic lab=VSS}
N -560 900 -590 900 {}
C {devices/lab_pin.sym} -590 900 0 0 {name=l44 sig_type=std_logic lab=VSS}
N -520 600 -500 600 {}
N -520 700 -500 700 {}
N -520 800 -500 800 {}
N -520 900 -500 900 {}
N -500 500 -500 600 {}
N -500 600 -500 700 {}
N -500 700 -500 800 {}
N -500 800 -500 900 {}
N -500 900 500 900 {}
N 560 430 560 500 {}
N 560 500 560 570 {}
N 560 630 560 670 {}
N 560 730 560 770 {}
N 560 830 560 870 {}
N 560 930 560 960 {}
C {devices/lab_pin.sym} 560 960 3 0 {name=l45 sig_type=std_logic lab=VSS}
N 560 600 590 600 {}
C {devices/lab_pin.sym} 590 600 0 1 {name=l46 sig_type=std_logic lab=VSS}
N 560 700 590 700 {}
C {devices/lab_pin.sym} 590 700 0 1 {name=l47 sig_type=std_logic lab=VSS}
N 560 800 590 800 {}
C {devices/lab_pin.sym} 590 800 0 1 {name=l48 sig_type=std_logic lab=VSS}
N 560 900 590 900 {}
C {devices/lab_pin.sym} 590 900 0 1 {name=l49 sig_type=std_logic lab=VSS}
N 500 600 520 600 {}
N 500 700 520 700 {}
N 500 800 520 800 {}
N 500 900 520 900 {}
N 500 600 500 700 {}
N 500 700 500 800 {}
N 500 800 500 900 {}

C {devices/lab_wire.sym} 620 500 0 0 {name=l50 sig_type=std_logic lab=vc}
N 560 500 740 500 {}
N 740 500 900 500 {}
N 900 500 900 720 {}
N 900 720 920 720 {}
N 740 500 740 530 {}
T {C1 36 pF, twenty 30x30 MIM units
the high-pass corner stays under 1 Hz
at ff_hot, the fastest corner
to vcm, so vc starts at vcm} 660 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 560 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=20 spiceprefix=X}
N 740 590 740 620 {}
C {devices/lab_pin.sym} 740 620 3 0 {name=l51 sig_type=std_logic lab=vcm}

T {correcting pair 24/1, degenerated by RJ, 5.9 Mohm at tt
tails MJTA and MJTB 8/8 copy MJD, about 41 nA each
MJR holds MJD at the drain voltage of the tails, so that
the correcting current stays common-mode balanced
with the sinks; MJ1, MJ2 and MJR have their n-wells
on their sources, which keeps the tails saturated
at 1.62 V cold with vc at the top of its range} 1490 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 100 0 1 {name=MJTA
W=8
L=8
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
C {sky130_fd_pr/pfet_01v8.sym} 1180 100 0 0 {name=MJD
W=8
L=8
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
C {sky130_fd_pr/pfet_01v8.sym} 1420 100 0 0 {name=MJTB
W=8
L=8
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
C {sky130_fd_pr/pfet_01v8.sym} 1180 200 0 0 {name=MJR
W=24
L=1
nf=1
mult=1
ad=6.96
pd=48.58
as=6.96
ps=48.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
N 960 40 960 70 {}
C {devices/lab_pin.sym} 960 40 3 0 {name=l52 sig_type=std_logic lab=VDD}
N 960 100 930 100 {}
C {devices/lab_pin.sym} 930 100 0 0 {name=l53 sig_type=std_logic lab=VDD}
N 1200 40 1200 70 {}
C {devices/lab_pin.sym} 1200 40 3 0 {name=l54 sig_type=std_logic lab=VDD}
N 1200 100 1230 100 {}
C {devices/lab_pin.sym} 1230 100 0 1 {name=l55 sig_type=std_logic lab=VDD}
N 1440 40 1440 70 {}
C {devices/lab_pin.sym} 1440 40 3 0 {name=l56 sig_type=std_logic lab=VDD}
N 1440 100 1470 100 {}
C {devices/lab_pin.sym} 1470 100 0 1 {name=l57 sig_type=std_logic lab=VDD}
N 1200 200 1230 200 {}
N 1230 150 1230 200 {}
N 1200 150 1230 150 {}
N 1140 200 1160 200 {}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l59 sig_type=std_logic lab=vcm}
N 1000 100 1060 100 {}
N 1060 100 1160 100 {}
N 1340 100 1400 100 {}
N 1060 100 1060 260 {}
N 1060 260 1200 260 {}
N 1200 260 1340 260 {}
N 1340 260 1340 100 {}
N 1200 130 1200 150 {}
N 1200 150 1200 170 {}
N 1200 230 1200 260 {}
N 1200 260 1200 300 {}
N 960 130 960 570 {}
N 960 570 960 660 {}
N 960 660 960 690 {}
N 1440 130 1440 630 {}
N 1440 630 1440 660 {}
N 1440 660 1440 690 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 600 0 0 {name=RJ
W=0.35
L=800
model=res_xhigh_po
spiceprefix=X
mult=1}
N 960 570 1200 570 {}
N 1200 630 1440 630 {}
N 1150 600 1180 600 {}
C {devices/lab_pin.sym} 1150 600 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 940 720 0 0 {name=MJ1
W=24
L=1
nf=1
mult=1
ad=6.96
pd=48.58
as=6.96
ps=48.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1460 720 0 1 {name=MJ2
W=24
L=1
nf=1
mult=1
ad=6.96
pd=48.58
as=6.96
ps=48.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
N 960 720 990 720 {}
N 990 660 990 720 {}
N 960 660 990 660 {}
N 1440 720 1410 720 {}
N 1410 660 1410 720 {}
N 1410 660 1440 660 {}
N 1480 720 1520 720 {}
C {devices/lab_pin.sym} 1520 720 0 1 {name=l63 sig_type=std_logic lab=vcm}
N 960 750 960 790 {}
N 960 790 960 820 {}
N 860 790 960 790 {}
N 1440 750 1440 790 {}
N 1440 790 1440 820 {}
N 1440 790 1540 790 {}

T {sinks, two 1/20 in series from vbn, about 41 nA
matched to MK0 so that no common-mode
current reaches the gain cell} 1580 880 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 850 0 0 {name=MK1B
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
C {sky130_fd_pr/nfet_01v8.sym} 940 950 0 0 {name=MK1A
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
C {sky130_fd_pr/nfet_01v8.sym} 1180 330 0 0 {name=MK0B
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
C {sky130_fd_pr/nfet_01v8.sym} 1180 430 0 0 {name=MK0A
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
C {sky130_fd_pr/nfet_01v8.sym} 1460 850 0 1 {name=MK2B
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
C {sky130_fd_pr/nfet_01v8.sym} 1460 950 0 1 {name=MK2A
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
N 960 880 960 920 {}
N 960 980 960 1010 {}
C {devices/lab_pin.sym} 960 1010 3 0 {name=l64 sig_type=std_logic lab=VSS}
N 1200 360 1200 400 {}
N 1200 460 1200 490 {}
C {devices/lab_pin.sym} 1200 490 3 0 {name=l65 sig_type=std_logic lab=VSS}
N 1440 880 1440 920 {}
N 1440 980 1440 1010 {}
C {devices/lab_pin.sym} 1440 1010 3 0 {name=l66 sig_type=std_logic lab=VSS}
N 920 850 920 950 {}
N 1160 330 1160 430 {}
N 1480 850 1480 950 {}
N 880 850 920 850 {}
C {devices/lab_pin.sym} 880 850 0 0 {name=l67 sig_type=std_logic lab=vbn}
N 1120 330 1160 330 {}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l68 sig_type=std_logic lab=vbn}
N 1480 850 1520 850 {}
C {devices/lab_pin.sym} 1520 850 0 1 {name=l69 sig_type=std_logic lab=vbn}
N 960 850 990 850 {}
C {devices/lab_pin.sym} 990 850 0 1 {name=l70 sig_type=std_logic lab=VSS}
N 960 950 990 950 {}
C {devices/lab_pin.sym} 990 950 0 1 {name=l71 sig_type=std_logic lab=VSS}
N 1200 330 1230 330 {}
C {devices/lab_pin.sym} 1230 330 0 1 {name=l72 sig_type=std_logic lab=VSS}
N 1200 430 1230 430 {}
C {devices/lab_pin.sym} 1230 430 0 1 {name=l73 sig_type=std_logic lab=VSS}
N 1440 850 1410 850 {}
C {devices/lab_pin.sym} 1410 850 0 0 {name=l74 sig_type=std_logic lab=VSS}
N 1440 950 1410 950 {}
C {devices/lab_pin.sym} 1410 950 0 0 {name=l75 sig_type=std_logic lab=VSS}
