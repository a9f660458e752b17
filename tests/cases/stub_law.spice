* stand-in with a known dB-linear law, pole and cubic term
* gain in dB is gain_at_min + slope*(VCTRL - 0.9); the output carries
* cubic*u^3 on top of the linear part (cubic_low below VCTRL = 1.2 V), and one
* pole at pole_hz.
.param gain_at_min=-10 slope=80 cubic=0 cubic_low=0 square=0 pole_hz=1e9
.subckt frictiongain VDD VSS INP INN OUTP OUTN VCTRL VREF IBIAS
rload VDD VSS 1meg
bgain gain VSS v = pow(10, (gain_at_min + slope*(v(VCTRL) - 0.9))/20)
* ngspice's pow() takes the magnitude of a negative base, so the powers are products
bdiff u VSS v = v(INP) - v(INN)
bcore core VSS v = v(gain)*v(u) + (v(VCTRL) > 1.2 ? cubic : cubic_low)*v(u)*v(u)*v(u)
+ + square*v(u)*v(u)
rpole core pole 1k
cpole pole VSS {1/(2*3.14159265358979*1k*pole_hz)}
eoutp OUTP VSS vol = '0.4 + v(pole)/2'
eoutn OUTN VSS vol = '0.4 - v(pole)/2'
.ends
