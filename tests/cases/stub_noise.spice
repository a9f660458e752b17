* stand-in with a known gain and one noisy resistor after it
.param gain=10 rnoise=1e7
.subckt frictiongain VDD VSS INP INN OUTP OUTN VCTRL VREF IBIAS
eamp amp VSS INP INN {gain}
rnoise amp OUTP {rnoise}
eoutn OUTN VSS VSS VSS 0
.ends
