* frictiongain top level

* Blocks with the common-mode loops brought out
* The two cm_out to cm_ctl joins are left to the caller so that a testbench can break
* either loop with a probe. Every product use goes through frictiongain below.
.subckt frictiongain_loops VDD VSS INP INN OUTP OUTN VCTRL VREF IBIAS
+ cm1_out cm1_ctl cm2_out cm2_ctl
xbias VDD VSS IBIAS VREF vbn vbnc vbp vbpc vcm bias_gen
xsplit VDD VSS VCTRL VREF r1cm vcm vbn vbp vbpc vg1n vg1nx vg2a vg2ax vg2b vg2bx vg1p
+ ctrl_split
xcell1 VDD VSS INP INN o1p o1n vg1n vg1nx vg2a vg2ax vcm vbn vbp cm1_out cm1_ctl
+ r1cm vga_cell_n
xcell2 VDD VSS o1p o1n OUTP OUTN vg1p vg2b vg2bx vcm vbp vbpc cm2_out cm2_ctl
+ vga_cell_p

* Output offset servos, one around each cell
xservo1 VDD VSS o1p o1n o1p o1n vcm vbp vbn dc_servo
xservo2 VDD VSS OUTP OUTN OUTP OUTN vcm vbp vbn dc_servo

* Estimated wire loads between blocks
* Bias and gate lines run about 150 um at 0.15 fF/um, the inter-cell pair about 50 um.
Cw_vbn vbn VSS 25f
Cw_vbnc vbnc VSS 25f
Cw_vbp vbp VSS 25f
Cw_vbpc vbpc VSS 25f
Cw_vcm vcm VSS 25f
Cw_vg1n vg1n VSS 25f
Cw_vg1nx vg1nx VSS 25f
Cw_vg2a vg2a VSS 25f
Cw_vg2ax vg2ax VSS 25f
Cw_vg2b vg2b VSS 25f
Cw_vg2bx vg2bx VSS 25f
Cw_vg1p vg1p VSS 25f
Cw_o1p o1p VSS 8f
Cw_o1n o1n VSS 8f
Cw_cm1 cm1_out VSS 5f
Cw_cm2 cm2_out VSS 5f
.ends

* Product view with both common-mode loops closed
.subckt frictiongain VDD VSS INP INN OUTP OUTN VCTRL VREF IBIAS
xcore VDD VSS INP INN OUTP OUTN VCTRL VREF IBIAS cm1 cm1 cm2 cm2 frictiongain_loops
.ends
