v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {folding sources, five series pairs of 8/20 a side at 0.54 uA each
40 um of length halves their mismatch, the largest offset term
W = 8 keeps the overdrive inside 1.62 V at ss and -40 C} -1020 -1110 0 0 0.25 0.25 {}
T {input pair, two 64/4 a side for a common-centroid quad
weak inversion at about 1.1 uA each, gm near 52 uS a side at tt,
which keeps R1 at maximum gain near 5/gm} -1720 -700 0 0 0.25 0.25 {}
T {tails, four series pairs of 8/16 a side at 0.54 uA each
only about 0.28 V is left below the pair sources at ss and -40 C,
so area (256 um2 a unit), not overdrive, holds their mismatch and flicker noise} -1040 940 0 0 0.25 0.25 {}
T {cascodes 4/1 at vbpc1} -610 -800 0 0 0.25 0.25 {}
T {fold bias, MBF[3:0] (four tail units) into MBD[3:0] (four folding-source units),
so that the fold current tracks the tails over corners
and each output branch keeps one unit, about 0.54 uA
four in parallel, not one: with one pair and a loop of about 1 uS, 1 mV of error
in it moved the output common mode, and R2's overdrive with it, by about 23 mV,
and gave 1.2 dB of the cell's 1.4 dB maximum-gain sigma} -2280 -540 0 0 0.25 0.25 {}
T {cascode bias, MBG 2/8 from vbn
into the 1/20 diode MBE} -1960 -660 0 0 0.25 0.25 {}
T {fixed sinks MK, 5/16 pair from vbn
about 0.34 uA, five eighths of a unit
controlled sinks MS, 1.5/8 pair from cm_ctl, about 0.2 uA
the loop returns about I(MS)/(n UT): with a quarter of a unit in MS it gave 1 uS,
and the fold bias error moved the output common mode by up to 34 mV over the corners;
three eighths give 1.5 times that and keep the loop's phase margin near 60 deg
(three quarters gave 30 deg, MS's gates slowing cm_out)
the offset servo takes up MS's own mismatch} -1130 350 0 0 0.25 0.25 {}
T {R1 halves 1/10 from sa to r1cm to sb on vg1n, partners on vg1nx
R1 sits near 5/gm at maximum gain} -1100 620 0 0 0.25 0.25 {}
T {R2, one symmetric element from OUTN to OUTP on vg2a, four 0.84/3 a half
partners the same on vg2ax, midpoints r2m and r2mx
body at vcm, an isolated p-well in layout
short devices in series: at ss_hot THD at maximum gain fell
from 0.89% to 0.69% against one 0.84/12 a half} -200 -820 0 0 0.25 0.25 {}
T {common-mode loop, tails 4/8 from vbp
sense pairs 8/1 with bodies at their tails compare each output with vcm
two 1/8 diodes each on cm_out and cmx} 80 260 0 0 0.25 0.25 {}
T {first gain cell, NMOS input} -2600 -1300 0 0 0.6 0.6 {}
N -1160 -1140 -1160 -1090 {}
N -1160 -1030 -1160 -970 {bus=true}
N -1220 -1060 -1200 -1060 {}
N -1220 -940 -1200 -940 {}
N -1160 -1060 -1090 -1060 {}
N -1160 -940 -1090 -940 {}
N -1160 -910 -1160 -770 {}
N -1160 -840 -740 -840 {}
N -1280 -740 -1200 -740 {}
N -1160 -740 -1060 -740 {}
N -740 -840 -740 -790 {}
N -800 -760 -780 -760 {}
N -740 -760 -670 -760 {}
N -740 -730 -740 -10 {}
N -820 -690 -740 -690 {}
N -340 -270 -340 -240 {}
N -400 -210 -380 -210 {}
N -340 -210 -270 -210 {}
N -340 -180 -340 -140 {}
N -480 -140 -200 -140 {}
N -480 -140 -480 -100 {}
N -200 -140 -200 -100 {}
N -480 -70 -340 -70 {}
N -340 -70 -200 -70 {}
N -340 -140 -340 -70 {}
N -740 -70 -520 -70 {}
N -160 -70 -140 -70 {}
N -200 -40 -200 0 {}
N -200 0 0 0 {}
N -480 -40 -480 220 {}
N -480 220 0 220 {}
N -740 -10 -740 70 {}
N -740 130 -740 190 {}
N -740 250 -740 270 {}
N -800 100 -780 100 {}
N -800 220 -780 220 {}
N -740 100 -670 100 {}
N -740 220 -670 220 {}
N -980 -10 -740 -10 {}
N -980 -10 -980 40 {}
N -980 100 -980 160 {}
N -980 220 -980 240 {}
N -1040 70 -1020 70 {}
N -1040 190 -1020 190 {}
N -980 70 -910 70 {}
N -980 190 -910 190 {}
N -1160 -710 -1160 930 {}
N -1160 540 -280 540 {}
N -220 540 0 540 {}
N -250 580 -250 615 {}
N -250 440 -250 540 {}
N -1160 760 -280 760 {}
N -220 760 0 760 {}
N -250 685 -250 720 {}
N -250 760 -250 860 {}
N -1160 990 -1160 1050 {bus=true}
N -1160 1110 -1160 1130 {}
N -1220 960 -1200 960 {}
N -1160 960 -1090 960 {}
N -1220 1080 -1200 1080 {}
N -1160 1080 -1090 1080 {}
N 1160 -1140 1160 -1090 {}
N 1160 -1030 1160 -970 {bus=true}
N 1200 -1060 1220 -1060 {}
N 1200 -940 1220 -940 {}
N 1090 -1060 1160 -1060 {}
N 1090 -940 1160 -940 {}
N 1160 -910 1160 -770 {}
N 740 -840 1160 -840 {}
N 1200 -740 1280 -740 {}
N 1060 -740 1160 -740 {}
N 740 -840 740 -790 {}
N 780 -760 800 -760 {}
N 670 -760 740 -760 {}
N 740 -730 740 -10 {}
N 740 -690 820 -690 {}
N 340 -270 340 -240 {}
N 380 -210 400 -210 {}
N 270 -210 340 -210 {}
N 340 -180 340 -140 {}
N 200 -140 480 -140 {}
N 480 -140 480 -100 {}
N 200 -140 200 -100 {}
N 340 -70 480 -70 {}
N 200 -70 340 -70 {}
N 340 -140 340 -70 {}
N 520 -70 740 -70 {}
N 140 -70 160 -70 {}
N 200 -40 200 0 {}
N 0 0 200 0 {}
N 480 -40 480 220 {}
N 0 220 480 220 {}
N 740 -10 740 70 {}
N 740 130 740 190 {}
N 740 250 740 270 {}
N 780 100 800 100 {}
N 780 220 800 220 {}
N 670 100 740 100 {}
N 670 220 740 220 {}
N 740 -10 980 -10 {}
N 980 -10 980 40 {}
N 980 100 980 160 {}
N 980 220 980 240 {}
N 1020 70 1040 70 {}
N 1020 190 1040 190 {}
N 910 70 980 70 {}
N 910 190 980 190 {}
N 1160 -710 1160 930 {}
N 280 540 1160 540 {}
N 0 540 220 540 {}
N 250 580 250 615 {}
N 250 440 250 540 {}
N 280 760 1160 760 {}
N 0 760 220 760 {}
N 250 685 250 720 {}
N 250 760 250 860 {}
N 1160 990 1160 1050 {bus=true}
N 1160 1110 1160 1130 {}
N 1200 960 1220 960 {}
N 1090 960 1160 960 {}
N 1200 1080 1220 1080 {}
N 1090 1080 1160 1080 {}
N 0 0 0 60 {}
N 40 40 40 90 {}
N 0 40 40 40 {}
N 0 120 0 140 {}
N -70 90 0 90 {}
N 0 220 0 270 {}
N 40 250 40 300 {}
N 0 250 40 250 {}
N 0 330 0 350 {}
N -70 300 0 300 {}
N 0 -50 0 0 {}
N 0 540 0 760 {}
N 0 760 0 820 {}
N -1160 -1140 1160 -1140 {}
N -2120 -1140 -2120 -1090 {}
N -2120 -1030 -2120 -970 {bus=true}
N -2120 -910 -2120 -790 {}
N -2120 -730 -2120 -670 {bus=true}
N -2120 -610 -2120 -590 {}
N -2180 -1060 -2160 -1060 {}
N -2180 -1060 -2180 -940 {}
N -2180 -940 -2160 -940 {}
N -2180 -940 -2180 -860 {}
N -2180 -860 -2120 -860 {}
N -2120 -1060 -2050 -1060 {}
N -2120 -940 -2050 -940 {}
N -2180 -760 -2160 -760 {}
N -2120 -760 -2050 -760 {}
N -2180 -640 -2160 -640 {}
N -2120 -640 -2050 -640 {}
N -1860 -1140 -1860 -1090 {}
N -1860 -1030 -1860 -790 {}
N -1920 -1060 -1900 -1060 {}
N -1920 -1060 -1920 -960 {}
N -1920 -960 -1860 -960 {}
N -1860 -1060 -1790 -1060 {}
N -1920 -760 -1900 -760 {}
N -1860 -760 -1790 -760 {}
N -1860 -730 -1860 -710 {}
N -2120 -1140 -1860 -1140 {}
C {sky130_fd_pr/pfet_01v8.sym} -1180 -1060 0 0 {name=MFAa[4:0]
W=8
L=20
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -1180 -940 0 0 {name=MFAb[4:0]
W=8
L=20
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_wire.sym} -1160 -990 0 0 {name=l1 sig_type=std_logic lab=fA[4:0]}
C {devices/lab_pin.sym} -1220 -1060 0 0 {name=l2 sig_type=std_logic lab=vbpf}
C {devices/lab_pin.sym} -1220 -940 0 0 {name=l3 sig_type=std_logic lab=vbpf}
C {devices/lab_pin.sym} -1090 -1060 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1090 -940 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1180 -740 0 0 {name=M1A[1:0]
W=64
L=4
nf=1
mult=1
ad=18.56
pd=128.6
as=18.56
ps=128.6
nrd=0.004531 nrs=0.004531
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_wire.sym} -840 -840 0 0 {name=l6 sig_type=std_logic lab=fa}
C {devices/ipin.sym} -1280 -740 0 0 {name=p3 lab=INP sim_pinnumber=3}
C {devices/lab_pin.sym} -1060 -740 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -760 -760 0 0 {name=MCA
W=4
L=1
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -800 -760 0 0 {name=l8 sig_type=std_logic lab=vbpc1}
C {devices/lab_pin.sym} -670 -760 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/opin.sym} -820 -690 0 1 {name=p6 lab=OUTN sim_pinnumber=6}
C {devices/lab_pin.sym} -250 -555 0 0 {name=l10 sig_type=std_logic lab=vg2a}
C {devices/lab_pin.sym} -250 -730 0 0 {name=l11 sig_type=std_logic lab=vcm}
C {devices/lab_wire.sym} -40 -630 0 0 {name=l12 sig_type=std_logic lab=r2m}
C {devices/lab_pin.sym} -250 -485 0 0 {name=l13 sig_type=std_logic lab=vg2ax}
C {devices/lab_pin.sym} -250 -310 0 0 {name=l14 sig_type=std_logic lab=vcm}
C {devices/lab_wire.sym} -40 -410 0 0 {name=l15 sig_type=std_logic lab=r2mx}
C {sky130_fd_pr/pfet_01v8.sym} -360 -210 0 0 {name=MCTB
W=4
L=8
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -340 -270 1 0 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -400 -210 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -270 -210 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -500 -70 0 0 {name=MCB1
W=8
L=1
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -180 -70 0 1 {name=MCB2
W=8
L=1
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_wire.sym} -420 -140 0 0 {name=l19 sig_type=std_logic lab=ctb}
C {devices/lab_pin.sym} -140 -70 0 1 {name=l20 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/nfet_01v8.sym} -760 100 0 0 {name=MKNb
W=5
L=16
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd=0.058 nrs=0.058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -760 220 0 0 {name=MKNa
W=5
L=16
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd=0.058 nrs=0.058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_wire.sym} -740 170 0 0 {name=l21 sig_type=std_logic lab=kN}
C {devices/lab_pin.sym} -740 270 3 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -800 100 0 0 {name=l23 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -800 220 0 0 {name=l24 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -670 100 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -670 220 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1000 70 0 0 {name=MSNb
W=1.5
L=8
nf=1
mult=1
ad=0.435
pd=3.58
as=0.435
ps=3.58
nrd=0.19333 nrs=0.19333
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -1000 190 0 0 {name=MSNa
W=1.5
L=8
nf=1
mult=1
ad=0.435
pd=3.58
as=0.435
ps=3.58
nrd=0.19333 nrs=0.19333
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_wire.sym} -980 140 0 0 {name=l27 sig_type=std_logic lab=sN}
C {devices/lab_pin.sym} -980 240 3 0 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1040 70 0 0 {name=l29 sig_type=std_logic lab=cm_ctl}
C {devices/lab_pin.sym} -1040 190 0 0 {name=l30 sig_type=std_logic lab=cm_ctl}
C {devices/lab_pin.sym} -910 70 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -910 190 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -250 560 3 0 {name=MR1A
W=1
L=10
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -250 615 0 0 {name=l33 sig_type=std_logic lab=vg1n}
C {devices/lab_pin.sym} -250 440 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -250 740 3 1 {name=MR1XA
W=1
L=10
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -250 685 0 0 {name=l35 sig_type=std_logic lab=vg1nx}
C {devices/lab_pin.sym} -250 860 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -1100 540 0 0 {name=l37 sig_type=std_logic lab=sa}
C {sky130_fd_pr/nfet_01v8.sym} -1180 960 0 0 {name=MTAb[3:0]
W=8
L=16
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -1180 1080 0 0 {name=MTAa[3:0]
W=8
L=16
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_wire.sym} -1160 1030 0 0 {name=l38 sig_type=std_logic lab=tA[3:0]}
C {devices/lab_pin.sym} -1160 1130 3 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1220 960 0 0 {name=l40 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -1090 960 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1220 1080 0 0 {name=l42 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -1090 1080 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -1060 0 1 {name=MFBa[4:0]
W=8
L=20
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -940 0 1 {name=MFBb[4:0]
W=8
L=20
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_wire.sym} 1160 -990 0 1 {name=l44 sig_type=std_logic lab=fB[4:0]}
C {devices/lab_pin.sym} 1220 -1060 0 1 {name=l45 sig_type=std_logic lab=vbpf}
C {devices/lab_pin.sym} 1220 -940 0 1 {name=l46 sig_type=std_logic lab=vbpf}
C {devices/lab_pin.sym} 1090 -1060 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1090 -940 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -740 0 1 {name=M1B[1:0]
W=64
L=4
nf=1
mult=1
ad=18.56
pd=128.6
as=18.56
ps=128.6
nrd=0.004531 nrs=0.004531
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_wire.sym} 840 -840 0 1 {name=l49 sig_type=std_logic lab=fb}
C {devices/ipin.sym} 1280 -740 0 1 {name=p4 lab=INN sim_pinnumber=4}
C {devices/lab_pin.sym} 1060 -740 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 760 -760 0 1 {name=MCB
W=4
L=1
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -760 0 1 {name=l51 sig_type=std_logic lab=vbpc1}
C {devices/lab_pin.sym} 670 -760 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {devices/opin.sym} 820 -690 0 0 {name=p5 lab=OUTP sim_pinnumber=5}
C {devices/lab_pin.sym} 250 -555 0 1 {name=l53 sig_type=std_logic lab=vg2a}
C {devices/lab_pin.sym} 250 -730 0 1 {name=l54 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 250 -485 0 1 {name=l55 sig_type=std_logic lab=vg2ax}
C {devices/lab_pin.sym} 250 -310 0 1 {name=l56 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/pfet_01v8.sym} 360 -210 0 1 {name=MCTA
W=4
L=8
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -270 1 0 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 -210 0 1 {name=l58 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 270 -210 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -70 0 1 {name=MCA1
W=8
L=1
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 180 -70 0 0 {name=MCA2
W=8
L=1
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_wire.sym} 340 -140 0 0 {name=l60 sig_type=std_logic lab=cta}
C {devices/lab_pin.sym} 140 -70 0 0 {name=l61 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/nfet_01v8.sym} 760 100 0 1 {name=MKPb
W=5
L=16
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd=0.058 nrs=0.058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 760 220 0 1 {name=MKPa
W=5
L=16
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd=0.058 nrs=0.058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_wire.sym} 740 170 0 1 {name=l62 sig_type=std_logic lab=kP}
C {devices/lab_pin.sym} 740 270 3 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 100 0 1 {name=l64 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 800 220 0 1 {name=l65 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 670 100 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 670 220 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 70 0 1 {name=MSPb
W=1.5
L=8
nf=1
mult=1
ad=0.435
pd=3.58
as=0.435
ps=3.58
nrd=0.19333 nrs=0.19333
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1000 190 0 1 {name=MSPa
W=1.5
L=8
nf=1
mult=1
ad=0.435
pd=3.58
as=0.435
ps=3.58
nrd=0.19333 nrs=0.19333
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_wire.sym} 980 140 0 1 {name=l68 sig_type=std_logic lab=sP}
C {devices/lab_pin.sym} 980 240 3 0 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1040 70 0 1 {name=l70 sig_type=std_logic lab=cm_ctl}
C {devices/lab_pin.sym} 1040 190 0 1 {name=l71 sig_type=std_logic lab=cm_ctl}
C {devices/lab_pin.sym} 910 70 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 910 190 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 560 1 1 {name=MR1B
W=1
L=10
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 250 615 0 1 {name=l74 sig_type=std_logic lab=vg1n}
C {devices/lab_pin.sym} 250 440 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 740 1 0 {name=MR1XB
W=1
L=10
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 250 685 0 1 {name=l76 sig_type=std_logic lab=vg1nx}
C {devices/lab_pin.sym} 250 860 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1160 540 0 0 {name=l78 sig_type=std_logic lab=sb}
C {sky130_fd_pr/nfet_01v8.sym} 1180 960 0 1 {name=MTBb[3:0]
W=8
L=16
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1080 0 1 {name=MTBa[3:0]
W=8
L=16
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_wire.sym} 1160 1030 0 1 {name=l79 sig_type=std_logic lab=tB[3:0]}
C {devices/lab_pin.sym} 1160 1130 3 0 {name=l80 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 960 0 1 {name=l81 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1090 960 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1080 0 1 {name=l83 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1090 1080 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 20 90 0 1 {name=MCD[1:0]
W=1
L=8
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 0 140 3 0 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -70 90 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 20 300 0 1 {name=MCX[1:0]
W=1
L=8
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 0 350 3 0 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -70 300 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {devices/opin.sym} 0 -50 3 0 {name=p14 lab=cm_out sim_pinnumber=14}
C {devices/lab_wire.sym} 160 220 0 0 {name=l89 sig_type=std_logic lab=cmx}
C {devices/opin.sym} 0 820 1 0 {name=p16 lab=r1cm sim_pinnumber=16}
C {devices/lab_wire.sym} -40 540 0 0 {name=l90 sig_type=std_logic lab=r1cm}
C {devices/lab_pin.sym} -1160 -1140 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -2140 -1060 0 0 {name=MBDa[3:0]
W=8
L=20
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -2140 -940 0 0 {name=MBDb[3:0]
W=8
L=20
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -2140 -760 0 0 {name=MBFb[3:0]
W=8
L=16
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -2140 -640 0 0 {name=MBFa[3:0]
W=8
L=16
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_wire.sym} -2120 -990 0 0 {name=l92 sig_type=std_logic lab=bd[3:0]}
C {devices/lab_wire.sym} -2120 -690 0 0 {name=l93 sig_type=std_logic lab=bf[3:0]}
C {devices/lab_pin.sym} -2120 -590 3 0 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -2120 -830 0 0 {name=l95 sig_type=std_logic lab=vbpf}
C {devices/lab_pin.sym} -2050 -1060 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -2050 -940 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -2180 -760 0 0 {name=l98 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -2050 -760 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -2180 -640 0 0 {name=l100 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -2050 -640 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1880 -1060 0 0 {name=MBE
W=1
L=20
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -1880 -760 0 0 {name=MBG
W=2
L=8
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_wire.sym} -1860 -930 0 0 {name=l102 sig_type=std_logic lab=vbpc1}
C {devices/lab_pin.sym} -1790 -1060 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1920 -760 0 0 {name=l104 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -1790 -760 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1860 -710 3 0 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -2120 -1140 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} -2500 -1100 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -2500 -1060 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} -2500 -1020 0 0 {name=p7 lab=vg1n sim_pinnumber=7}
C {devices/ipin.sym} -2500 -980 0 0 {name=p8 lab=vg1nx sim_pinnumber=8}
C {devices/ipin.sym} -2500 -940 0 0 {name=p9 lab=vg2a sim_pinnumber=9}
C {devices/ipin.sym} -2500 -900 0 0 {name=p10 lab=vg2ax sim_pinnumber=10}
C {devices/ipin.sym} -2500 -860 0 0 {name=p11 lab=vcm sim_pinnumber=11}
C {devices/ipin.sym} -2500 -820 0 0 {name=p12 lab=vbn sim_pinnumber=12}
C {devices/ipin.sym} -2500 -780 0 0 {name=p13 lab=vbp sim_pinnumber=13}
C {devices/ipin.sym} -2500 -740 0 0 {name=p15 lab=cm_ctl sim_pinnumber=15}
C {sky130_fd_pr/nfet_01v8.sym} -490 -610 3 0 {name=MR2B0
W=0.84
L=3
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -490 -430 3 1 {name=MR2BX0
W=0.84
L=3
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -490 -590 -490 -555 {}
N -490 -680 -490 -630 {}
N -490 -485 -490 -450 {}
N -490 -410 -490 -360 {}
C {sky130_fd_pr/nfet_01v8.sym} -370 -610 3 0 {name=MR2B1
W=0.84
L=3
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -370 -430 3 1 {name=MR2BX1
W=0.84
L=3
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -370 -590 -370 -555 {}
N -370 -680 -370 -630 {}
N -370 -485 -370 -450 {}
N -370 -410 -370 -360 {}
C {sky130_fd_pr/nfet_01v8.sym} -250 -610 3 0 {name=MR2B2
W=0.84
L=3
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -250 -430 3 1 {name=MR2BX2
W=0.84
L=3
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -250 -590 -250 -555 {}
N -250 -680 -250 -630 {}
N -250 -485 -250 -450 {}
N -250 -410 -250 -360 {}
C {sky130_fd_pr/nfet_01v8.sym} -130 -610 3 0 {name=MR2B3
W=0.84
L=3
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -130 -430 3 1 {name=MR2BX3
W=0.84
L=3
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -130 -590 -130 -555 {}
N -130 -680 -130 -630 {}
N -130 -485 -130 -450 {}
N -130 -410 -130 -360 {}
N -740 -630 -520 -630 {}
N -460 -630 -400 -630 {}
N -340 -630 -280 -630 {}
N -220 -630 -160 -630 {}
N -100 -630 0 -630 {}
N -740 -410 -520 -410 {}
N -460 -410 -400 -410 {}
N -340 -410 -280 -410 {}
N -220 -410 -160 -410 {}
N -100 -410 0 -410 {}
N -490 -555 -130 -555 {}
N -490 -680 -130 -680 {}
N -490 -485 -130 -485 {}
N -490 -360 -130 -360 {}
N -250 -730 -250 -680 {}
N -250 -360 -250 -310 {}
C {sky130_fd_pr/nfet_01v8.sym} 490 -610 1 1 {name=MR2A0
W=0.84
L=3
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 490 -430 1 0 {name=MR2AX0
W=0.84
L=3
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 490 -590 490 -555 {}
N 490 -680 490 -630 {}
N 490 -485 490 -450 {}
N 490 -410 490 -360 {}
C {sky130_fd_pr/nfet_01v8.sym} 370 -610 1 1 {name=MR2A1
W=0.84
L=3
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 370 -430 1 0 {name=MR2AX1
W=0.84
L=3
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 370 -590 370 -555 {}
N 370 -680 370 -630 {}
N 370 -485 370 -450 {}
N 370 -410 370 -360 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -610 1 1 {name=MR2A2
W=0.84
L=3
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 250 -430 1 0 {name=MR2AX2
W=0.84
L=3
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 250 -590 250 -555 {}
N 250 -680 250 -630 {}
N 250 -485 250 -450 {}
N 250 -410 250 -360 {}
C {sky130_fd_pr/nfet_01v8.sym} 130 -610 1 1 {name=MR2A3
W=0.84
L=3
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 130 -430 1 0 {name=MR2AX3
W=0.84
L=3
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 130 -590 130 -555 {}
N 130 -680 130 -630 {}
N 130 -485 130 -450 {}
N 130 -410 130 -360 {}
N 520 -630 740 -630 {}
N 400 -630 460 -630 {}
N 280 -630 340 -630 {}
N 160 -630 220 -630 {}
N 0 -630 100 -630 {}
N 520 -410 740 -410 {}
N 400 -410 460 -410 {}
N 280 -410 340 -410 {}
N 160 -410 220 -410 {}
N 0 -410 100 -410 {}
N 130 -555 490 -555 {}
N 130 -680 490 -680 {}
N 130 -485 490 -485 {}
N 130 -360 490 -360 {}
N 250 -730 250 -680 {}
N 250 -360 250 -310 {}
