* draw_mirror two-transistor NMOS current mirror for the drawing test
.subckt draw_mirror VSS IIN IOUT
* inputs: IIN
* outputs: IOUT
XM1 IIN IIN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 $ diode, unit N
XM2 IOUT IIN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 $ output, unit N
.ends
