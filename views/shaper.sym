v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 200 -100 200 -100 -20 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout}
T {VDD} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
T {VSS} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=TRIG dir=in}
T {TRIG} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=SEL0 dir=in}
T {SEL0} -95 54 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=SEL1 dir=in}
T {SEL1} -95 74 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=EN dir=in}
T {EN} -95 94 0 0 0.2 0.2 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=LOP dir=in}
T {LOP} -95 114 0 0 0.2 0.2 {}
L 4 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=LON dir=in}
T {LON} -95 134 0 0 0.2 0.2 {}
L 4 -120 160 -100 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=OUTP dir=out}
T {OUTP} -95 154 0 0 0.2 0.2 {}
L 4 -120 180 -100 180 {}
B 5 -122.5 177.5 -117.5 182.5 {name=OUTN dir=out}
T {OUTN} -95 174 0 0 0.2 0.2 {}
T {@symname} -60 205 0 0 0.3 0.3 {}
