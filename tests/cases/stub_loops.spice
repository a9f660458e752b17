* stand-in with two common-mode loops of known two-pole gain
* loop k: load input rin to ground, -gm1 into ra||ca, gm2 into ro||co at the driver
.param gm1=1e-5 ra=1e6 ca=1p gm2=1e-5 ro=1e6 co=0.1p rin=1e9
.param gm1b=1e-5 rab=1e6 cab=1p gm2b=1e-5 rob=1e6 cob=0.1p
.subckt frictiongain_loops VDD VSS INP INN OUTP OUTN VCTRL VREF IBIAS cm1_out cm1_ctl cm2_out cm2_ctl
rin1 cm1_ctl VSS {rin}
g1 VSS a1 cm1_ctl VSS {gm1}
ra1 a1 VSS {ra}
ca1 a1 VSS {ca}
g2 cm1_out VSS a1 VSS {gm2}
ro1 cm1_out VSS {ro}
co1 cm1_out VSS {co}
rin2 cm2_ctl VSS {rin}
g3 VSS a2 cm2_ctl VSS {gm1b}
ra2 a2 VSS {rab}
ca2 a2 VSS {cab}
g4 cm2_out VSS a2 VSS {gm2b}
ro2 cm2_out VSS {rob}
co2 cm2_out VSS {cob}
routp OUTP VSS 1meg
routn OUTN VSS 1meg
.ends
