v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 170 {}
T {@symname} -70 -30 0 0 0.25 0.25 {}
T {@name} -70 175 0 0 0.25 0.25 {}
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
T {T0} 75 4 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=T0 dir=out}
L 4 80 30 100 30 {}
T {T1} 75 24 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=T1 dir=out}
L 4 80 50 100 50 {}
T {T2} 75 44 0 1 0.15 0.15 {}
B 5 97.5 47.5 102.5 52.5 {name=T2 dir=out}
L 4 80 70 100 70 {}
T {T3} 75 64 0 1 0.15 0.15 {}
B 5 97.5 67.5 102.5 72.5 {name=T3 dir=out}
L 4 80 90 100 90 {}
T {T4} 75 84 0 1 0.15 0.15 {}
B 5 97.5 87.5 102.5 92.5 {name=T4 dir=out}
L 4 80 110 100 110 {}
T {T5} 75 104 0 1 0.15 0.15 {}
B 5 97.5 107.5 102.5 112.5 {name=T5 dir=out}
L 4 80 130 100 130 {}
T {VDD} 75 124 0 1 0.15 0.15 {}
B 5 97.5 127.5 102.5 132.5 {name=VDD dir=inout}
L 4 80 150 100 150 {}
T {VSS} 75 144 0 1 0.15 0.15 {}
B 5 97.5 147.5 102.5 152.5 {name=VSS dir=inout}
