v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 90 {}
T {@symname} -70 -30 0 0 0.25 0.25 {}
T {@name} -70 95 0 0 0.25 0.25 {}
L 4 -100 10 -80 10 {}
T {PIN} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=PIN dir=in}
L 4 80 10 100 10 {}
T {Z} 75 4 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=Z dir=out}
L 4 80 30 100 30 {}
T {ZB} 75 24 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=ZB dir=out}
L 4 80 50 100 50 {}
T {VDD} 75 44 0 1 0.15 0.15 {}
B 5 97.5 47.5 102.5 52.5 {name=VDD dir=inout}
L 4 80 70 100 70 {}
T {VSS} 75 64 0 1 0.15 0.15 {}
B 5 97.5 67.5 102.5 72.5 {name=VSS dir=inout}
