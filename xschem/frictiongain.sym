v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist frictiongain"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -40 {}
L 4 -100 80 100 40 {}
L 4 -100 -80 -100 80 {}
L 4 100 -40 100 40 {}
L 4 0 -100 0 -60 {}
L 4 0 100 0 60 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=INP dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=INN dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=OUTP dir=out}
B 5 117.5 17.5 122.5 22.5 {name=OUTN dir=out}
B 5 -122.5 -2.5 -117.5 2.5 {name=VCTRL dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=VREF dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=IBIAS dir=inout}
T {frictiongain} -50 -10 0 0 0.3 0.3 {}
T {@name} 20 -85 0 0 0.2 0.2 {}
T {VDD} 5 -80 0 0 0.2 0.2 {}
T {VSS} 5 64 0 0 0.2 0.2 {}
T {INP} -95 -68 0 0 0.2 0.2 {}
T {INN} -95 -48 0 0 0.2 0.2 {}
T {VCTRL} -95 -8 0 0 0.2 0.2 {}
T {VREF} -95 12 0 0 0.2 0.2 {}
T {IBIAS} -95 52 0 0 0.2 0.2 {}
T {OUTP} 95 -28 0 1 0.2 0.2 {}
T {OUTN} 95 12 0 1 0.2 0.2 {}
