v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname RL=@RL WP=@WP CW=@CW CL=@CL"
template="name=x1 RL=8 WP=2 CW=1 CL=1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 240 -100 240 -100 -20 {}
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
B 5 -122.5 57.5 -117.5 62.5 {name=OFF dir=in}
T {OFF} -95 54 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=T0 dir=out}
T {T0} -95 74 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=T1 dir=out}
T {T1} -95 94 0 0 0.2 0.2 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=T2 dir=out}
T {T2} -95 114 0 0 0.2 0.2 {}
L 4 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=T3 dir=out}
T {T3} -95 134 0 0 0.2 0.2 {}
L 4 -120 160 -100 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=T4 dir=out}
T {T4} -95 154 0 0 0.2 0.2 {}
L 4 -120 180 -100 180 {}
B 5 -122.5 177.5 -117.5 182.5 {name=T5 dir=out}
T {T5} -95 174 0 0 0.2 0.2 {}
L 4 -120 200 -100 200 {}
B 5 -122.5 197.5 -117.5 202.5 {name=VDD dir=inout}
T {VDD} -95 194 0 0 0.2 0.2 {}
L 4 -120 220 -100 220 {}
B 5 -122.5 217.5 -117.5 222.5 {name=VSS dir=inout}
T {VSS} -95 214 0 0 0.2 0.2 {}
T {@symname} -60 245 0 0 0.3 0.3 {}
