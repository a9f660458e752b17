* stand-in drawing a known supply current
.param rsupply=54k
.subckt frictiongain VDD VSS INP INN OUTP OUTN VCTRL VREF IBIAS
rsupply VDD VSS {rsupply}
rbias IBIAS VSS 1meg
routp OUTP VSS 1meg
routn OUTN VSS 1meg
.ends
