* draw_mixed drawing test with every device kind and eleven ports
.subckt draw_mixed VDD VSS INP INN OUTP OUTN vbn vbp VCM_OUT TRIM_A TRIM_B
* inputs: INP INN vbn vbp TRIM_A
* outputs: OUTP OUTN VCM_OUT
XM1 tail vbn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 $ tail, unit N
XM2 OUTN INP tail VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 $ input pair
XM3 OUTP INN tail VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1
+ ad='0.29*2' as='0.29 * 2' pd='2*(2+0.29)' ps=4.58 mult=1 $ input pair, areas written as expressions
XM4 OUTN vbp VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 mult=1 $ load, two fingers
XM5 OUTP vbp VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 mult=1 $ load, two fingers
XR1 OUTP VCM_OUT VSS sky130_fd_pr__res_high_po W=0.35 L=100 mult=1 $ vcm divider
XR2 VCM_OUT OUTN VSS sky130_fd_pr__res_high_po W=0.35 L=100 mult=1 $ vcm divider
XR3 TRIM_A TRIM_B VSS sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 $ trim link
Cw_out OUTP VSS 10f $ wire load estimate
Cw_vcm VCM_OUT VSS '2*5f' $ wire load estimate
.ends
