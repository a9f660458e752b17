* stand-in whose two output common modes settle with known time constants
* each holds vcm + offset + step until the supply is up at 10 us, then decays to vcm + offset
.param tau1=50u tau2=20u step1=0.3 step2=0.3 offset1=0 offset2=0 ripple=0
.subckt frictiongain VDD VSS INP INN OUTP OUTN VCTRL VREF IBIAS
xcore VDD VSS OUTP OUTN VREF core
.ends
.subckt core VDD VSS OUTP OUTN VREF
evcm vcm VSS VREF VSS {1/3}
bo1p o1p VSS v = v(vcm) + offset1 + (time < 10u ? step1 : step1*exp(-(time - 10u)/tau1))
bo1n o1n VSS v = v(vcm) + offset1 + (time < 10u ? step1 : step1*exp(-(time - 10u)/tau1))
boutp OUTP VSS v = v(vcm) + offset2 + ripple*sin(2*pi*10k*time) + (time < 10u ? step2 : step2*exp(-(time - 10u)/tau2))
boutn OUTN VSS v = v(vcm) + offset2 + ripple*sin(2*pi*10k*time) + (time < 10u ? step2 : step2*exp(-(time - 10u)/tau2))
.ends
