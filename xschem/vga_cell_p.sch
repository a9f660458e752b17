v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {second gain cell, PMOS input} -1760 -1300 0 0 0.6 0.6 {}
T {tails, two 16/8 units a side at 0.50 uA each on vbt
wide for a low saturation voltage: 4/8 units were in triode
at sf_cold and put 2 kHz ripple on the output common mode} -1040 -1125 0 0 0.25 0.25 {}
T {input pair 40/1 at 1.01 uA a side
weak inversion, gm 17.7 uS at tt
wells on their sources for headroom} -1130 -700 0 0 0.25 0.25 {}
T {R1p, halves 1.25/3.5 from sa to r1m to sb on vg1p
n-wells at the midpoint r1m
wide, so that R2 is short enough for the
bandwidth at the same gain} -200 -925 0 0 0.25 0.25 {}
T {output sources, one 4/8 unit at 0.50 uA
unit size kept, long sources moved THD
cascodes 4/1 at vbpc leave the source 0.22 V} -620 -800 0 0 0.25 0.25 {}
T {R2, 24 devices 0.84/3.3 in series from OUTP to OUTN on vg2b
(MR2A, MR2B[21:0], MR2C), body at vcm, an isolated p-well
many short devices keep each one's share of the swing small:
the element alone gives 0.42% third harmonic at ss_hot
and 400 mVpp, against 1.04% for three 0.42/17} -250 -775 0 0 0.25 0.25 {}
T {R2 partner, the same chain at 3.36/3.3 on vg2bx
0.53 V below vg2b at tt, so it is off at maximum gain
and, four times wider, still stretches the range at minimum} -250 -245 0 0 0.25 0.25 {}
T {common-mode loop, split tails 8/8 at 0.25 uA on vbs
RDA, RDB 2.4 Mohm between each pair's tails keep the pairs
linear over the swing and the offset and set the crossover
near 130 kHz, 72 deg of phase margin at tt
sense pairs 32/1, bodies at their sources, wide so that
their tails keep 0.18 V at sf_cold
MCD 8/8 is one sink unit, held by MCDC 8/2 at vcas at the
sinks' own drain voltage, so the sinks carry three times its
current exactly; MCX 2/8 on cmx balances the pair drains} 130 150 0 0 0.25 0.25 {}
T {fold cascodes 8/2 at vcas, 0.50 uA in weak inversion
hold the fold at 0.13 V to 0.16 V over the corners} -620 460 0 0 0.25 0.25 {}
T {folding sinks MSA[2:0], MSB[2:0], three 8/8 units a side at 0.50 uA,
all on cm_ctl, so the loop sets the whole fold and no NMOS-to-PMOS
ratio enters the output common mode} -1120 700 0 0 0.25 0.25 {}
T {wire loads Cw estimated,
the cell is not laid out
each output also drives 2 pF} -1120 -380 0 0 0.25 0.25 {}
N -1160 -1140 1160 -1140 {}
N -220 -960 220 -960 {}
N -250 -960 -250 -1010 {}
N -250 -1010 250 -1010 {}
N 250 -1010 250 -960 {}
N 0 -1010 0 -960 {}
N -250 -920 -250 -890 {}
N 250 -920 250 -890 {}
N -740 -580 -330 -580 {}
N 330 -580 740 -580 {}
N -300 -580 -300 -690 {}
N -300 -540 -300 -520 {}
N 0 -580 0 -690 {}
N 0 -540 0 -520 {}
N 300 -580 300 -690 {}
N 300 -540 300 -520 {}
N -360 -690 300 -690 {}
N -360 -520 300 -520 {}
N -740 -380 -330 -380 {}
N 330 -380 740 -380 {}
N -300 -420 -300 -440 {}
N -300 -380 -300 -270 {}
N 0 -420 0 -440 {}
N 0 -380 0 -270 {}
N 300 -420 300 -440 {}
N 300 -380 300 -270 {}
N -360 -440 300 -440 {}
N -360 -270 300 -270 {}
N -200 120 0 120 {}
N 0 120 200 120 {}
N -70 210 0 210 {}
N 0 240 0 260 {}
N -480 340 480 340 {}
N 0 340 0 390 {}
N 0 370 40 370 {}
N 40 370 40 420 {}
N -70 420 0 420 {}
N 0 450 0 470 {}
N -1160 -1140 -1160 -1090 {}
N -1220 -1060 -1200 -1060 {}
N -1160 -1060 -1090 -1060 {}
N -1160 -1030 -1160 -770 {}
N -1160 -960 -280 -960 {}
N -900 -900 -900 -880 {}
N -1280 -740 -1200 -740 {}
N -1160 -740 -1100 -740 {}
N -1100 -740 -1100 -800 {}
N -1100 -800 -1160 -800 {}
N -1160 -710 -1160 540 {}
N -1160 540 -740 540 {}
N -740 -870 -740 -850 {}
N -800 -820 -780 -820 {}
N -740 -820 -670 -820 {}
N -740 -790 -740 -730 {}
N -800 -700 -780 -700 {}
N -740 -700 -670 -700 {}
N -740 -670 -740 450 {}
N -820 -630 -740 -630 {}
N -740 -500 -880 -500 {}
N -880 -440 -880 -420 {}
N -800 480 -780 480 {}
N -740 480 -670 480 {}
N -740 510 -740 570 {}
N -800 600 -780 600 {}
N -740 600 -670 600 {}
N -740 630 -740 650 {}
N -740 50 -520 50 {}
N -160 50 -140 50 {}
N -480 80 -480 340 {}
N -200 80 -200 120 {}
N 1160 -1140 1160 -1090 {}
N 1220 -1060 1200 -1060 {}
N 1160 -1060 1090 -1060 {}
N 1160 -1030 1160 -770 {}
N 1160 -960 280 -960 {}
N 900 -900 900 -880 {}
N 1280 -740 1200 -740 {}
N 1160 -740 1100 -740 {}
N 1100 -740 1100 -800 {}
N 1100 -800 1160 -800 {}
N 1160 -710 1160 540 {}
N 1160 540 740 540 {}
N 740 -870 740 -850 {}
N 800 -820 780 -820 {}
N 740 -820 670 -820 {}
N 740 -790 740 -730 {}
N 800 -700 780 -700 {}
N 740 -700 670 -700 {}
N 740 -670 740 450 {}
N 820 -630 740 -630 {}
N 740 -500 880 -500 {}
N 880 -440 880 -420 {}
N 800 480 780 480 {}
N 740 480 670 480 {}
N 740 510 740 570 {}
N 800 600 780 600 {}
N 740 600 670 600 {}
N 740 630 740 650 {}
N 740 50 520 50 {}
N 160 50 140 50 {}
N 480 80 480 340 {}
N 200 80 200 120 {}
C {devices/iopin.sym} -1700 -1100 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -1700 -1060 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} -1280 -740 0 0 {name=p3 lab=INP sim_pinnumber=3}
C {devices/ipin.sym} 1280 -740 0 1 {name=p4 lab=INN sim_pinnumber=4}
C {devices/opin.sym} 820 -630 0 0 {name=p5 lab=OUTP sim_pinnumber=5}
C {devices/opin.sym} -820 -630 0 1 {name=p6 lab=OUTN sim_pinnumber=6}
C {devices/ipin.sym} -1700 -1020 0 0 {name=p7 lab=vg1p sim_pinnumber=7}
C {devices/ipin.sym} -1700 -980 0 0 {name=p8 lab=vg2b sim_pinnumber=8}
C {devices/ipin.sym} -1700 -940 0 0 {name=p9 lab=vg2bx sim_pinnumber=9}
C {devices/ipin.sym} -1700 -900 0 0 {name=p10 lab=vcm sim_pinnumber=10}
C {devices/ipin.sym} -1700 -780 0 0 {name=p13 lab=vbp sim_pinnumber=11}
C {devices/ipin.sym} -1700 -740 0 0 {name=p14 lab=vbpc sim_pinnumber=12}
C {devices/opin.sym} 0 70 3 0 {name=p15 lab=cm_out sim_pinnumber=13}
C {devices/ipin.sym} -1700 -700 0 0 {name=p16 lab=cm_ctl sim_pinnumber=14}
C {devices/lab_pin.sym} -1160 -1140 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -250 -940 1 1 {name=MR1A
W=1.25
L=3.5
nf=1
mult=1
ad=0.3625
pd=3.08
as=0.3625
ps=3.08
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 250 -940 1 1 {name=MR1B
W=1.25
L=3.5
nf=1
mult=1
ad=0.3625
pd=3.08
as=0.3625
ps=3.08
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_wire.sym} 80 -1010 0 0 {name=l2 sig_type=std_logic lab=r1m}
C {devices/lab_pin.sym} -250 -890 0 0 {name=l3 sig_type=std_logic lab=vg1p}
C {devices/lab_pin.sym} 250 -890 0 1 {name=l4 sig_type=std_logic lab=vg1p}
C {sky130_fd_pr/nfet_01v8.sym} -300 -560 1 1 {name=MR2C
W=0.84
L=3.3
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -560 1 1 {name=MR2B[21:0]
W=0.84
L=3.3
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -560 1 1 {name=MR2A
W=0.84
L=3.3
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -270 -580 0 1 {name=l5 sig_type=std_logic lab=r2m[23]}
C {devices/lab_pin.sym} 270 -580 0 0 {name=l6 sig_type=std_logic lab=r2m[1]}
C {devices/lab_pin.sym} -360 -690 0 0 {name=l7 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -360 -520 0 0 {name=l8 sig_type=std_logic lab=vg2b}
C {sky130_fd_pr/nfet_01v8.sym} -300 -400 1 0 {name=MR2CX
W=3.36
L=3.3
nf=1
mult=1
ad=0.9744
pd=7.3
as=0.9744
ps=7.3
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 1 0 {name=MR2BX[21:0]
W=3.36
L=3.3
nf=1
mult=1
ad=0.9744
pd=7.3
as=0.9744
ps=7.3
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 1 0 {name=MR2AX
W=3.36
L=3.3
nf=1
mult=1
ad=0.9744
pd=7.3
as=0.9744
ps=7.3
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -270 -380 0 1 {name=l9 sig_type=std_logic lab=r2x[23]}
C {devices/lab_pin.sym} 270 -380 0 0 {name=l10 sig_type=std_logic lab=r2x[1]}
C {devices/lab_pin.sym} -360 -440 0 0 {name=l11 sig_type=std_logic lab=vg2bx}
C {devices/lab_pin.sym} -360 -270 0 0 {name=l12 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/nfet_01v8.sym} 20 210 0 1 {name=MCD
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -70 210 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 260 3 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 160 340 0 0 {name=l15 sig_type=std_logic lab=cmx}
C {sky130_fd_pr/nfet_01v8.sym} 20 420 0 1 {name=MCX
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
C {devices/lab_pin.sym} -70 420 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 470 3 0 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1180 -1060 0 0 {name=MTA[1:0]
W=16
L=8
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
C {devices/lab_pin.sym} -1220 -1060 0 0 {name=l18 sig_type=std_logic lab=vbt}
C {devices/lab_pin.sym} -1090 -1060 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} -1000 -960 0 0 {name=l20 sig_type=std_logic lab=sa}
C {devices/capa.sym} -900 -930 0 0 {name=Cw_sa
m=1
value=10f}
C {devices/lab_pin.sym} -900 -880 3 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1180 -740 0 0 {name=M1A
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
C {devices/lab_wire.sym} -1060 540 0 0 {name=l22 sig_type=std_logic lab=fa}
C {sky130_fd_pr/pfet_01v8.sym} -760 -820 0 0 {name=MPA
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
C {devices/lab_pin.sym} -740 -870 1 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -800 -820 0 0 {name=l24 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -670 -820 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} -740 -755 0 1 {name=l26 sig_type=std_logic lab=pa}
C {sky130_fd_pr/pfet_01v8.sym} -760 -700 0 0 {name=MQA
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
C {devices/lab_pin.sym} -800 -700 0 0 {name=l27 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} -670 -700 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {devices/capa.sym} -880 -470 0 0 {name=Cw_outn
m=1
value=30f}
C {devices/lab_pin.sym} -880 -420 3 0 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -760 480 0 0 {name=MCA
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
C {devices/lab_pin.sym} -800 480 0 0 {name=l30 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} -670 480 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -760 600 0 0 {name=MSA[2:0]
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -800 600 0 0 {name=l32 sig_type=std_logic lab=cm_ctl}
C {devices/lab_pin.sym} -670 600 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -740 650 3 0 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -500 50 0 0 {name=MCB1
W=32
L=1
nf=1
mult=1
ad=9.28
pd=64.58
as=9.28
ps=64.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -180 50 0 1 {name=MCB2
W=32
L=1
nf=1
mult=1
ad=9.28
pd=64.58
as=9.28
ps=64.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -140 50 0 1 {name=l42 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -1060 0 1 {name=MTB[1:0]
W=16
L=8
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
C {devices/lab_pin.sym} 1220 -1060 0 1 {name=l43 sig_type=std_logic lab=vbt}
C {devices/lab_pin.sym} 1090 -1060 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1000 -960 0 1 {name=l45 sig_type=std_logic lab=sb}
C {devices/capa.sym} 900 -930 0 0 {name=Cw_sb
m=1
value=10f}
C {devices/lab_pin.sym} 900 -880 3 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -740 0 1 {name=M1B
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
C {devices/lab_wire.sym} 1060 540 0 1 {name=l47 sig_type=std_logic lab=fb}
C {sky130_fd_pr/pfet_01v8.sym} 760 -820 0 1 {name=MPB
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
C {devices/lab_pin.sym} 740 -870 1 0 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 -820 0 1 {name=l49 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 670 -820 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 740 -755 0 0 {name=l51 sig_type=std_logic lab=pb}
C {sky130_fd_pr/pfet_01v8.sym} 760 -700 0 1 {name=MQB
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
C {devices/lab_pin.sym} 800 -700 0 1 {name=l52 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 670 -700 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {devices/capa.sym} 880 -470 0 0 {name=Cw_outp
m=1
value=30f}
C {devices/lab_pin.sym} 880 -420 3 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 760 480 0 1 {name=MCB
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
C {devices/lab_pin.sym} 800 480 0 1 {name=l55 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 670 480 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 760 600 0 1 {name=MSB[2:0]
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 800 600 0 1 {name=l57 sig_type=std_logic lab=cm_ctl}
C {devices/lab_pin.sym} 670 600 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 650 3 0 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 50 0 1 {name=MCA1
W=32
L=1
nf=1
mult=1
ad=9.28
pd=64.58
as=9.28
ps=64.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 50 0 0 {name=MCA2
W=32
L=1
nf=1
mult=1
ad=9.28
pd=64.58
as=9.28
ps=64.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 140 50 0 0 {name=l67 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 30 -580 0 1 {name=l70 sig_type=std_logic lab=r2m[1:22]}
C {devices/lab_pin.sym} -30 -580 0 0 {name=l71 sig_type=std_logic lab=r2m[2:23]}
C {devices/lab_pin.sym} 30 -380 0 1 {name=l72 sig_type=std_logic lab=r2x[1:22]}
C {devices/lab_pin.sym} -30 -380 0 0 {name=l73 sig_type=std_logic lab=r2x[2:23]}
N 0 70 0 120 {}
N 40 210 100 210 {}
N 100 210 100 100 {}
N 100 100 0 100 {}
N 0 150 -70 150 {}
C {sky130_fd_pr/nfet_01v8.sym} 20 150 0 1 {name=MCDC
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
C {devices/lab_pin.sym} 40 150 0 1 {name=l74 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} -70 150 0 0 {name=l75 sig_type=std_logic lab=VSS}
N 0 180 -60 180 {}
C {devices/lab_wire.sym} -40 180 0 0 {name=l76 sig_type=std_logic lab=cmy}
C {sky130_fd_pr/pfet_01v8.sym} -1500 200 0 0 {name=MPV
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
C {sky130_fd_pr/nfet_01v8.sym} -1500 300 0 0 {name=MTV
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
C {sky130_fd_pr/res_high_po.sym} -1480 390 0 0 {name=RV
W=0.35
L=280
model=res_high_po
spiceprefix=X
mult=1}
N -1480 140 -1480 170 {}
N -1540 200 -1520 200 {}
N -1480 200 -1420 200 {}
N -1480 230 -1480 270 {}
N -1520 300 -1540 300 {}
N -1540 300 -1540 250 {}
N -1540 250 -1480 250 {}
N -1480 300 -1420 300 {}
N -1480 330 -1480 360 {}
N -1480 420 -1480 440 {}
N -1500 390 -1540 390 {}
C {devices/lab_pin.sym} -1480 140 1 0 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1540 200 0 0 {name=l78 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -1420 200 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} -1540 270 0 0 {name=l80 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} -1420 300 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1480 440 3 0 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1540 390 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -1480 345 0 1 {name=l84 sig_type=std_logic lab=xcas}
C {sky130_fd_pr/pfet_01v8.sym} 500 -90 0 1 {name=MCTA1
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
C {sky130_fd_pr/pfet_01v8.sym} 180 -90 0 0 {name=MCTA2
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
C {sky130_fd_pr/res_high_po.sym} 340 -20 1 0 {name=RDA
W=0.35
L=2240
model=res_high_po
spiceprefix=X
mult=1}
N 480 -150 480 -120 {}
N 200 -150 200 -120 {}
N 480 -90 440 -90 {}
N 200 -90 240 -90 {}
N 480 -60 480 20 {}
N 200 -60 200 20 {}
N 480 -20 370 -20 {}
N 310 -20 200 -20 {}
N 480 50 440 50 {}
N 440 50 440 0 {}
N 440 0 480 0 {}
N 200 50 240 50 {}
N 240 50 240 0 {}
N 240 0 200 0 {}
C {devices/lab_pin.sym} 480 -150 1 0 {name=l90 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 -150 1 0 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 -90 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 -90 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -90 0 1 {name=l94 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 160 -90 0 0 {name=l95 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 340 -40 1 0 {name=l96 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 480 -40 0 1 {name=l97 sig_type=std_logic lab=cta1}
C {devices/lab_wire.sym} 200 -40 0 0 {name=l98 sig_type=std_logic lab=cta2}
C {sky130_fd_pr/pfet_01v8.sym} -500 -90 0 0 {name=MCTB1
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
C {sky130_fd_pr/pfet_01v8.sym} -180 -90 0 1 {name=MCTB2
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
C {sky130_fd_pr/res_high_po.sym} -340 -20 1 0 {name=RDB
W=0.35
L=2240
model=res_high_po
spiceprefix=X
mult=1}
N -480 -150 -480 -120 {}
N -200 -150 -200 -120 {}
N -480 -90 -440 -90 {}
N -200 -90 -240 -90 {}
N -480 -60 -480 20 {}
N -200 -60 -200 20 {}
N -480 -20 -370 -20 {}
N -310 -20 -200 -20 {}
N -480 50 -440 50 {}
N -440 50 -440 0 {}
N -440 0 -480 0 {}
N -200 50 -240 50 {}
N -240 50 -240 0 {}
N -240 0 -200 0 {}
C {devices/lab_pin.sym} -480 -150 1 0 {name=l100 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -200 -150 1 0 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -440 -90 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -240 -90 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -520 -90 0 0 {name=l104 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} -160 -90 0 1 {name=l105 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} -340 -40 1 0 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -480 -40 0 0 {name=l107 sig_type=std_logic lab=ctb1}
C {devices/lab_wire.sym} -200 -40 0 1 {name=l108 sig_type=std_logic lab=ctb2}
T {cascode bias, MPV 4/8 at 0.50 uA from vbp into MTV, a copy of
the fold cascode, over RV 0.35/280, about 290 kohm
the fold sits at RV's drop, which leaves each cascode
0.1 V at an output 100 mV below vcm with 50 mV of offset} -1760 480 0 0 0.25 0.25 {}
T {tail bias, a local line vbt for MTA and MTB
MTR, one tail unit, stands on MRP, half of an input device at half
its current with its gate at vcm, so MTR's drain sits where the
tails' drains sit; MNS sinks the current of MPR, two 4/16 units
on vbp whose drains MSR holds at the sense pairs' source level,
so each tail unit carries twice what a sense tail carries
MNR, MNS 10/20 under 8/2 cascodes at vcas, so both see the fold's
drain voltage; unequal drains cost 2% at ss_cold
on vbp the tails fell 6% short at sf_cold, where they keep 0.12 V,
and moved the output common mode by 26 mV} -2180 -760 0 0 0.25 0.25 {}
N -1480 -620 -1480 -590 {}
N -1540 -560 -1520 -560 {}
N -1480 -560 -1420 -560 {}
N -1480 -530 -1480 -500 {}
N -1540 -470 -1520 -470 {}
N -1480 -470 -1450 -470 {}
N -1450 -470 -1450 -515 {}
N -1450 -515 -1480 -515 {}
N -1480 -410 -1420 -410 {}
N -1580 -350 -1520 -350 {}
N -1550 -350 -1550 -440 {}
N -1550 -440 -1480 -440 {}
N -1480 -350 -1420 -350 {}
N -1480 -320 -1480 -300 {}
N -1620 -620 -1620 -590 {}
N -1620 -560 -1600 -560 {}
N -1620 -530 -1620 -500 {}
N -1620 -470 -1600 -470 {}
N -1600 -470 -1600 -515 {}
N -1600 -515 -1620 -515 {}
N -1660 -560 -1720 -560 {}
N -1720 -560 -1720 -440 {}
N -1720 -440 -1620 -440 {}
N -1620 -410 -1650 -410 {}
N -1620 -350 -1650 -350 {}
N -1620 -320 -1620 -300 {}
N -1760 -430 -1760 -440 {}
N -1760 -440 -1720 -440 {}
N -1760 -370 -1760 -350 {}
C {sky130_fd_pr/pfet_01v8.sym} -1500 -560 0 0 {name=MPR[1:0]
W=4
L=16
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
C {devices/lab_pin.sym} -1480 -620 1 0 {name=l120 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1540 -560 0 0 {name=l121 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -1420 -560 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} -1480 -515 0 1 {name=l123 sig_type=std_logic lab=pr}
C {sky130_fd_pr/pfet_01v8.sym} -1500 -470 0 0 {name=MSR
W=64
L=1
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -1540 -470 0 0 {name=l124 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/nfet_01v8.sym} -1500 -410 0 0 {name=MNRC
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
C {devices/lab_pin.sym} -1520 -410 0 0 {name=l125 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} -1420 -410 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -1510 -440 0 1 {name=l126 sig_type=std_logic lab=nr}
C {sky130_fd_pr/nfet_01v8.sym} -1500 -350 0 0 {name=MNR
W=10
L=20
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -1420 -350 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1480 -300 3 0 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1640 -560 0 0 {name=MTR
W=16
L=8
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
C {devices/lab_pin.sym} -1620 -620 1 0 {name=l129 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1600 -560 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} -1620 -515 0 0 {name=l131 sig_type=std_logic lab=sr}
C {sky130_fd_pr/pfet_01v8.sym} -1640 -470 0 0 {name=MRP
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
C {devices/lab_pin.sym} -1660 -470 0 0 {name=l132 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/nfet_01v8.sym} -1600 -410 0 1 {name=MNSC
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
C {devices/lab_pin.sym} -1580 -410 0 1 {name=l138 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} -1650 -410 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1600 -350 0 1 {name=MNS
W=10
L=20
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -1650 -350 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1620 -300 3 0 {name=l134 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -1720 -500 0 0 {name=l135 sig_type=std_logic lab=vbt}
C {devices/capa.sym} -1760 -400 0 0 {name=Cw_vbt
m=1
value=10f}
C {devices/lab_pin.sym} -1760 -350 3 0 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1940 -560 0 0 {name=MST[1:0]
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
C {sky130_fd_pr/pfet_01v8.sym} -1940 -470 0 0 {name=MSR2
W=64
L=1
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
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1900 -410 0 1 {name=MNSC2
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
C {sky130_fd_pr/nfet_01v8.sym} -1900 -350 0 1 {name=MNS2
W=10
L=20
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
N -1920 -620 -1920 -590 {}
N -1920 -560 -1900 -560 {}
N -1920 -530 -1920 -500 {}
N -1920 -470 -1900 -470 {}
N -1900 -470 -1900 -515 {}
N -1900 -515 -1920 -515 {}
N -1960 -560 -2020 -560 {}
N -2020 -560 -2020 -440 {}
N -2060 -440 -1920 -440 {}
N -1920 -410 -1950 -410 {}
N -1920 -350 -1950 -350 {}
N -1920 -320 -1920 -300 {}
N -1880 -350 -1860 -350 {}
N -1860 -350 -1860 -270 {}
N -1860 -270 -1550 -270 {}
N -1550 -270 -1550 -350 {}
N -2060 -430 -2060 -440 {}
N -2060 -370 -2060 -350 {}
C {devices/lab_pin.sym} -1920 -620 1 0 {name=l140 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1900 -560 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} -1920 -515 0 0 {name=l142 sig_type=std_logic lab=ssr}
C {devices/lab_pin.sym} -1960 -470 0 0 {name=l143 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -1880 -410 0 1 {name=l144 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} -1950 -410 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1950 -350 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1920 -300 3 0 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -2020 -500 0 0 {name=l148 sig_type=std_logic lab=vbs}
C {devices/capa.sym} -2060 -400 0 0 {name=Cw_vbs
m=1
value=10f}
C {devices/lab_pin.sym} -2060 -350 3 0 {name=l149 sig_type=std_logic lab=VSS}
T {sense-tail bias, a local line vbs for MCTA1, MCTA2, MCTB1, MCTB2
MST, two sense-tail units 8/8, stands on MSR2, a copy of MSR with its
gate at vcm, so MST's drain sits where the sense tails' drains sit;
MNS2 sinks the current of MPR, so each sense tail carries what one
4/16 unit on vbp carries at the sense tails' headroom
8/8 at 0.25 uA needs 0.077 V of saturation voltage against 0.140 V
for 4/16 at sf_cold; on vbp the tail on the high output left saturation
there and put 2 kHz ripple on the output common mode; now it keeps
only 2 mV to 5 mV at the peaks at sf_cold, and leaves it again with
a high output common mode} -2480 -250 0 0 0.25 0.25 {}
