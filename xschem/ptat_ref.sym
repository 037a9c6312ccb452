v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 130 {}
T {@symname} -70 -30 0 0 0.25 0.25 {}
T {@name} -70 135 0 0 0.25 0.25 {}
L 4 -100 10 -80 10 {}
T {EN} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=EN dir=in}
L 4 -100 30 -80 30 {}
T {ENB} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=ENB dir=in}
L 4 80 10 100 10 {}
T {IREF_DAC} 75 4 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=IREF_DAC dir=out}
L 4 80 30 100 30 {}
T {PGP} 75 24 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=PGP dir=out}
L 4 80 50 100 50 {}
T {NBP} 75 44 0 1 0.15 0.15 {}
B 5 97.5 47.5 102.5 52.5 {name=NBP dir=out}
L 4 80 70 100 70 {}
T {VBE} 75 64 0 1 0.15 0.15 {}
B 5 97.5 67.5 102.5 72.5 {name=VBE dir=out}
L 4 80 90 100 90 {}
T {VDD} 75 84 0 1 0.15 0.15 {}
B 5 97.5 87.5 102.5 92.5 {name=VDD dir=inout}
L 4 80 110 100 110 {}
T {VSS} 75 104 0 1 0.15 0.15 {}
B 5 97.5 107.5 102.5 112.5 {name=VSS dir=inout}
