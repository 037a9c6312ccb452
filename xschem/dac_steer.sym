v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 260 -100 260 -100 -20 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout}
T {VDD} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
T {VSS} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=EN dir=in}
T {EN} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=WIN dir=in}
T {WIN} -95 54 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=IREF_DAC dir=inout}
T {IREF_DAC} -95 74 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=D1 dir=in}
T {D1} -95 94 0 0 0.2 0.2 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=D2 dir=in}
T {D2} -95 114 0 0 0.2 0.2 {}
L 4 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=D3 dir=in}
T {D3} -95 134 0 0 0.2 0.2 {}
L 4 -120 160 -100 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=D4 dir=in}
T {D4} -95 154 0 0 0.2 0.2 {}
L 4 -120 180 -100 180 {}
B 5 -122.5 177.5 -117.5 182.5 {name=D5 dir=in}
T {D5} -95 174 0 0 0.2 0.2 {}
L 4 -120 200 -100 200 {}
B 5 -122.5 197.5 -117.5 202.5 {name=SA dir=out}
T {SA} -95 194 0 0 0.2 0.2 {}
L 4 -120 220 -100 220 {}
B 5 -122.5 217.5 -117.5 222.5 {name=SB dir=out}
T {SB} -95 214 0 0 0.2 0.2 {}
L 4 -120 240 -100 240 {}
B 5 -122.5 237.5 -117.5 242.5 {name=D6 dir=in}
T {D6} -95 234 0 0 0.2 0.2 {}
T {@symname} -90 245 0 0 0.25 0.25 {}
T {@name} -90 -40 0 0 0.25 0.25 {}
