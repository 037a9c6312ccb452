v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 210 {}
T {@symname} -70 -30 0 0 0.25 0.25 {}
T {@name} -70 215 0 0 0.25 0.25 {}
L 4 -100 10 -80 10 {}
T {PG} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=PG dir=in}
L 4 -100 30 -80 30 {}
T {OFFB} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=OFFB dir=in}
L 4 -100 50 -80 50 {}
T {BB0} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=BB0 dir=in}
L 4 -100 70 -80 70 {}
T {BB1} -75 64 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=BB1 dir=in}
L 4 -100 90 -80 90 {}
T {BB2} -75 84 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=BB2 dir=in}
L 4 -100 110 -80 110 {}
T {BB3} -75 104 0 0 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=BB3 dir=in}
L 4 -100 130 -80 130 {}
T {BB4} -75 124 0 0 0.15 0.15 {}
B 5 -102.5 127.5 -97.5 132.5 {name=BB4 dir=in}
L 4 -100 150 -80 150 {}
T {BB5} -75 144 0 0 0.15 0.15 {}
B 5 -102.5 147.5 -97.5 152.5 {name=BB5 dir=in}
L 4 80 170 100 170 {}
T {OUT} 75 164 0 1 0.15 0.15 {}
B 5 97.5 167.5 102.5 172.5 {name=OUT dir=out}
L 4 80 190 100 190 {}
T {VDD} 75 184 0 1 0.15 0.15 {}
B 5 97.5 187.5 102.5 192.5 {name=VDD dir=inout}
