* arch_cml: ideal sources and loads around cml_core (xschem/cml_core.sch), included after its netlist.
* Ideal here: supply, EN/ENB and the one-hot select levels Lk/LkB (ctrl_io's job), the complementary
* trigger TRIGP/TRIGN (the tap mux's NAND/INV pair: 50 ps edges at 1 ns) and the tap loads (capacitors).
* qushape.arch.cml sets .param vdd (corner header), cload (per run) and the select levels (alter).
VVSS VSS 0 0
VDD VDD 0 {vdd}
VEN EN 0 {vdd}
VENB ENB 0 0
VL0 L0 0 0
VL1 L1 0 0
VL2 L2 0 0
VL3 L3 0 0
VL0B L0B 0 {vdd}
VL1B L1B 0 {vdd}
VL2B L2B 0 {vdd}
VL3B L3B 0 {vdd}
VTP TRIGP 0 pwl(0 0 1n 0 1.05n {vdd})
VTN TRIGN 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
.param cload=23f
CL0_0 T0_0 0 {cload}
CL0_1 T0_1 0 {cload}
CL0_2 T0_2 0 {cload}
CL0_3 T0_3 0 {cload}
CL0_4 T0_4 0 {cload}
CL0_5 T0_5 0 {cload}
CL1_0 T1_0 0 {cload}
CL1_1 T1_1 0 {cload}
CL1_2 T1_2 0 {cload}
CL1_3 T1_3 0 {cload}
CL1_4 T1_4 0 {cload}
CL1_5 T1_5 0 {cload}
CL2_0 T2_0 0 {cload}
CL2_1 T2_1 0 {cload}
CL2_2 T2_2 0 {cload}
CL2_3 T2_3 0 {cload}
CL2_4 T2_4 0 {cload}
CL2_5 T2_5 0 {cload}
CL3_0 T3_0 0 {cload}
CL3_1 T3_1 0 {cload}
CL3_2 T3_2 0 {cload}
CL3_3 T3_3 0 {cload}
CL3_4 T3_4 0 {cload}
CL3_5 T3_5 0 {cload}
