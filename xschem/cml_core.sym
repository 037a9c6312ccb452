v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 760 -100 760 -100 -20 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=TRIGP dir=in}
T {TRIGP} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=TRIGN dir=in}
T {TRIGN} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=EN dir=in}
T {EN} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=ENB dir=in}
T {ENB} -95 54 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=L0 dir=in}
T {L0} -95 74 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=L1 dir=in}
T {L1} -95 94 0 0 0.2 0.2 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=L2 dir=in}
T {L2} -95 114 0 0 0.2 0.2 {}
L 4 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=L3 dir=in}
T {L3} -95 134 0 0 0.2 0.2 {}
L 4 -120 160 -100 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=L0B dir=in}
T {L0B} -95 154 0 0 0.2 0.2 {}
L 4 -120 180 -100 180 {}
B 5 -122.5 177.5 -117.5 182.5 {name=L1B dir=in}
T {L1B} -95 174 0 0 0.2 0.2 {}
L 4 -120 200 -100 200 {}
B 5 -122.5 197.5 -117.5 202.5 {name=L2B dir=in}
T {L2B} -95 194 0 0 0.2 0.2 {}
L 4 -120 220 -100 220 {}
B 5 -122.5 217.5 -117.5 222.5 {name=L3B dir=in}
T {L3B} -95 214 0 0 0.2 0.2 {}
L 4 -120 240 -100 240 {}
B 5 -122.5 237.5 -117.5 242.5 {name=T0_0 dir=out}
T {T0_0} -95 234 0 0 0.2 0.2 {}
L 4 -120 260 -100 260 {}
B 5 -122.5 257.5 -117.5 262.5 {name=T0_1 dir=out}
T {T0_1} -95 254 0 0 0.2 0.2 {}
L 4 -120 280 -100 280 {}
B 5 -122.5 277.5 -117.5 282.5 {name=T0_2 dir=out}
T {T0_2} -95 274 0 0 0.2 0.2 {}
L 4 -120 300 -100 300 {}
B 5 -122.5 297.5 -117.5 302.5 {name=T0_3 dir=out}
T {T0_3} -95 294 0 0 0.2 0.2 {}
L 4 -120 320 -100 320 {}
B 5 -122.5 317.5 -117.5 322.5 {name=T0_4 dir=out}
T {T0_4} -95 314 0 0 0.2 0.2 {}
L 4 -120 340 -100 340 {}
B 5 -122.5 337.5 -117.5 342.5 {name=T0_5 dir=out}
T {T0_5} -95 334 0 0 0.2 0.2 {}
L 4 -120 360 -100 360 {}
B 5 -122.5 357.5 -117.5 362.5 {name=T1_0 dir=out}
T {T1_0} -95 354 0 0 0.2 0.2 {}
L 4 -120 380 -100 380 {}
B 5 -122.5 377.5 -117.5 382.5 {name=T1_1 dir=out}
T {T1_1} -95 374 0 0 0.2 0.2 {}
L 4 -120 400 -100 400 {}
B 5 -122.5 397.5 -117.5 402.5 {name=T1_2 dir=out}
T {T1_2} -95 394 0 0 0.2 0.2 {}
L 4 -120 420 -100 420 {}
B 5 -122.5 417.5 -117.5 422.5 {name=T1_3 dir=out}
T {T1_3} -95 414 0 0 0.2 0.2 {}
L 4 -120 440 -100 440 {}
B 5 -122.5 437.5 -117.5 442.5 {name=T1_4 dir=out}
T {T1_4} -95 434 0 0 0.2 0.2 {}
L 4 -120 460 -100 460 {}
B 5 -122.5 457.5 -117.5 462.5 {name=T1_5 dir=out}
T {T1_5} -95 454 0 0 0.2 0.2 {}
L 4 -120 480 -100 480 {}
B 5 -122.5 477.5 -117.5 482.5 {name=T2_0 dir=out}
T {T2_0} -95 474 0 0 0.2 0.2 {}
L 4 -120 500 -100 500 {}
B 5 -122.5 497.5 -117.5 502.5 {name=T2_1 dir=out}
T {T2_1} -95 494 0 0 0.2 0.2 {}
L 4 -120 520 -100 520 {}
B 5 -122.5 517.5 -117.5 522.5 {name=T2_2 dir=out}
T {T2_2} -95 514 0 0 0.2 0.2 {}
L 4 -120 540 -100 540 {}
B 5 -122.5 537.5 -117.5 542.5 {name=T2_3 dir=out}
T {T2_3} -95 534 0 0 0.2 0.2 {}
L 4 -120 560 -100 560 {}
B 5 -122.5 557.5 -117.5 562.5 {name=T2_4 dir=out}
T {T2_4} -95 554 0 0 0.2 0.2 {}
L 4 -120 580 -100 580 {}
B 5 -122.5 577.5 -117.5 582.5 {name=T2_5 dir=out}
T {T2_5} -95 574 0 0 0.2 0.2 {}
L 4 -120 600 -100 600 {}
B 5 -122.5 597.5 -117.5 602.5 {name=T3_0 dir=out}
T {T3_0} -95 594 0 0 0.2 0.2 {}
L 4 -120 620 -100 620 {}
B 5 -122.5 617.5 -117.5 622.5 {name=T3_1 dir=out}
T {T3_1} -95 614 0 0 0.2 0.2 {}
L 4 -120 640 -100 640 {}
B 5 -122.5 637.5 -117.5 642.5 {name=T3_2 dir=out}
T {T3_2} -95 634 0 0 0.2 0.2 {}
L 4 -120 660 -100 660 {}
B 5 -122.5 657.5 -117.5 662.5 {name=T3_3 dir=out}
T {T3_3} -95 654 0 0 0.2 0.2 {}
L 4 -120 680 -100 680 {}
B 5 -122.5 677.5 -117.5 682.5 {name=T3_4 dir=out}
T {T3_4} -95 674 0 0 0.2 0.2 {}
L 4 -120 700 -100 700 {}
B 5 -122.5 697.5 -117.5 702.5 {name=T3_5 dir=out}
T {T3_5} -95 694 0 0 0.2 0.2 {}
L 4 -120 720 -100 720 {}
B 5 -122.5 717.5 -117.5 722.5 {name=VDD dir=inout}
T {VDD} -95 714 0 0 0.2 0.2 {}
L 4 -120 740 -100 740 {}
B 5 -122.5 737.5 -117.5 742.5 {name=VSS dir=inout}
T {VSS} -95 734 0 0 0.2 0.2 {}
T {@symname} -60 765 0 0 0.3 0.3 {}
