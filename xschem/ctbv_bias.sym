v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 270 {}
T {@symname} -70 -30 0 0 0.25 0.25 {}
T {@name} -70 275 0 0 0.25 0.25 {}
L 4 -100 10 -80 10 {}
T {EN} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=EN dir=in}
L 4 -100 30 -80 30 {}
T {ENB} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=ENB dir=in}
L 4 -100 50 -80 50 {}
T {L0} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=L0 dir=in}
L 4 -100 70 -80 70 {}
T {L1} -75 64 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=L1 dir=in}
L 4 -100 90 -80 90 {}
T {L2} -75 84 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=L2 dir=in}
L 4 -100 110 -80 110 {}
T {L3} -75 104 0 0 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=L3 dir=in}
L 4 -100 130 -80 130 {}
T {L0B} -75 124 0 0 0.15 0.15 {}
B 5 -102.5 127.5 -97.5 132.5 {name=L0B dir=in}
L 4 -100 150 -80 150 {}
T {L1B} -75 144 0 0 0.15 0.15 {}
B 5 -102.5 147.5 -97.5 152.5 {name=L1B dir=in}
L 4 -100 170 -80 170 {}
T {L2B} -75 164 0 0 0.15 0.15 {}
B 5 -102.5 167.5 -97.5 172.5 {name=L2B dir=in}
L 4 -100 190 -80 190 {}
T {L3B} -75 184 0 0 0.15 0.15 {}
B 5 -102.5 187.5 -97.5 192.5 {name=L3B dir=in}
L 4 -100 210 -80 210 {}
T {PGP} -75 204 0 0 0.15 0.15 {}
B 5 -102.5 207.5 -97.5 212.5 {name=PGP dir=in}
L 4 -100 230 -80 230 {}
T {NBP} -75 224 0 0 0.15 0.15 {}
B 5 -102.5 227.5 -97.5 232.5 {name=NBP dir=in}
L 4 -100 250 -80 250 {}
T {VBE} -75 244 0 0 0.15 0.15 {}
B 5 -102.5 247.5 -97.5 252.5 {name=VBE dir=in}
L 4 80 10 100 10 {}
T {NB0} 75 4 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=NB0 dir=out}
L 4 80 30 100 30 {}
T {NB1} 75 24 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=NB1 dir=out}
L 4 80 50 100 50 {}
T {NB2} 75 44 0 1 0.15 0.15 {}
B 5 97.5 47.5 102.5 52.5 {name=NB2 dir=out}
L 4 80 70 100 70 {}
T {NB3} 75 64 0 1 0.15 0.15 {}
B 5 97.5 67.5 102.5 72.5 {name=NB3 dir=out}
L 4 80 90 100 90 {}
T {PB0} 75 84 0 1 0.15 0.15 {}
B 5 97.5 87.5 102.5 92.5 {name=PB0 dir=out}
L 4 80 110 100 110 {}
T {PB1} 75 104 0 1 0.15 0.15 {}
B 5 97.5 107.5 102.5 112.5 {name=PB1 dir=out}
L 4 80 130 100 130 {}
T {PB2} 75 124 0 1 0.15 0.15 {}
B 5 97.5 127.5 102.5 132.5 {name=PB2 dir=out}
L 4 80 150 100 150 {}
T {PB3} 75 144 0 1 0.15 0.15 {}
B 5 97.5 147.5 102.5 152.5 {name=PB3 dir=out}
L 4 80 170 100 170 {}
T {VDD} 75 164 0 1 0.15 0.15 {}
B 5 97.5 167.5 102.5 172.5 {name=VDD dir=inout}
L 4 80 190 100 190 {}
T {VSS} 75 184 0 1 0.15 0.15 {}
B 5 97.5 187.5 102.5 192.5 {name=VSS dir=inout}
