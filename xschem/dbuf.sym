v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 280 -100 280 -100 -20 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=DI1 dir=in}
T {DI1} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=DI2 dir=in}
T {DI2} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=DI3 dir=in}
T {DI3} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=DI4 dir=in}
T {DI4} -95 54 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=DI5 dir=in}
T {DI5} -95 74 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=DI6 dir=in}
T {DI6} -95 94 0 0 0.2 0.2 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=D1 dir=out}
T {D1} -95 114 0 0 0.2 0.2 {}
L 4 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=D2 dir=out}
T {D2} -95 134 0 0 0.2 0.2 {}
L 4 -120 160 -100 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=D3 dir=out}
T {D3} -95 154 0 0 0.2 0.2 {}
L 4 -120 180 -100 180 {}
B 5 -122.5 177.5 -117.5 182.5 {name=D4 dir=out}
T {D4} -95 174 0 0 0.2 0.2 {}
L 4 -120 200 -100 200 {}
B 5 -122.5 197.5 -117.5 202.5 {name=D5 dir=out}
T {D5} -95 194 0 0 0.2 0.2 {}
L 4 -120 220 -100 220 {}
B 5 -122.5 217.5 -117.5 222.5 {name=D6 dir=out}
T {D6} -95 214 0 0 0.2 0.2 {}
L 4 -120 240 -100 240 {}
B 5 -122.5 237.5 -117.5 242.5 {name=VDD dir=inout}
T {VDD} -95 234 0 0 0.2 0.2 {}
L 4 -120 260 -100 260 {}
B 5 -122.5 257.5 -117.5 262.5 {name=VSS dir=inout}
T {VSS} -95 254 0 0 0.2 0.2 {}
T {@symname} -60 285 0 0 0.3 0.3 {}
