v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {frictiongain.sym} 0 0 0 0 {name=x1}
C {devices/iopin.sym} 0 -100 0 0 {name=l1 lab=vdd}
C {devices/iopin.sym} 0 100 0 0 {name=l2 lab=0}
C {devices/iopin.sym} -120 -60 0 0 {name=l3 lab=inp}
C {devices/iopin.sym} -120 -40 0 0 {name=l4 lab=inn}
C {devices/iopin.sym} 120 -20 0 1 {name=l5 lab=outp}
C {devices/iopin.sym} 120 20 0 1 {name=l6 lab=outn}
C {devices/iopin.sym} -120 0 0 0 {name=l7 lab=vctrl}
C {devices/iopin.sym} -120 20 0 0 {name=l8 lab=vref}
C {devices/iopin.sym} -120 60 0 0 {name=l9 lab=ib}
