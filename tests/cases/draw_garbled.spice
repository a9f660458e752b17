* draw_garbled a device line with a node missing
.subckt draw_garbled VSS IIN IOUT
XM1 IIN IIN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 $ diode
XM2 IOUT IIN VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 $ bulk left out
.ends
