* Tiny hierarchical LVS case for the LVS gate (tests/test_gate_limits_layout.py):
* our own cell lvs_cap (one MIM cap) placed twice in series in lvs_top.
* The layout is generated in the test from this netlist (Magic cap generator + klayout.db).
.subckt lvs_cap A B
XC1 A B sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
.ends
.subckt lvs_top P M N
X1 P M lvs_cap
X2 M N lvs_cap
.ends
