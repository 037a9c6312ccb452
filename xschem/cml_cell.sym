v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname RL=@RL WP=@WP CW=@CW CL=@CL"
template="name=x1 RL=8 WP=2 CW=1 CL=1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 140 -100 140 -100 -20 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=INP dir=in}
T {INP} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=INN dir=in}
T {INN} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=NB dir=in}
T {NB} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=OUTP dir=out}
T {OUTP} -95 54 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=OUTN dir=out}
T {OUTN} -95 74 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=VDD dir=inout}
T {VDD} -95 94 0 0 0.2 0.2 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=VSS dir=inout}
T {VSS} -95 114 0 0 0.2 0.2 {}
T {@symname} -60 145 0 0 0.3 0.3 {}
