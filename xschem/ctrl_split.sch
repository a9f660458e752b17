v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {control splitter with replica-centred gate lines} 40 -300 0 0 0.6 0.6 {}
T {local reference} 320 -90 0 0 0.4 0.4 {}
T {MRS[4:1] reference copy source, 2 uA
MRF follower on vcm, weak inversion
MRD diode at about 25 times the density of MRF, so RREF sees vcm less a PTAT step
and the line offsets grow when cold, to offset the replicas' own PTAT overdrive
MRD, MRC W=16 L=10, 160 um2 each, so their mismatch moves a line by up to 3 mV, not up to 12 mV
RREF1 to RREF3 560 kohm, 0.42 uA from vcm
MRC copy of the reference current into MRN
MRN and MRP local lines vbnr and vbpr, scale as 1/R, so every line offset is a resistor ratio
RDN, RDK[4:1] and every other vbnr copy sit on 250 kohm a unit, 0.1 V:
gm R about 1.5, so each NMOS copy's error falls 2.5 times, and the floors
rise less when hot (range at ff_hot +1.3 dB) and more when cold
unit mirrors W=5 L=20 (N) and W=10 L=20 (P): every line copies about ten of them,
and a 1% unit error moves a line by about 4 mV
MRK[4:1], MRP[4:1] four units each, because every fold and offset source copies vbpr
MRPC[4:1] cascode at vbpc, holds MRP at the fold sources' drain voltage,
since an L=20 copy at 0.27 V carries 3% less than its diode} 320 640 0 0 0.25 0.25 {}
T {steering pair and its mirrors} 1430 -90 0 0 0.4 0.4 {}
T {MA, MB steering pair, weak inversion
RS1 to RS3 456 kohm of degeneration, sets the line swing
MTA, MTB split tails, one unit each, on RDTA, RDTB as every vbnr copy
MFA, MFB fold sources, 2 units a side
MCA, MCB fold cascodes, keep the pair drains near VDD - 0.2 V over the control range
MDA, MDB mirror diodes of the steered current
MKDN, MKUP copy into the PMOS master diodes MQDN, MQUP
pup rises with VCTRL and pdn falls} 1430 560 0 0 0.25 0.25 {}
T {vg1p line} 3470 -90 0 0 0.4 0.4 {}
T {MS2R1 replica source, pair current
MS2R[3:2] replica source, diode current
MPR replica of the second pair, 0.5 uA
MRR1P R1p replica diode, sets the centre overdrive
ML1PC complement, holds the replica current
R1P1, R1P2 vg1p swing
MW1P one unit against MQUP's two, so half the steered current into the wide master MWD,
deep weak inversion, which halves the splitter's supply rise towards maximum gain
ML1P[2:1] line sink, two MWD units, saturated down to 0.1 V
Cw_vg1p wire load estimate} 3470 880 0 0 0.25 0.25 {}
T {vg1n line on the R1 source copy} 380 1210 0 0 0.4 0.4 {}
T {MS1F follower on the R1 midpoint r1cm, matched to MS1D
a replica pair on the inputs moved vg1n at twice the signal frequency
MS1D diode, cancels the follower shift, so s1r follows r1cm
MS1A[2:1] R1 source copy
MS1R1 sink of the diode current
MS1R[3:2] sink of the replica current, on RDS1[3:2] as every vbnr copy} 380 2240 0 0 0.25 0.25 {}
T {ML1N[2:1] line current, rises with VCTRL, two units as MQUP
ML1NO feeds the partner offset, MO1N sinks it on RDO1N
ML1NO W=9.6, 4% under a unit for its higher drain voltage than the cascoded master
ML1NC complement, holds the replica current
R1N1 to R1N3 vg1n swing, 0.7 of the centre overdrive
R1NX1 to R1NX3 partner offset, 0.3 V
MRR1 R1 replica diode, sets the centre overdrive
replica diodes at an inversion level of about 2, which spreads the floors least over the corners
Cw_vg1n wire load estimate} 1160 2240 0 0 0.25 0.25 {}
T {vg2a and vg2b lines on the vcm copy} 2060 1210 0 0 0.4 0.4 {}
T {ML2A line current, falls with VCTRL
ML2AO feeds the partner offset, MO2A sinks it on RDO2A, W=9.6 as ML1NO
ML2AC[2:1] complement, holds the replica current, two units as MQUP
R2A1 to R2A4 vg2a swing
R2AX1 to R2AX3 partner offset, 0.3 V
MRR2A R2 replica diode, isolated p-well at yc
Cw_vg2a wire load estimate} 2060 2240 0 0 0.25 0.25 {}
T {MYF follower on vcm, matched to MYD
MYD diode, cancels the follower shift, so yc follows vcm
MY[2:1] vcm copy source
MYS1 sink of the diode current
MYS[6:2] sink of the replica currents, on RDY[6:2]} 3040 2240 0 0 0.25 0.25 {}
T {ML2B line current, falls with VCTRL
ML2BO[1:0] one unit feeds the partner offset, which MO2B sinks on RDO2B,
the other sets the centre offset for the narrower swing, both W=9.6 as ML1NO
ML2BC[2:1] complement, holds the replica current, two units as MQUP
R2B1, R2B2 vg2b swing
R2BX1 to R2BX3 partner offset, 0.53 V at tt, so the
4x wider partner stays off at maximum gain
MRR2B R2 replica diode, isolated p-well at yc
Cw_vg2b wire load estimate} 3560 2240 0 0 0.25 0.25 {}
N 320 0 1130 0 {}
N 320 600 1200 600 {}
N 340 80 320 80 {}
N 380 80 450 80 {}
N 380 50 380 0 {}
N 380 110 380 150 {}
N 380 150 970 150 {}
N 340 210 320 210 {}
N 380 180 380 150 {}
N 380 210 470 210 {}
N 470 210 470 150 {}
N 380 240 380 600 {}
N 630 180 630 150 {}
N 630 210 540 210 {}
N 540 210 540 150 {}
N 880 180 880 150 {}
N 880 210 970 210 {}
N 970 210 970 150 {}
N 670 210 710 210 {}
N 710 210 840 210 {}
N 630 240 630 270 {}
N 630 270 630 300 {}
N 630 270 710 270 {}
N 710 270 710 210 {}
N 650 330 670 330 {}
N 650 420 670 420 {}
N 630 360 630 390 {}
N 650 510 670 510 {}
N 630 450 630 480 {}
N 630 540 630 600 {}
N 880 420 810 420 {}
N 1130 420 1200 420 {}
N 880 240 880 360 {}
N 880 360 880 390 {}
N 880 360 960 360 {}
N 960 360 960 420 {}
N 920 420 960 420 {}
N 960 420 1090 420 {}
N 880 510 880 600 {}
N 1130 510 1130 600 {}
N 1130 210 1060 210 {}
N 1130 180 1130 0 {}
N 1130 240 1130 270 {}
N 1130 330 1130 360 {}
N 1130 360 1130 390 {}
N 1130 360 1250 360 {}
N 1250 360 1250 210 {}
N 1250 210 1170 210 {}
N 1130 300 1060 300 {}
N 1170 300 1190 300 {}
N 1430 0 3210 0 {}
N 1430 520 3210 520 {}
N 2010 80 1990 80 {}
N 2050 80 2120 80 {}
N 2050 50 2050 0 {}
N 2050 110 2050 150 {}
N 2050 150 2050 210 {}
N 1790 150 2050 150 {}
N 2050 240 2120 240 {}
N 2010 240 1990 240 {}
N 2010 420 1990 420 {}
N 2050 420 2120 420 {}
N 2050 270 2050 330 {}
N 2050 330 2050 390 {}
N 2050 510 2050 520 {}
N 1750 210 1730 210 {}
N 1790 210 1860 210 {}
N 1790 180 1790 150 {}
N 1790 420 1860 420 {}
N 1790 240 1790 360 {}
N 1790 360 1790 390 {}
N 1790 360 1710 360 {}
N 1710 360 1710 420 {}
N 1790 450 1790 520 {}
N 1530 420 1460 420 {}
N 1570 420 1710 420 {}
N 1710 420 1750 420 {}
N 1530 450 1530 520 {}
N 1530 80 1600 80 {}
N 1530 50 1530 0 {}
N 1530 110 1530 150 {}
N 1530 150 1530 390 {}
N 1530 150 1450 150 {}
N 1450 150 1450 80 {}
N 1450 80 1490 80 {}
N 1450 80 1430 80 {}
N 2630 80 2650 80 {}
N 2590 80 2520 80 {}
N 2590 50 2590 0 {}
N 2590 110 2590 150 {}
N 2590 150 2590 210 {}
N 2850 150 2590 150 {}
N 2590 240 2520 240 {}
N 2630 240 2650 240 {}
N 2630 420 2650 420 {}
N 2590 420 2520 420 {}
N 2590 270 2590 330 {}
N 2590 330 2590 390 {}
N 2590 510 2590 520 {}
N 2890 210 2910 210 {}
N 2850 210 2780 210 {}
N 2850 180 2850 150 {}
N 2850 420 2780 420 {}
N 2850 240 2850 360 {}
N 2850 360 2850 390 {}
N 2850 360 2930 360 {}
N 2930 360 2930 420 {}
N 2850 450 2850 520 {}
N 3110 420 3180 420 {}
N 3070 420 2930 420 {}
N 2930 420 2890 420 {}
N 3110 450 3110 520 {}
N 3110 80 3040 80 {}
N 3110 50 3110 0 {}
N 3110 110 3110 150 {}
N 3110 150 3110 390 {}
N 3110 150 3190 150 {}
N 3190 150 3190 80 {}
N 3190 80 3150 80 {}
N 3190 80 3210 80 {}
N 2050 330 2190 330 {}
N 2220 310 2220 280 {}
N 2250 330 2290 330 {}
N 2320 310 2320 280 {}
N 2350 330 2390 330 {}
N 2420 310 2420 280 {}
N 2450 330 2590 330 {}
N 2220 280 2320 280 {}
N 2320 280 2420 280 {}
N 2320 280 2320 250 {}
N 3470 0 4350 0 {}
N 3470 840 4350 840 {}
N 3750 80 3730 80 {}
N 3790 80 3860 80 {}
N 4010 80 3990 80 {}
N 4050 80 4120 80 {}
N 3790 50 3790 0 {}
N 3790 110 3790 150 {}
N 4050 50 4050 0 {}
N 4050 110 4050 150 {}
N 3530 150 4140 150 {}
N 3490 210 3470 210 {}
N 3530 180 3530 150 {}
N 3530 210 3620 210 {}
N 3620 210 3620 150 {}
N 3530 240 3530 840 {}
N 4050 180 4050 150 {}
N 4050 210 4140 210 {}
N 4140 210 4140 150 {}
N 4050 240 4050 270 {}
N 4050 270 4050 300 {}
N 4050 270 3970 270 {}
N 3970 270 3790 270 {}
N 3790 270 3790 570 {}
N 3970 270 3970 210 {}
N 3970 210 4010 210 {}
N 3750 600 3730 600 {}
N 3790 600 3860 600 {}
N 3790 630 3790 840 {}
N 4070 330 4090 330 {}
N 4070 420 4090 420 {}
N 4050 360 4050 390 {}
N 4050 450 4050 540 {}
N 4050 540 4050 730 {}
N 4050 540 4180 540 {}
N 4180 540 4240 540 {}
N 4180 540 4180 570 {}
N 4180 630 4180 660 {}
N 4050 760 3980 760 {}
N 4350 760 4420 760 {}
N 4090 760 4270 760 {}
N 4270 760 4310 760 {}
N 4350 690 4270 690 {}
N 4270 690 4270 760 {}
N 4050 790 4050 840 {}
N 4350 790 4350 840 {}
N 4310 80 4290 80 {}
N 4350 80 4420 80 {}
N 4350 50 4350 0 {}
N 4350 110 4350 690 {}
N 4350 690 4350 730 {}
N 380 1300 1480 1300 {}
N 380 2200 1480 2200 {}
N 660 1380 640 1380 {}
N 700 1380 770 1380 {}
N 700 1350 700 1300 {}
N 700 1410 700 1450 {}
N 440 1450 790 1450 {}
N 400 1510 380 1510 {}
N 440 1480 440 1450 {}
N 440 1510 530 1510 {}
N 530 1510 530 1450 {}
N 440 1540 440 2200 {}
N 700 1480 700 1450 {}
N 700 1510 790 1510 {}
N 790 1510 790 1450 {}
N 700 1540 700 1600 {}
N 700 1600 700 1980 {}
N 700 1600 620 1600 {}
N 620 1600 620 1510 {}
N 620 1510 660 1510 {}
N 700 1980 1220 1980 {}
N 660 2060 640 2060 {}
N 700 2060 770 2060 {}
N 700 2030 700 1980 {}
N 700 2090 700 2200 {}
N 920 2060 900 2060 {}
N 960 2060 1030 2060 {}
N 960 2030 960 1980 {}
N 960 2150 960 2200 {}
N 1180 1380 1160 1380 {}
N 1220 1380 1290 1380 {}
N 1440 1380 1420 1380 {}
N 1480 1380 1550 1380 {}
N 920 1380 900 1380 {}
N 960 1380 1030 1380 {}
N 1220 1350 1220 1300 {}
N 1480 1350 1480 1300 {}
N 960 1350 960 1300 {}
N 1220 1410 1220 1450 {}
N 1220 1450 1220 1480 {}
N 1480 1410 1480 1450 {}
N 1480 1450 1480 1480 {}
N 1220 1450 1480 1450 {}
N 1480 1450 1660 1450 {}
N 1660 1450 1740 1450 {}
N 1660 1450 1660 1480 {}
N 1660 1540 1660 1570 {}
N 1240 1510 1260 1510 {}
N 1240 1600 1260 1600 {}
N 1220 1540 1220 1570 {}
N 1240 1690 1260 1690 {}
N 1220 1630 1220 1660 {}
N 1220 1720 1220 1840 {}
N 1220 1840 1220 1870 {}
N 960 1410 960 1840 {}
N 960 1840 1140 1840 {}
N 1140 1840 1220 1840 {}
N 1220 1900 1290 1900 {}
N 1140 1840 1140 1900 {}
N 1140 1900 1180 1900 {}
N 1220 1930 1220 1980 {}
N 1500 1510 1520 1510 {}
N 1500 1600 1520 1600 {}
N 1480 1540 1480 1570 {}
N 1500 1690 1520 1690 {}
N 1480 1630 1480 1660 {}
N 1480 1720 1480 1780 {}
N 1480 1780 1480 2030 {}
N 1480 1780 1740 1780 {}
N 1440 2060 1420 2060 {}
N 1480 2060 1550 2060 {}
N 1480 2150 1480 2200 {}
N 2260 1300 4140 1300 {}
N 2260 2200 4140 2200 {}
N 3320 1380 3300 1380 {}
N 3360 1380 3430 1380 {}
N 3360 1350 3360 1300 {}
N 3360 1410 3360 1450 {}
N 3100 1450 3450 1450 {}
N 3060 1510 3040 1510 {}
N 3100 1480 3100 1450 {}
N 3100 1510 3190 1510 {}
N 3190 1510 3190 1450 {}
N 3100 1540 3100 1570 {}
N 3360 1480 3360 1450 {}
N 3360 1510 3450 1510 {}
N 3450 1510 3450 1450 {}
N 3360 1540 3360 1600 {}
N 3360 1600 3360 1980 {}
N 3360 1600 3280 1600 {}
N 3280 1600 3280 1510 {}
N 3280 1510 3320 1510 {}
N 2580 1980 3970 1980 {}
N 3320 2060 3300 2060 {}
N 3360 2060 3430 2060 {}
N 3360 2030 3360 1980 {}
N 3360 2090 3360 2200 {}
N 3060 2060 3040 2060 {}
N 3100 2060 3170 2060 {}
N 3100 2030 3100 1980 {}
N 3100 2150 3100 2200 {}
N 2540 1380 2520 1380 {}
N 2580 1380 2650 1380 {}
N 2280 1380 2260 1380 {}
N 2320 1380 2390 1380 {}
N 2800 1380 2780 1380 {}
N 2840 1380 2910 1380 {}
N 2580 1350 2580 1300 {}
N 2320 1350 2320 1300 {}
N 2840 1350 2840 1300 {}
N 2580 1410 2580 1450 {}
N 2580 1450 2580 1480 {}
N 2320 1410 2320 1450 {}
N 2320 1450 2320 1480 {}
N 2580 1450 2320 1450 {}
N 2320 1450 2140 1450 {}
N 2140 1450 2060 1450 {}
N 2140 1450 2140 1480 {}
N 2140 1540 2140 1570 {}
N 2600 1510 2620 1510 {}
N 2600 1600 2620 1600 {}
N 2580 1540 2580 1570 {}
N 2600 1690 2620 1690 {}
N 2580 1630 2580 1660 {}
N 2600 1780 2620 1780 {}
N 2580 1720 2580 1750 {}
N 2580 1810 2580 1840 {}
N 2580 1840 2580 1870 {}
N 2840 1410 2840 1840 {}
N 2840 1840 2580 1840 {}
N 2580 1840 2500 1840 {}
N 2500 1840 2500 1900 {}
N 2500 1900 2540 1900 {}
N 2580 1900 2670 1900 {}
N 2670 1900 2670 1980 {}
N 2580 1930 2580 1980 {}
N 2340 1510 2360 1510 {}
N 2340 1600 2360 1600 {}
N 2320 1540 2320 1570 {}
N 2340 1690 2360 1690 {}
N 2320 1630 2320 1660 {}
N 2320 1720 2320 1780 {}
N 2320 1780 2320 2030 {}
N 2320 1780 2060 1780 {}
N 2280 2060 2260 2060 {}
N 2320 2060 2390 2060 {}
N 2320 2150 2320 2200 {}
N 3840 1380 3820 1380 {}
N 3880 1380 3950 1380 {}
N 4100 1380 4080 1380 {}
N 4140 1380 4210 1380 {}
N 3580 1380 3560 1380 {}
N 3620 1380 3690 1380 {}
N 3880 1350 3880 1300 {}
N 4140 1350 4140 1300 {}
N 3620 1350 3620 1300 {}
N 3880 1410 3880 1450 {}
N 3880 1450 3880 1480 {}
N 4140 1410 4140 1450 {}
N 4140 1450 4140 1480 {}
N 3880 1450 4140 1450 {}
N 4140 1450 4320 1450 {}
N 4320 1450 4400 1450 {}
N 4320 1450 4320 1480 {}
N 4320 1540 4320 1570 {}
N 3900 1510 3920 1510 {}
N 3900 1600 3920 1600 {}
N 3880 1540 3880 1570 {}
N 3880 1630 3880 1840 {}
N 3880 1840 3880 1870 {}
N 3620 1410 3620 1840 {}
N 3620 1840 3800 1840 {}
N 3800 1840 3880 1840 {}
N 3800 1840 3800 1900 {}
N 3800 1900 3840 1900 {}
N 3880 1900 3970 1900 {}
N 3970 1900 3970 1980 {}
N 3880 1930 3880 1980 {}
N 4160 1510 4180 1510 {}
N 4160 1600 4180 1600 {}
N 4140 1540 4140 1570 {}
N 4160 1690 4180 1690 {}
N 4140 1630 4140 1660 {}
N 4140 1720 4140 1780 {}
N 4140 1780 4140 2030 {}
N 4140 1780 4400 1780 {}
N 4100 2060 4080 2060 {}
N 4140 2060 4210 2060 {}
N 4140 2150 4140 2200 {}
C {devices/iopin.sym} 60 100 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} 60 140 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} 60 180 0 0 {name=p5 lab=r1cm sim_pinnumber=5}
C {devices/ipin.sym} 60 220 0 0 {name=p6 lab=vcm sim_pinnumber=6}
C {devices/ipin.sym} 60 260 0 0 {name=p7 lab=vbn sim_pinnumber=7}
C {devices/ipin.sym} 60 300 0 0 {name=p8 lab=vbp sim_pinnumber=8}
C {devices/ipin.sym} 60 340 0 0 {name=p9 lab=vbpc sim_pinnumber=9}
C {devices/lab_pin.sym} 320 0 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 600 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 80 0 0 {name=MRS[4:1]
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
C {devices/lab_pin.sym} 320 80 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 450 80 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 540 150 0 0 {name=l5 sig_type=std_logic lab=ar}
C {sky130_fd_pr/pfet_01v8.sym} 360 210 0 0 {name=MRF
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
C {devices/lab_pin.sym} 320 210 0 0 {name=l6 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/pfet_01v8.sym} 650 210 0 1 {name=MRD
W=16
L=10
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
C {sky130_fd_pr/pfet_01v8.sym} 860 210 0 0 {name=MRC
W=16
L=10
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
C {devices/lab_wire.sym} 690 270 0 0 {name=l7 sig_type=std_logic lab=xr}
C {sky130_fd_pr/res_high_po.sym} 630 330 2 0 {name=RREF1
W=0.35
L=186.67
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 670 330 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 630 420 2 0 {name=RREF2
W=0.35
L=186.67
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 670 420 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 630 510 2 0 {name=RREF3
W=0.35
L=186.67
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 670 510 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 420 0 1 {name=MRN
W=5
L=20
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 810 420 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1110 420 0 0 {name=MRK[4:1]
W=5
L=20
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1200 420 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 940 360 0 0 {name=l13 sig_type=std_logic lab=vbnr}
C {sky130_fd_pr/pfet_01v8.sym} 1150 210 0 1 {name=MRP[4:1]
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 210 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1150 300 0 1 {name=MRPC[4:1]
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
C {devices/lab_pin.sym} 1060 300 0 0 {name=l138 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1190 300 0 1 {name=l139 sig_type=std_logic lab=vbpc}
C {devices/lab_wire.sym} 1210 360 0 0 {name=l15 sig_type=std_logic lab=vbpr}
C {devices/lab_pin.sym} 1430 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1430 520 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2030 80 0 0 {name=MFA[2:1]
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1990 80 0 0 {name=l18 sig_type=std_logic lab=vbpr}
C {devices/lab_pin.sym} 2120 80 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1920 150 0 0 {name=l20 sig_type=std_logic lab=da}
C {sky130_fd_pr/nfet_01v8.sym} 2030 240 0 0 {name=MA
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
C {devices/lab_pin.sym} 2120 240 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} 1990 240 0 0 {name=p3 lab=VCTRL sim_pinnumber=3}
C {sky130_fd_pr/nfet_01v8.sym} 2030 420 0 0 {name=MTA
W=5
L=20
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1990 420 0 0 {name=l22 sig_type=std_logic lab=vbnr}
C {devices/lab_pin.sym} 2120 420 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2080 330 0 0 {name=l24 sig_type=std_logic lab=sa}
C {sky130_fd_pr/pfet_01v8.sym} 1770 210 0 0 {name=MCA[2:1]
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
C {devices/lab_pin.sym} 1730 210 0 0 {name=l25 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1860 210 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1770 420 0 0 {name=MDA
W=5
L=20
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1860 420 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1750 360 0 0 {name=l28 sig_type=std_logic lab=dn}
C {sky130_fd_pr/nfet_01v8.sym} 1550 420 0 1 {name=MKDN
W=5
L=20
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 420 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1510 80 0 0 {name=MQDN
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1600 80 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1430 80 0 0 {name=l31 sig_type=std_logic lab=pdn}
C {sky130_fd_pr/pfet_01v8.sym} 2610 80 0 1 {name=MFB[2:1]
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2650 80 0 1 {name=l32 sig_type=std_logic lab=vbpr}
C {devices/lab_pin.sym} 2520 80 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 2720 150 0 0 {name=l34 sig_type=std_logic lab=db}
C {sky130_fd_pr/nfet_01v8.sym} 2610 240 0 1 {name=MB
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
C {devices/lab_pin.sym} 2520 240 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} 2650 240 0 1 {name=p4 lab=VREF sim_pinnumber=4}
C {sky130_fd_pr/nfet_01v8.sym} 2610 420 0 1 {name=MTB
W=5
L=20
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2650 420 0 1 {name=l36 sig_type=std_logic lab=vbnr}
C {devices/lab_pin.sym} 2520 420 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2560 330 0 0 {name=l38 sig_type=std_logic lab=sb}
C {sky130_fd_pr/pfet_01v8.sym} 2870 210 0 1 {name=MCB[2:1]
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
C {devices/lab_pin.sym} 2910 210 0 1 {name=l39 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 2780 210 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2870 420 0 1 {name=MDB
W=5
L=20
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2780 420 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2890 360 0 0 {name=l42 sig_type=std_logic lab=up}
C {sky130_fd_pr/nfet_01v8.sym} 3090 420 0 0 {name=MKUP
W=5
L=20
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3180 420 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3130 80 0 1 {name=MQUP[2:1]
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3040 80 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3210 80 0 1 {name=l45 sig_type=std_logic lab=pup}
C {sky130_fd_pr/res_high_po.sym} 2220 330 1 0 {name=RS1
W=0.35
L=152
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 2320 330 1 0 {name=RS2
W=0.35
L=152
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 2420 330 1 0 {name=RS3
W=0.35
L=152
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2320 250 1 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3470 0 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3470 840 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3770 80 0 0 {name=MS2R1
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
C {devices/lab_pin.sym} 3730 80 0 0 {name=l49 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3860 80 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4030 80 0 0 {name=MS2R[3:2]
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3990 80 0 0 {name=l51 sig_type=std_logic lab=vbpr}
C {devices/lab_pin.sym} 4120 80 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 3690 150 0 0 {name=l53 sig_type=std_logic lab=s2r}
C {sky130_fd_pr/pfet_01v8.sym} 3510 210 0 0 {name=MPR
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
C {devices/lab_pin.sym} 3470 210 0 0 {name=l54 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/pfet_01v8.sym} 4030 210 0 0 {name=MRR1P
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
C {devices/lab_wire.sym} 3870 270 0 0 {name=l55 sig_type=std_logic lab=r1ptop}
C {sky130_fd_pr/nfet_01v8.sym} 3770 600 0 0 {name=ML1PC
W=5
L=20
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3730 600 0 0 {name=l56 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 3860 600 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4050 330 2 0 {name=R1P1
W=0.35
L=123.68
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4090 330 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4050 420 2 0 {name=R1P2
W=0.35
L=123.68
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4090 420 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/opin.sym} 4240 540 0 0 {name=p16 lab=vg1p sim_pinnumber=16}
C {devices/capa.sym} 4180 600 0 0 {name=Cw_vg1p
m=1
value=20f}
C {devices/lab_pin.sym} 4180 660 3 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4070 760 0 1 {name=ML1P[2:1]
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
C {devices/lab_pin.sym} 3980 760 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4330 760 0 0 {name=MWD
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
C {devices/lab_pin.sym} 4420 760 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4330 80 0 0 {name=MW1P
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4290 80 0 0 {name=l63 sig_type=std_logic lab=pup}
C {devices/lab_pin.sym} 4420 80 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 4310 690 0 0 {name=l65 sig_type=std_logic lab=wup}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 2200 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 680 1380 0 0 {name=MS1A[2:1]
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
C {devices/lab_pin.sym} 640 1380 0 0 {name=l68 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 770 1380 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 600 1450 0 0 {name=l70 sig_type=std_logic lab=a1}
C {sky130_fd_pr/pfet_01v8.sym} 420 1510 0 0 {name=MS1F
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
C {devices/lab_pin.sym} 380 1510 0 0 {name=l71 sig_type=std_logic lab=r1cm}
C {sky130_fd_pr/pfet_01v8.sym} 680 1510 0 0 {name=MS1D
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
C {devices/lab_wire.sym} 820 1980 0 0 {name=l72 sig_type=std_logic lab=s1r}
C {sky130_fd_pr/nfet_01v8.sym} 680 2060 0 0 {name=MS1R1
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
C {devices/lab_pin.sym} 640 2060 0 0 {name=l73 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 770 2060 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 940 2060 0 0 {name=MS1R[3:2]
W=5
L=20
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 900 2060 0 0 {name=l75 sig_type=std_logic lab=vbnr}
C {devices/lab_pin.sym} 1030 2060 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1380 0 0 {name=ML1N[2:1]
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1160 1380 0 0 {name=l77 sig_type=std_logic lab=pup}
C {devices/lab_pin.sym} 1290 1380 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1380 0 0 {name=ML1NO
W=9.6
L=20
nf=1
mult=1
ad=2.784
pd=19.78
as=2.784
ps=19.78
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 1380 0 0 {name=l79 sig_type=std_logic lab=vbpr}
C {devices/lab_pin.sym} 1550 1380 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 940 1380 0 0 {name=ML1NC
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 900 1380 0 0 {name=l81 sig_type=std_logic lab=pdn}
C {devices/lab_pin.sym} 1030 1380 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {devices/opin.sym} 1740 1450 0 0 {name=p10 lab=vg1n sim_pinnumber=10}
C {devices/capa.sym} 1660 1510 0 0 {name=Cw_vg1n
m=1
value=20f}
C {devices/lab_pin.sym} 1660 1570 3 0 {name=l83 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1220 1510 2 0 {name=R1N1
W=0.35
L=192.23
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1260 1510 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1220 1600 2 0 {name=R1N2
W=0.35
L=192.23
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1260 1600 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1220 1690 2 0 {name=R1N3
W=0.35
L=192.23
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1260 1690 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1090 1840 0 0 {name=l87 sig_type=std_logic lab=r1top}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1900 0 0 {name=MRR1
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
C {devices/lab_pin.sym} 1290 1900 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1480 1510 2 0 {name=R1NX1
W=0.35
L=200.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1520 1510 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1480 1600 2 0 {name=R1NX2
W=0.35
L=200.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1520 1600 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1480 1690 2 0 {name=R1NX3
W=0.35
L=200.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1520 1690 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/opin.sym} 1740 1780 0 0 {name=p11 lab=vg1nx sim_pinnumber=11}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2060 0 0 {name=MO1N
W=5
L=20
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 2060 0 0 {name=l92 sig_type=std_logic lab=vbnr}
C {devices/lab_pin.sym} 1550 2060 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2260 1300 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2260 2200 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3340 1380 0 0 {name=MY[2:1]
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
C {devices/lab_pin.sym} 3300 1380 0 0 {name=l96 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3430 1380 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 3260 1450 0 0 {name=l98 sig_type=std_logic lab=ay}
C {sky130_fd_pr/pfet_01v8.sym} 3080 1510 0 0 {name=MYF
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
C {devices/lab_pin.sym} 3040 1510 0 0 {name=l99 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 3100 1570 3 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3340 1510 0 0 {name=MYD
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
C {devices/lab_wire.sym} 3480 1980 0 0 {name=l101 sig_type=std_logic lab=yc}
C {sky130_fd_pr/nfet_01v8.sym} 3340 2060 0 0 {name=MYS1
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
C {devices/lab_pin.sym} 3300 2060 0 0 {name=l102 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 3430 2060 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3080 2060 0 0 {name=MYS[6:2]
W=5
L=20
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3040 2060 0 0 {name=l104 sig_type=std_logic lab=vbnr}
C {devices/lab_pin.sym} 3170 2060 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2560 1380 0 0 {name=ML2A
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2520 1380 0 0 {name=l106 sig_type=std_logic lab=pdn}
C {devices/lab_pin.sym} 2650 1380 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1380 0 0 {name=ML2AO
W=9.6
L=20
nf=1
mult=1
ad=2.784
pd=19.78
as=2.784
ps=19.78
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2260 1380 0 0 {name=l108 sig_type=std_logic lab=vbpr}
C {devices/lab_pin.sym} 2390 1380 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2820 1380 0 0 {name=ML2AC[2:1]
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2780 1380 0 0 {name=l110 sig_type=std_logic lab=pup}
C {devices/lab_pin.sym} 2910 1380 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/opin.sym} 2060 1450 0 1 {name=p12 lab=vg2a sim_pinnumber=12}
C {devices/capa.sym} 2140 1510 0 0 {name=Cw_vg2a
m=1
value=20f}
C {devices/lab_pin.sym} 2140 1570 3 0 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2580 1510 2 0 {name=R2A1
W=0.35
L=174.66
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2620 1510 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2580 1600 2 0 {name=R2A2
W=0.35
L=174.66
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2620 1600 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2580 1690 2 0 {name=R2A3
W=0.35
L=174.66
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2620 1690 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2580 1780 2 0 {name=R2A4
W=0.35
L=174.66
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2620 1780 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2710 1840 0 0 {name=l117 sig_type=std_logic lab=r2atop}
C {sky130_fd_pr/nfet_01v8.sym} 2560 1900 0 0 {name=MRR2A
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
C {sky130_fd_pr/res_high_po.sym} 2320 1510 2 0 {name=R2AX1
W=0.35
L=200.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2360 1510 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2320 1600 2 0 {name=R2AX2
W=0.35
L=200.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2360 1600 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2320 1690 2 0 {name=R2AX3
W=0.35
L=200.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2360 1690 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {devices/opin.sym} 2060 1780 0 1 {name=p13 lab=vg2ax sim_pinnumber=13}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2060 0 0 {name=MO2A
W=5
L=20
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2260 2060 0 0 {name=l121 sig_type=std_logic lab=vbnr}
C {devices/lab_pin.sym} 2390 2060 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3860 1380 0 0 {name=ML2B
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3820 1380 0 0 {name=l123 sig_type=std_logic lab=pdn}
C {devices/lab_pin.sym} 3950 1380 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4120 1380 0 0 {name=ML2BO[1:0]
W=9.6
L=20
nf=1
mult=1
ad=2.784
pd=19.78
as=2.784
ps=19.78
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4080 1380 0 0 {name=l125 sig_type=std_logic lab=vbpr}
C {devices/lab_pin.sym} 4210 1380 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1380 0 0 {name=ML2BC[2:1]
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3560 1380 0 0 {name=l127 sig_type=std_logic lab=pup}
C {devices/lab_pin.sym} 3690 1380 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {devices/opin.sym} 4400 1450 0 0 {name=p14 lab=vg2b sim_pinnumber=14}
C {devices/capa.sym} 4320 1510 0 0 {name=Cw_vg2b
m=1
value=20f}
C {devices/lab_pin.sym} 4320 1570 3 0 {name=l129 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3880 1510 2 0 {name=R2B1
W=0.35
L=180.96
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3920 1510 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3880 1600 2 0 {name=R2B2
W=0.35
L=180.96
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3920 1600 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 3750 1840 0 0 {name=l132 sig_type=std_logic lab=r2btop}
C {sky130_fd_pr/nfet_01v8.sym} 3860 1900 0 0 {name=MRR2B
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
C {sky130_fd_pr/res_high_po.sym} 4140 1510 2 0 {name=R2BX1
W=0.35
L=426
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4180 1510 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4140 1600 2 0 {name=R2BX2
W=0.35
L=426
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4180 1600 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4140 1690 2 0 {name=R2BX3
W=0.35
L=426
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4180 1690 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {devices/opin.sym} 4400 1780 0 0 {name=p15 lab=vg2bx sim_pinnumber=15}
C {sky130_fd_pr/nfet_01v8.sym} 4120 2060 0 0 {name=MO2B
W=5
L=20
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4080 2060 0 0 {name=l136 sig_type=std_logic lab=vbnr}
C {devices/lab_pin.sym} 4210 2060 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 880 480 0 0 {name=RDN
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 860 480 0 0 {name=ld1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1130 480 0 0 {name=RDK[4:1]
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1110 480 0 0 {name=ld2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2050 480 0 0 {name=RDTA
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2030 480 0 0 {name=ld3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2590 480 0 0 {name=RDTB
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2570 480 0 0 {name=ld4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 960 2120 0 0 {name=RDS1[3:2]
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 940 2120 0 0 {name=ld5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1480 2120 0 0 {name=RDO1N
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1460 2120 0 0 {name=ld6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3100 2120 0 0 {name=RDY[6:2]
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3080 2120 0 0 {name=ld7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2320 2120 0 0 {name=RDO2A
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 2120 0 0 {name=ld8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4140 2120 0 0 {name=RDO2B
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4120 2120 0 0 {name=ld9 sig_type=std_logic lab=VSS}
