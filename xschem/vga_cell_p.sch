v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {second gain cell, PMOS input} -1760 -1300 0 0 0.6 0.6 {}
T {tails, two 4/8 units a side from vbp at 0.51 uA each
unit size kept, long tails moved THD} -1040 -1125 0 0 0.25 0.25 {}
T {input pair 40/1 at 1.01 uA a side
weak inversion, gm 17.7 uS at tt
wells on their sources for headroom} -1130 -700 0 0 0.25 0.25 {}
T {R1p, halves 1/3.5 from sa to r1m to sb on vg1p
n-wells at the midpoint r1m
355 kohm (6.3/gm) at maximum gain at tt
786 kohm at minimum} -200 -925 0 0 0.25 0.25 {}
T {output sources, one 4/8 unit at 0.50 uA
unit size kept, long sources moved THD
cascodes 4/1 at vbpc leave the source 0.22 V} -620 -800 0 0 0.25 0.25 {}
T {R2, three 0.42/17 in series from OUTP to OUTN on vg2b
body at vcm, an isolated p-well with no tap
2.4 Mohm at maximum gain, 1.15 Mohm at minimum, at tt} -250 -775 0 0 0.25 0.25 {}
T {R2 partner on vg2bx, 0.34 V below vg2b at tt
2% of the main conductance at maximum gain, 29% at minimum} -250 -245 0 0 0.25 0.25 {}
T {common-mode loop, tails 4/8 at 0.51 uA from vbp
sense pairs 8/1, bodies at their tails, compare
each output with vcm in weak inversion, so they
sense linearly over only about 70 mV
MCD 2/8 on cm_out, a copy of MSA and MSB
MCX 2/8 on cmx balances the pair drains
81.6 deg of phase margin at tt} 130 150 0 0 0.25 0.25 {}
T {fold cascodes 2/2 at vbnc, 0.50 uA
hold the fold near 0.20 V for output swing} -620 460 0 0 0.25 0.25 {}
T {folding sinks, fixed MFA and MFB two 3.6/16 from vbn at 0.50 uA each,
long for offset, controlled MSA and MSB 2/8 from cm_ctl at 0.52 uA,
a third of the 1.51 uA fold, trimmed by the loop} -1120 700 0 0 0.25 0.25 {}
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
N -270 -580 -30 -580 {}
N 30 -580 270 -580 {}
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
N -270 -380 -30 -380 {}
N 30 -380 270 -380 {}
N 330 -380 740 -380 {}
N -300 -420 -300 -440 {}
N -300 -380 -300 -270 {}
N 0 -420 0 -440 {}
N 0 -380 0 -270 {}
N 300 -420 300 -440 {}
N 300 -380 300 -270 {}
N -360 -440 300 -440 {}
N -360 -270 300 -270 {}
N 0 70 0 180 {}
N -200 120 0 120 {}
N 0 120 200 120 {}
N 0 160 40 160 {}
N 40 160 40 210 {}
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
N -990 570 -990 540 {}
N -1050 600 -1030 600 {}
N -990 600 -920 600 {}
N -990 630 -990 650 {}
N -340 -150 -340 -120 {}
N -400 -90 -380 -90 {}
N -340 -90 -270 -90 {}
N -340 -60 -340 -20 {}
N -480 -20 -200 -20 {}
N -480 -20 -480 20 {}
N -200 -20 -200 20 {}
N -740 50 -520 50 {}
N -160 50 -140 50 {}
N -480 50 -200 50 {}
N -340 -20 -340 50 {}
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
N 990 570 990 540 {}
N 1050 600 1030 600 {}
N 990 600 920 600 {}
N 990 630 990 650 {}
N 340 -150 340 -120 {}
N 400 -90 380 -90 {}
N 340 -90 270 -90 {}
N 340 -60 340 -20 {}
N 480 -20 200 -20 {}
N 480 -20 480 20 {}
N 200 -20 200 20 {}
N 740 50 520 50 {}
N 160 50 140 50 {}
N 480 50 200 50 {}
N 340 -20 340 50 {}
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
C {devices/ipin.sym} -1700 -860 0 0 {name=p11 lab=vbn sim_pinnumber=11}
C {devices/ipin.sym} -1700 -820 0 0 {name=p12 lab=vbnc sim_pinnumber=12}
C {devices/ipin.sym} -1700 -780 0 0 {name=p13 lab=vbp sim_pinnumber=13}
C {devices/ipin.sym} -1700 -740 0 0 {name=p14 lab=vbpc sim_pinnumber=14}
C {devices/opin.sym} 0 70 3 0 {name=p15 lab=cm_out sim_pinnumber=15}
C {devices/ipin.sym} -1700 -700 0 0 {name=p16 lab=cm_ctl sim_pinnumber=16}
C {devices/lab_pin.sym} -1160 -1140 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -250 -940 1 1 {name=MR1A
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
C {sky130_fd_pr/pfet_01v8.sym} 250 -940 1 1 {name=MR1B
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
C {devices/lab_wire.sym} 80 -1010 0 0 {name=l2 sig_type=std_logic lab=r1m}
C {devices/lab_pin.sym} -250 -890 0 0 {name=l3 sig_type=std_logic lab=vg1p}
C {devices/lab_pin.sym} 250 -890 0 1 {name=l4 sig_type=std_logic lab=vg1p}
C {sky130_fd_pr/nfet_01v8.sym} -300 -560 1 1 {name=MR2C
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
C {sky130_fd_pr/nfet_01v8.sym} 0 -560 1 1 {name=MR2B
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
C {sky130_fd_pr/nfet_01v8.sym} 300 -560 1 1 {name=MR2A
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
C {devices/lab_wire.sym} -180 -580 0 0 {name=l5 sig_type=std_logic lab=r2m2}
C {devices/lab_wire.sym} 120 -580 0 0 {name=l6 sig_type=std_logic lab=r2m1}
C {devices/lab_pin.sym} -360 -690 0 0 {name=l7 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -360 -520 0 0 {name=l8 sig_type=std_logic lab=vg2b}
C {sky130_fd_pr/nfet_01v8.sym} -300 -400 1 0 {name=MR2CX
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
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 1 0 {name=MR2BX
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
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 1 0 {name=MR2AX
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
C {devices/lab_wire.sym} -180 -380 0 0 {name=l9 sig_type=std_logic lab=r2x2}
C {devices/lab_wire.sym} 120 -380 0 0 {name=l10 sig_type=std_logic lab=r2x1}
C {devices/lab_pin.sym} -360 -440 0 0 {name=l11 sig_type=std_logic lab=vg2bx}
C {devices/lab_pin.sym} -360 -270 0 0 {name=l12 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/nfet_01v8.sym} 20 210 0 1 {name=MCD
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
C {devices/lab_pin.sym} -1220 -1060 0 0 {name=l18 sig_type=std_logic lab=vbp}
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
C {devices/lab_pin.sym} -800 480 0 0 {name=l30 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} -670 480 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -760 600 0 0 {name=MFA[1:0]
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
C {devices/lab_pin.sym} -800 600 0 0 {name=l32 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -670 600 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -740 650 3 0 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1010 600 0 0 {name=MSA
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
C {devices/lab_pin.sym} -1050 600 0 0 {name=l35 sig_type=std_logic lab=cm_ctl}
C {devices/lab_pin.sym} -920 600 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -990 650 3 0 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -360 -90 0 0 {name=MCTB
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
C {devices/lab_pin.sym} -340 -150 1 0 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -400 -90 0 0 {name=l39 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -270 -90 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} -420 -20 0 0 {name=l41 sig_type=std_logic lab=ctb}
C {sky130_fd_pr/pfet_01v8.sym} -500 50 0 0 {name=MCB1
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
C {sky130_fd_pr/pfet_01v8.sym} -180 50 0 1 {name=MCB2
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
C {devices/lab_pin.sym} -140 50 0 1 {name=l42 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -1060 0 1 {name=MTB[1:0]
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
C {devices/lab_pin.sym} 1220 -1060 0 1 {name=l43 sig_type=std_logic lab=vbp}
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
C {devices/lab_pin.sym} 800 480 0 1 {name=l55 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 670 480 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 760 600 0 1 {name=MFB[1:0]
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
C {devices/lab_pin.sym} 800 600 0 1 {name=l57 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 670 600 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 650 3 0 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1010 600 0 1 {name=MSB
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
C {devices/lab_pin.sym} 1050 600 0 1 {name=l60 sig_type=std_logic lab=cm_ctl}
C {devices/lab_pin.sym} 920 600 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 990 650 3 0 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 -90 0 1 {name=MCTA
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
C {devices/lab_pin.sym} 340 -150 1 0 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 -90 0 1 {name=l64 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 270 -90 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 420 -20 0 1 {name=l66 sig_type=std_logic lab=cta}
C {sky130_fd_pr/pfet_01v8.sym} 500 50 0 1 {name=MCA1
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
C {sky130_fd_pr/pfet_01v8.sym} 180 50 0 0 {name=MCA2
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
C {devices/lab_pin.sym} 140 50 0 0 {name=l67 sig_type=std_logic lab=vcm}
