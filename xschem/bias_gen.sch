v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -120 0 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -120 760 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/iopin.sym} 400 200 0 0 {name=p3 lab=IBIAS sim_pinnumber=3}
C {devices/iopin.sym} 2060 100 0 1 {name=p4 lab=VREF sim_pinnumber=4}
C {devices/iopin.sym} 1020 480 0 0 {name=p5 lab=vbn sim_pinnumber=5}
C {devices/iopin.sym} 460 430 0 0 {name=p6 lab=vbnc sim_pinnumber=6}
C {devices/iopin.sym} 1380 320 0 0 {name=p7 lab=vbp sim_pinnumber=7}
C {devices/iopin.sym} 1780 320 0 0 {name=p8 lab=vbpc sim_pinnumber=8}
C {devices/iopin.sym} 2320 480 0 0 {name=p9 lab=vcm sim_pinnumber=9}
N -120 0 1640 0 {}
N -120 760 2260 760 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 70 0 0 {name=MPI[3:0]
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
N 400 70 460 70 {}
C {devices/lab_pin.sym} 460 70 0 1 {name=l6 sig_type=std_logic lab=VDD}
N 400 40 400 0 {}
N 400 100 400 140 {}
N 340 70 340 140 {}
N 340 140 400 140 {}
N 400 140 400 200 {}
C {sky130_fd_pr/pfet_01v8.sym} 20 70 0 1 {name=MPA[1:0]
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
N 0 70 -60 70 {}
C {devices/lab_pin.sym} -60 70 0 0 {name=l15 sig_type=std_logic lab=VDD}
N 0 40 0 0 {}
N 40 70 360 70 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 240 0 0 {name=MNA1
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
C {sky130_fd_pr/nfet_01v8.sym} -20 340 0 0 {name=MNA2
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
C {sky130_fd_pr/nfet_01v8.sym} -20 440 0 0 {name=MNA3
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
C {sky130_fd_pr/nfet_01v8.sym} -20 540 0 0 {name=MNA4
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
C {sky130_fd_pr/nfet_01v8.sym} -20 640 0 0 {name=MNA5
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
N 0 100 0 210 {}
N 0 270 0 310 {}
N 0 370 0 410 {}
N 0 470 0 510 {}
N 0 570 0 610 {}
N 0 670 0 760 {}
N 0 140 -60 140 {}
N -60 140 -60 640 {}
N -40 240 -60 240 {}
N -40 340 -60 340 {}
N -40 440 -60 440 {}
N -40 540 -60 540 {}
N -40 640 -60 640 {}
N 0 240 100 240 {}
N 0 340 100 340 {}
N 0 440 100 440 {}
N 0 540 100 540 {}
N 0 640 100 640 {}
N 100 240 100 760 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 70 0 0 {name=MPB[1:0]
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
N 800 70 860 70 {}
C {devices/lab_pin.sym} 860 70 0 1 {name=l44 sig_type=std_logic lab=VDD}
N 800 40 800 0 {}
N 400 140 720 140 {}
N 720 140 720 70 {}
N 720 70 760 70 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 540 0 0 {name=MNBC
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
C {sky130_fd_pr/nfet_01v8.sym} 820 640 0 1 {name=MNB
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
N 800 540 860 540 {}
C {devices/lab_pin.sym} 860 540 0 1 {name=l52 sig_type=std_logic lab=VSS}
N 800 640 740 640 {}
C {devices/lab_pin.sym} 740 640 0 0 {name=l54 sig_type=std_logic lab=VSS}
N 800 100 800 510 {}
N 800 570 800 610 {}
N 800 670 800 760 {}
N 800 430 920 430 {}
N 920 430 920 640 {}
N 920 640 840 640 {}
N 0 180 150 180 {}
N 150 180 150 390 {}
N 150 390 1160 390 {}
N 1160 390 1160 540 {}
N 720 390 720 540 {}
N 720 540 760 540 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 70 0 0 {name=MPP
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
C {sky130_fd_pr/pfet_01v8.sym} 1260 170 0 1 {name=MPPC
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
C {sky130_fd_pr/nfet_01v8.sym} 1220 540 0 0 {name=MNSC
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
C {sky130_fd_pr/nfet_01v8.sym} 1220 640 0 0 {name=MNS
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
N 1240 70 1300 70 {}
C {devices/lab_pin.sym} 1300 70 0 1 {name=l72 sig_type=std_logic lab=VDD}
N 1240 170 1180 170 {}
C {devices/lab_pin.sym} 1180 170 0 0 {name=l74 sig_type=std_logic lab=VDD}
N 1240 540 1300 540 {}
C {devices/lab_pin.sym} 1300 540 0 1 {name=l76 sig_type=std_logic lab=VSS}
N 1240 640 1300 640 {}
C {devices/lab_pin.sym} 1300 640 0 1 {name=l78 sig_type=std_logic lab=VSS}
N 1240 40 1240 0 {}
N 1240 100 1240 140 {}
N 1240 200 1240 510 {}
N 1240 570 1240 610 {}
N 1240 670 1240 760 {}
N 1200 70 1100 70 {}
N 1100 70 1100 260 {}
N 1100 260 1240 260 {}
N 1160 540 1200 540 {}
N 920 640 1200 640 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 70 0 0 {name=MPQ1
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
C {sky130_fd_pr/pfet_01v8.sym} 1620 170 0 0 {name=MPQ2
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
C {sky130_fd_pr/nfet_01v8.sym} 1620 640 0 0 {name=MNQ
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
N 1640 70 1700 70 {}
C {devices/lab_pin.sym} 1700 70 0 1 {name=l93 sig_type=std_logic lab=VDD}
N 1640 170 1700 170 {}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l95 sig_type=std_logic lab=VDD}
N 1640 640 1700 640 {}
C {devices/lab_pin.sym} 1700 640 0 1 {name=l97 sig_type=std_logic lab=VSS}
N 1640 40 1640 0 {}
N 1640 100 1640 140 {}
N 1640 200 1640 610 {}
N 1640 670 1640 760 {}
N 1600 70 1560 70 {}
N 1560 70 1560 250 {}
N 1560 250 1640 250 {}
N 1600 170 1560 170 {}
N 1560 210 1320 210 {}
N 1320 210 1320 170 {}
N 1320 170 1280 170 {}
N 980 640 980 710 {}
N 980 710 1560 710 {}
N 1560 710 1560 640 {}
N 1560 640 1600 640 {}
C {sky130_fd_pr/res_high_po.sym} 2120 170 2 1 {name=R1
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 2120 260 2 1 {name=R2
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 2120 350 2 1 {name=R3
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 2120 440 2 1 {name=R4
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 2120 530 2 1 {name=R5
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 2120 620 2 1 {name=R6
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
N 2120 140 2120 100 {}
N 2120 100 2060 100 {}
N 2120 200 2120 230 {}
N 2120 290 2120 320 {}
N 2120 380 2120 410 {}
N 2120 470 2120 500 {}
N 2120 560 2120 590 {}
N 2120 650 2120 760 {}
N 2100 170 2060 170 {}
N 2100 260 2060 260 {}
N 2100 350 2060 350 {}
N 2100 440 2060 440 {}
N 2100 530 2060 530 {}
N 2100 620 2060 620 {}
N 2060 170 2060 760 {}
N 920 480 960 480 {}
N 960 480 1020 480 {}
C {devices/capa.sym} 960 540 0 0 {name=Cw_vbn
m=1
value=50f}
N 960 480 960 510 {}
C {devices/lab_pin.sym} 960 570 3 0 {name=l140 sig_type=std_logic lab=VSS}
N 400 390 400 430 {}
N 400 430 460 430 {}
C {devices/capa.sym} 400 490 0 0 {name=Cw_vbnc
m=1
value=50f}
N 400 430 400 460 {}
N 400 520 400 760 {}
N 1240 320 1320 320 {}
N 1320 320 1380 320 {}
C {devices/capa.sym} 1320 380 0 0 {name=Cw_vbp
m=1
value=50f}
N 1320 320 1320 350 {}
C {devices/lab_pin.sym} 1320 410 3 0 {name=l152 sig_type=std_logic lab=VSS}
N 1640 320 1720 320 {}
N 1720 320 1780 320 {}
C {devices/capa.sym} 1720 380 0 0 {name=Cw_vbpc
m=1
value=50f}
N 1720 320 1720 350 {}
C {devices/lab_pin.sym} 1720 410 3 0 {name=l158 sig_type=std_logic lab=VSS}
N 2120 480 2260 480 {}
N 2260 480 2320 480 {}
C {devices/capa.sym} 2260 540 0 0 {name=Cw_vcm
m=1
value=50f}
N 2260 480 2260 510 {}
N 2260 570 2260 760 {}
T {bias generator, wide-swing cascode lines} -120 -140 0 0 0.6 0.6 {}
T {3.0 uA from VDD at tt with IBIAS, 0.5 uA in each of the four output branches} -120 -80 0 0 0.25 0.25 {}
T {copy, 2 of 4 input units
0.5 uA into the vbnc stack} -340 40 0 0 0.25 0.25 {}
T {input diode, four P units 4/8
at 0.25 uA each, the pin sits
1.13 V below VDD at tt} 340 250 0 0 0.25 0.25 {}
T {copy, 2 of 4 input units
0.5 uA into the vbn reference} 880 100 0 0 0.25 0.25 {}
T {vbnc stack, five N units 2/8 in series
(2/40 in effect) at 0.5 uA, vbnc 0.84 V
holds the sources of the 2/1 cascodes
at 0.21 V at tt} -340 300 0 0 0.25 0.25 {}
T {vbn reference, unit N 2/8 at 0.5 uA
under a 2/1 cascode at vbnc, its gate
taken from the cascode drain
vbn 0.66 V at tt} 460 580 0 0 0.25 0.25 {}
T {vbp reference, unit P 4/8 at 0.5 uA
under a 4/1 cascode at vbpc,
the cells' P cascode size
vbp 1.19 V below VDD at tt} 1340 95 0 0 0.25 0.25 {}
T {sink, unit N 2/8 under a
2/1 cascode at vbnc, 0.5 uA} 1350 570 0 0 0.25 0.25 {}
T {vbpc stack, two P units 4/8 in series
at 0.5 uA, vbpc 1.27 V below VDD
holds the P cascode sources
0.22 V below VDD at tt} 1720 210 0 0 0.25 0.25 {}
T {sink, unit N 2/8, 0.5 uA} 1760 632 0 0 0.25 0.25 {}
T {vcm divider, six res_high_po 0.35/250
in series, 1.46 Mohm, vcm = VREF/3
0.82 uA from VREF at tt} 1720 480 0 0 0.25 0.25 {}
T {Cw_* are 50 fF wire load estimates, the block is not laid out} 0 800 0 0 0.25 0.25 {}
