v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname RL=@RL WP=@WP LD1=@LD1 LD2=@LD2"
template="name=x1 RL=8 WP=2 LD1=20 LD2=70"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 320 -100 320 -100 -20 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=EN dir=in}
T {EN} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=ENB dir=in}
T {ENB} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=L0 dir=in}
T {L0} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=L1 dir=in}
T {L1} -95 54 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=L2 dir=in}
T {L2} -95 74 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=L3 dir=in}
T {L3} -95 94 0 0 0.2 0.2 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=L0B dir=in}
T {L0B} -95 114 0 0 0.2 0.2 {}
L 4 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=L1B dir=in}
T {L1B} -95 134 0 0 0.2 0.2 {}
L 4 -120 160 -100 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=L2B dir=in}
T {L2B} -95 154 0 0 0.2 0.2 {}
L 4 -120 180 -100 180 {}
B 5 -122.5 177.5 -117.5 182.5 {name=L3B dir=in}
T {L3B} -95 174 0 0 0.2 0.2 {}
L 4 -120 200 -100 200 {}
B 5 -122.5 197.5 -117.5 202.5 {name=NB0 dir=out}
T {NB0} -95 194 0 0 0.2 0.2 {}
L 4 -120 220 -100 220 {}
B 5 -122.5 217.5 -117.5 222.5 {name=NB1 dir=out}
T {NB1} -95 214 0 0 0.2 0.2 {}
L 4 -120 240 -100 240 {}
B 5 -122.5 237.5 -117.5 242.5 {name=NB2 dir=out}
T {NB2} -95 234 0 0 0.2 0.2 {}
L 4 -120 260 -100 260 {}
B 5 -122.5 257.5 -117.5 262.5 {name=NB3 dir=out}
T {NB3} -95 254 0 0 0.2 0.2 {}
L 4 -120 280 -100 280 {}
B 5 -122.5 277.5 -117.5 282.5 {name=VDD dir=inout}
T {VDD} -95 274 0 0 0.2 0.2 {}
L 4 -120 300 -100 300 {}
B 5 -122.5 297.5 -117.5 302.5 {name=VSS dir=inout}
T {VSS} -95 294 0 0 0.2 0.2 {}
T {@symname} -60 325 0 0 0.3 0.3 {}
