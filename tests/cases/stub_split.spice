* stand-in with gate lines linear in VCTRL and fixed source potentials
.param vt=0.5
.subckt frictiongain VDD VSS INP INN OUTP OUTN VCTRL VREF IBIAS
xcore VDD VSS VCTRL core
routp OUTP VSS 1meg
routn OUTN VSS 1meg
.ends
.subckt core VDD VSS VCTRL
bvg1n vg1n VSS v = 1.10 + 0.60*(v(VCTRL) - 0.9)
bvg1nx vg1nx VSS v = 0.80 + 0.60*(v(VCTRL) - 0.9)
bvg2a vg2a VSS v = 1.55 - 0.80*(v(VCTRL) - 0.9)
bvg2ax vg2ax VSS v = 1.25 - 0.80*(v(VCTRL) - 0.9)
bvg2b vg2b VSS v = 1.45 - 0.40*(v(VCTRL) - 0.9)
bvg2bx vg2bx VSS v = 1.15 - 0.40*(v(VCTRL) - 0.9)
bvg1p vg1p VSS v = 0.25 - 0.25*(v(VCTRL) - 0.9)
vr1cm r1cm VSS 0.33
vvcm vcm VSS 0.4
xcell1 cell1
xcell2 cell2
.ends
.subckt cell1
vr2m r2m 0 0.41
.ends
.subckt cell2
vr2m1 r2m[12] 0 0.39
vr1m r1m 0 1.35
.ends
