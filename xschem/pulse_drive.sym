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
T {TB0} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=TB0 dir=in}
L 4 -100 30 -80 30 {}
T {TB1} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=TB1 dir=in}
L 4 -100 50 -80 50 {}
T {TB2} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=TB2 dir=in}
L 4 -100 70 -80 70 {}
T {TB3} -75 64 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=TB3 dir=in}
L 4 -100 90 -80 90 {}
T {TB4} -75 84 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=TB4 dir=in}
L 4 -100 110 -80 110 {}
T {TB5} -75 104 0 0 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=TB5 dir=in}
L 4 80 10 100 10 {}
T {D1} 75 4 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=D1 dir=out}
L 4 80 30 100 30 {}
T {D2} 75 24 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=D2 dir=out}
L 4 80 50 100 50 {}
T {D3} 75 44 0 1 0.15 0.15 {}
B 5 97.5 47.5 102.5 52.5 {name=D3 dir=out}
L 4 80 70 100 70 {}
T {D4} 75 64 0 1 0.15 0.15 {}
B 5 97.5 67.5 102.5 72.5 {name=D4 dir=out}
L 4 80 90 100 90 {}
T {D5} 75 84 0 1 0.15 0.15 {}
B 5 97.5 87.5 102.5 92.5 {name=D5 dir=out}
L 4 80 110 100 110 {}
T {D6} 75 104 0 1 0.15 0.15 {}
B 5 97.5 107.5 102.5 112.5 {name=D6 dir=out}
L 4 80 130 100 130 {}
T {VDD} 75 124 0 1 0.15 0.15 {}
B 5 97.5 127.5 102.5 132.5 {name=VDD dir=inout}
L 4 80 150 100 150 {}
T {VSS} 75 144 0 1 0.15 0.15 {}
B 5 97.5 147.5 102.5 152.5 {name=VSS dir=inout}
