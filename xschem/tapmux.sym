v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 590 {}
T {@symname} -70 -30 0 0 0.25 0.25 {}
T {@name} -70 595 0 0 0.25 0.25 {}
L 4 -100 10 -80 10 {}
T {TRIG} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=TRIG dir=in}
L 4 -100 30 -80 30 {}
T {L0} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=L0 dir=in}
L 4 -100 50 -80 50 {}
T {L1} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=L1 dir=in}
L 4 -100 70 -80 70 {}
T {L2} -75 64 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=L2 dir=in}
L 4 -100 90 -80 90 {}
T {L3} -75 84 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=L3 dir=in}
L 4 -100 110 -80 110 {}
T {T0_0} -75 104 0 0 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=T0_0 dir=in}
L 4 -100 130 -80 130 {}
T {T0_1} -75 124 0 0 0.15 0.15 {}
B 5 -102.5 127.5 -97.5 132.5 {name=T0_1 dir=in}
L 4 -100 150 -80 150 {}
T {T0_2} -75 144 0 0 0.15 0.15 {}
B 5 -102.5 147.5 -97.5 152.5 {name=T0_2 dir=in}
L 4 -100 170 -80 170 {}
T {T0_3} -75 164 0 0 0.15 0.15 {}
B 5 -102.5 167.5 -97.5 172.5 {name=T0_3 dir=in}
L 4 -100 190 -80 190 {}
T {T0_4} -75 184 0 0 0.15 0.15 {}
B 5 -102.5 187.5 -97.5 192.5 {name=T0_4 dir=in}
L 4 -100 210 -80 210 {}
T {T0_5} -75 204 0 0 0.15 0.15 {}
B 5 -102.5 207.5 -97.5 212.5 {name=T0_5 dir=in}
L 4 -100 230 -80 230 {}
T {T1_0} -75 224 0 0 0.15 0.15 {}
B 5 -102.5 227.5 -97.5 232.5 {name=T1_0 dir=in}
L 4 -100 250 -80 250 {}
T {T1_1} -75 244 0 0 0.15 0.15 {}
B 5 -102.5 247.5 -97.5 252.5 {name=T1_1 dir=in}
L 4 -100 270 -80 270 {}
T {T1_2} -75 264 0 0 0.15 0.15 {}
B 5 -102.5 267.5 -97.5 272.5 {name=T1_2 dir=in}
L 4 -100 290 -80 290 {}
T {T1_3} -75 284 0 0 0.15 0.15 {}
B 5 -102.5 287.5 -97.5 292.5 {name=T1_3 dir=in}
L 4 -100 310 -80 310 {}
T {T1_4} -75 304 0 0 0.15 0.15 {}
B 5 -102.5 307.5 -97.5 312.5 {name=T1_4 dir=in}
L 4 -100 330 -80 330 {}
T {T1_5} -75 324 0 0 0.15 0.15 {}
B 5 -102.5 327.5 -97.5 332.5 {name=T1_5 dir=in}
L 4 -100 350 -80 350 {}
T {T2_0} -75 344 0 0 0.15 0.15 {}
B 5 -102.5 347.5 -97.5 352.5 {name=T2_0 dir=in}
L 4 -100 370 -80 370 {}
T {T2_1} -75 364 0 0 0.15 0.15 {}
B 5 -102.5 367.5 -97.5 372.5 {name=T2_1 dir=in}
L 4 -100 390 -80 390 {}
T {T2_2} -75 384 0 0 0.15 0.15 {}
B 5 -102.5 387.5 -97.5 392.5 {name=T2_2 dir=in}
L 4 -100 410 -80 410 {}
T {T2_3} -75 404 0 0 0.15 0.15 {}
B 5 -102.5 407.5 -97.5 412.5 {name=T2_3 dir=in}
L 4 -100 430 -80 430 {}
T {T2_4} -75 424 0 0 0.15 0.15 {}
B 5 -102.5 427.5 -97.5 432.5 {name=T2_4 dir=in}
L 4 -100 450 -80 450 {}
T {T2_5} -75 444 0 0 0.15 0.15 {}
B 5 -102.5 447.5 -97.5 452.5 {name=T2_5 dir=in}
L 4 -100 470 -80 470 {}
T {T3_0} -75 464 0 0 0.15 0.15 {}
B 5 -102.5 467.5 -97.5 472.5 {name=T3_0 dir=in}
L 4 -100 490 -80 490 {}
T {T3_1} -75 484 0 0 0.15 0.15 {}
B 5 -102.5 487.5 -97.5 492.5 {name=T3_1 dir=in}
L 4 -100 510 -80 510 {}
T {T3_2} -75 504 0 0 0.15 0.15 {}
B 5 -102.5 507.5 -97.5 512.5 {name=T3_2 dir=in}
L 4 -100 530 -80 530 {}
T {T3_3} -75 524 0 0 0.15 0.15 {}
B 5 -102.5 527.5 -97.5 532.5 {name=T3_3 dir=in}
L 4 -100 550 -80 550 {}
T {T3_4} -75 544 0 0 0.15 0.15 {}
B 5 -102.5 547.5 -97.5 552.5 {name=T3_4 dir=in}
L 4 -100 570 -80 570 {}
T {T3_5} -75 564 0 0 0.15 0.15 {}
B 5 -102.5 567.5 -97.5 572.5 {name=T3_5 dir=in}
L 4 80 10 100 10 {}
T {I0} 75 4 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=I0 dir=out}
L 4 80 30 100 30 {}
T {I1} 75 24 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=I1 dir=out}
L 4 80 50 100 50 {}
T {I2} 75 44 0 1 0.15 0.15 {}
B 5 97.5 47.5 102.5 52.5 {name=I2 dir=out}
L 4 80 70 100 70 {}
T {I3} 75 64 0 1 0.15 0.15 {}
B 5 97.5 67.5 102.5 72.5 {name=I3 dir=out}
L 4 80 90 100 90 {}
T {T0} 75 84 0 1 0.15 0.15 {}
B 5 97.5 87.5 102.5 92.5 {name=T0 dir=out}
L 4 80 110 100 110 {}
T {T1} 75 104 0 1 0.15 0.15 {}
B 5 97.5 107.5 102.5 112.5 {name=T1 dir=out}
L 4 80 130 100 130 {}
T {T2} 75 124 0 1 0.15 0.15 {}
B 5 97.5 127.5 102.5 132.5 {name=T2 dir=out}
L 4 80 150 100 150 {}
T {T3} 75 144 0 1 0.15 0.15 {}
B 5 97.5 147.5 102.5 152.5 {name=T3 dir=out}
L 4 80 170 100 170 {}
T {T4} 75 164 0 1 0.15 0.15 {}
B 5 97.5 167.5 102.5 172.5 {name=T4 dir=out}
L 4 80 190 100 190 {}
T {T5} 75 184 0 1 0.15 0.15 {}
B 5 97.5 187.5 102.5 192.5 {name=T5 dir=out}
L 4 80 210 100 210 {}
T {TB0} 75 204 0 1 0.15 0.15 {}
B 5 97.5 207.5 102.5 212.5 {name=TB0 dir=out}
L 4 80 230 100 230 {}
T {TB1} 75 224 0 1 0.15 0.15 {}
B 5 97.5 227.5 102.5 232.5 {name=TB1 dir=out}
L 4 80 250 100 250 {}
T {TB2} 75 244 0 1 0.15 0.15 {}
B 5 97.5 247.5 102.5 252.5 {name=TB2 dir=out}
L 4 80 270 100 270 {}
T {TB3} 75 264 0 1 0.15 0.15 {}
B 5 97.5 267.5 102.5 272.5 {name=TB3 dir=out}
L 4 80 290 100 290 {}
T {TB4} 75 284 0 1 0.15 0.15 {}
B 5 97.5 287.5 102.5 292.5 {name=TB4 dir=out}
L 4 80 310 100 310 {}
T {TB5} 75 304 0 1 0.15 0.15 {}
B 5 97.5 307.5 102.5 312.5 {name=TB5 dir=out}
L 4 80 330 100 330 {}
T {VDD} 75 324 0 1 0.15 0.15 {}
B 5 97.5 327.5 102.5 332.5 {name=VDD dir=inout}
L 4 80 350 100 350 {}
T {VSS} 75 344 0 1 0.15 0.15 {}
B 5 97.5 347.5 102.5 352.5 {name=VSS dir=inout}
