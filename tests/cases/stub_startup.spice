* stand-in whose two output common modes settle with known time constants
* each starts 0.3 V above vcm once the supply is up at 10 us
.param tau1=50u tau2=20u
.subckt frictiongain VDD VSS INP INN OUTP OUTN VCTRL VREF IBIAS
xcore VDD VSS OUTP OUTN VREF core
.ends
.subckt core VDD VSS OUTP OUTN VREF
evcm vcm VSS VREF VSS {1/3}
bo1p o1p VSS v = v(vcm) + (time < 10u ? 0.3 : 0.3*exp(-(time - 10u)/tau1))
bo1n o1n VSS v = v(vcm) + (time < 10u ? 0.3 : 0.3*exp(-(time - 10u)/tau1))
boutp OUTP VSS v = v(vcm) + (time < 10u ? 0.3 : 0.3*exp(-(time - 10u)/tau2))
boutn OUTN VSS v = v(vcm) + (time < 10u ? 0.3 : 0.3*exp(-(time - 10u)/tau2))
.ends
