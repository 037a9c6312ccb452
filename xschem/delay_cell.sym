v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 70 {}
T {@symname} -70 -30 0 0 0.25 0.25 {}
T {@name} -70 75 0 0 0.25 0.25 {}
L 4 -100 10 -80 10 {}
T {IN} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=IN dir=in}
L 4 -100 30 -80 30 {}
T {NB} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=NB dir=in}
L 4 -100 50 -80 50 {}
T {PB} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=PB dir=in}
L 4 80 10 100 10 {}
T {OUT} 75 4 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=OUT dir=out}
L 4 80 30 100 30 {}
T {VDD} 75 24 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=VDD dir=inout}
L 4 80 50 100 50 {}
T {VSS} 75 44 0 1 0.15 0.15 {}
B 5 97.5 47.5 102.5 52.5 {name=VSS dir=inout}
