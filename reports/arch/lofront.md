# LO front end: squarer + divide-by-2^k chain (issue 12)

Written by `python -m qushape.arch.lofront`. Cells `xschem/lo_sq.sch`, `xschem/lo_div2.sch` (kit devices only); bench `xschem/tb_arch_lofront.sch` + `ngspice/arch_lofront.{spice,control}`. Ideal in the bench: the LO sources (0.5 V peak per side, 1 V differential) with 50 ohm per side (the mixer bench's RSP), the supplies and EN, 5 fF on the last output; a dummy lo_div2 loads CKB. Hand figures: typical devices at the nominal supply, from the device sizes of the netlist (constants in the module).

## Design

- `lo_sq` taps LOP/LON at the pins, before the mixer's own 20x20 um coupling MIMs, through its own 6x6 um MIMs into self-biased inverters (res_high_po 0.35x20 um feedback, ~110 kohm): each input sits at its own inverter's trip point, so the duty cycle does not depend on a bias network. After the mixer's MIMs the gates would sit at the quad's VCM (~1.3 V, far from a trip point) behind 0.8 pF, and the squarer's kick-back would land on the quad gates. Each side: 4 inverters (W_n 1.26/1.26/0.84/1.68 um, W_p = 3 W_n: the pfet is the slow side at ss -40 C 1.62 V); the self-biased first stage is lvt (nfet_01v8_lvt L 0.15, pfet_01v8_lvt L 0.35): with standard devices it sits near threshold at its trip point at ss/hh -40 C 1.62 V and the chain stopped toggling between 2 and 2.5 GHz (with lvt: 3 GHz passes). LON gives CK, LOP gives CKB; no cross-coupling (a keeper tried between the sides stalled the chain at ss/hh -40 C 1.62 V).
- `lo_div2`: TSPC (Yuan-Svensson 9T, D = its own inverted state DQ) + output inverter: one clock phase, two series discharges per CK-high half period; a static master-slave would need CK and CKB at every stage and about twice the switched C.
- Enable: each cell has an always-on EN inverter (hvt pfet, L 1 nfet) and an hvt pfet header (lo_sq 2 x 5 um, lo_div2 2 x 2 um) onto its local rail VDDL; EN low leaves only the headers' and the EN inverters' leakage. The cells take EN (the shaper's EN_I).

## What a 2 GHz LO costs

| case | supply current | allocation | margin |
|---|---|---|---|
| squarer + 4 dividers running continuously (worst gate corner ff/ll 125C 1.98V) | 450.1 uA (squarer 373.4, dividers 76.6; hand 391.4) | 243.2 uA (supply row 2 mA less the shaper's worst) | -206.9 uA |
| on for 5 us every 0.1 ms | 22.5 uA | 243.2 uA | 220.7 uA |
| on for 5 us every 1 ms | 2.3 uA | 243.2 uA | 240.9 uA |
| on for 5 us every 10 ms | 0.2 uA | 243.2 uA | 243.0 uA |
| EN low, LO running at 2 GHz (worst of 10 corners: ss 125C 1.98V) | 17.0 nA (LO at rest: 1.7 nA; hand 26 nA) | 749 nA (1 uA less the shaper's worst) | 732 nA |

Disabled: averaged over the last 8 LO periods of a 100 ns run; over the first 8 periods it is up to 1018 nA (the LO pumps the dead rails' nodes through the squarer's MIMs; it decays over hundreds of ns, so the figure is an upper bound). Hand: the off hvt headers, W x 1 nA/um (ff 125 C), the EN inverters' nfets left out.

One calibration of 5 us takes 2250 pC. Waking takes the input bias settling, R_fb (C_c + C_g) ~ 10 ns, negligible against the calibration.

## Supply current per block (average, uA) at the gate corners

| corner | LO GHz | squarer | hand | div1 | hand | div2 | hand | div3 | hand | div4 | hand |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff/ll 125C 1.98V | 0.5 | 253.7 | 78.2 | 10.3 | 10.5 | 5.2 | 5.3 | 4.3 | 2.6 | 11.2 | 1.2 |
| ff/ll 125C 1.98V | 1 | 286.9 | 156.4 | 20.4 | 21.1 | 10.3 | 10.5 | 5.2 | 5.3 | 6.3 | 2.4 |
| ff/ll 125C 1.98V | 2 | 373.4 | 312.8 | 40.5 | 42.1 | 20.4 | 21.1 | 10.3 | 10.5 | 5.5 | 4.8 |
| ss/hh -40C 1.62V | 0.5 | 93.0 | 78.2 | 7.7 | 10.5 | 3.8 | 5.3 | 1.9 | 2.6 | 1.1 | 1.2 |
| ss/hh -40C 1.62V | 1 | 142.2 | 156.4 | 15.3 | 21.1 | 7.6 | 10.5 | 3.8 | 5.3 | 2.1 | 2.4 |
| ss/hh -40C 1.62V | 2 | 226.4 | 312.8 | 30.0 | 42.1 | 15.0 | 21.1 | 7.6 | 10.5 | 4.0 | 4.8 |
| tt 27C 1.80V | 0.5 | 151.3 | 78.2 | 8.9 | 10.5 | 4.4 | 5.3 | 2.2 | 2.6 | 1.1 | 1.2 |
| tt 27C 1.80V | 1 | 200.0 | 156.4 | 17.8 | 21.1 | 8.8 | 10.5 | 4.4 | 5.3 | 2.3 | 2.4 |
| tt 27C 1.80V | 2 | 301.6 | 312.8 | 35.4 | 42.1 | 17.5 | 21.1 | 8.8 | 10.5 | 4.6 | 4.8 |

Hand: sum over each block's switching nodes of C_node VDD f_node (gate + junction C from the sizes; every node of the squarer at f_LO, of divider k at f_LO/2^k). The squarer's first inverters also run class A (self-biased at their trip point under a sine): not in the hand figure, and it dominates at the lowest LO.
Largest divider excess over its hand figure: 9.3x, d4 at ff/ll 125C 1.98V, 0.5 GHz LO (a TSPC cell holds its state on dynamic nodes; clocked slowly and hot they leak towards mid-rail and the next gate conducts).

## Toggling at 2 GHz over the plan, and duty cycle

- 51 of 51 corners: every stage toggles (rising-edge count = whole periods in the window less one, every interval within 25 % of 2^k LO periods; the window holds two periods of the last divider at 2 GHz, one below, where its interval check is void).
- squarer duty cycle (CK above VDD/2) over the plan: 46.4 .. 50.0 % (allocation 40-60 %: margin +6.4 % points).
- measured toggle limit (LO steps 2.5/3/3.5/4/5 GHz): tt 27C 1.80V: every stage toggles up to 5 GHz, ss/hh -40C 1.62V: every stage toggles up to 3 GHz.
- the brief's named points: ss 125C 1.62V: edges 32/16/8/4/2, all toggle, duty 49.6 %; ss/hh -40C 1.62V: edges 32/16/8/4/2, all toggle, duty 49.2 %.
- hand maximum toggle rate: squarer 10.4 GHz (each stage slews fully in half a period on its pfet), TSPC divider 6.7 GHz input (two series discharges, Y then DQ, in the CK-high half); typical devices, so the slow corner's margin is smaller than this suggests.

| corner | LO GHz | edges sq/d1/d2/d3/d4 | all toggle | duty % |
|---|---|---|---|---|
| ff/ll 125C 1.98V | 0.5 | 16/8/4/2/1 | yes | 51.3 |
| ff/ll 125C 1.98V | 1 | 16/8/4/2/1 | yes | 50.0 |
| ff/ll 125C 1.98V | 2 | 32/16/8/4/2 | yes | 48.8 |
| ss/hh -40C 1.62V | 0.5 | 16/8/4/2/1 | yes | 47.3 |
| ss/hh -40C 1.62V | 1 | 16/8/4/2/1 | yes | 47.4 |
| ss/hh -40C 1.62V | 2 | 32/16/8/4/2 | yes | 49.2 |
| tt 27C 1.80V | 0.5 | 16/8/4/2/1 | yes | 48.7 |
| tt 27C 1.80V | 1 | 16/8/4/2/1 | yes | 48.0 |
| tt 27C 1.80V | 2 | 32/16/8/4/2 | yes | 47.6 |

## Load on LOP/LON

| corner | LO GHz | C_in measured fF | hand fF | parallel R measured kohm | amplitude loss dB | hand dB |
|---|---|---|---|---|---|---|
| ff/ll 125C 1.98V | 0.5 | 28.3 | 12.6 | 11.1 | -0.0393 | -0.00002 |
| ff/ll 125C 1.98V | 1 | 12.7 | 12.6 | 8.8 | -0.0497 | -0.00007 |
| ff/ll 125C 1.98V | 2 | 8.6 | 12.6 | 9.0 | -0.0503 | -0.00027 |
| ss/hh -40C 1.62V | 0.5 | 16.3 | 12.6 | 9.7 | -0.0446 | -0.00002 |
| ss/hh -40C 1.62V | 1 | 5.9 | 12.6 | 9.7 | -0.0454 | -0.00007 |
| ss/hh -40C 1.62V | 2 | 4.2 | 12.6 | 11.1 | -0.0413 | -0.00027 |
| tt 27C 1.80V | 0.5 | 25.3 | 12.6 | 10.0 | -0.0437 | -0.00002 |
| tt 27C 1.80V | 1 | 10.6 | 12.6 | 8.6 | -0.0508 | -0.00007 |
| tt 27C 1.80V | 2 | 7.2 | 12.6 | 9.2 | -0.0494 | -0.00027 |

Hand C_in: the 6x6 um MIM in series with the first inverter's gates (Miller left out). For scale, the mixer's own LOP load (20x20 um MIM in series with its quad gates) is 208 fF by the same hand; the squarer's extra loss on top of it at 2 GHz is -0.0091 dB. Measured loss: |V(LOP)| against the open-circuit 0.5 V (includes the resistive part of the input, which the hand leaves out: it is the feedback resistor seen through the first inverter's gain, R_fb / (1 + A); a side trial with R_fb doubled nearly doubled it). LON carries the same load (the cell is symmetric); only LOP is measured.

## Added jitter and area

| figure | measured | hand | allocation | margin |
|---|---|---|---|---|
| added rms jitter at 0.5 GHz LO | 0.487 ps CK, 0.501 ps div1 (tt 125C 1.62V) | 0.566 ps | 2 ps (jitter row, whole pulse) | 1.43 ps |
| added rms jitter at 1 GHz LO | - | 0.286 ps | 2 ps (jitter row, whole pulse) | 1.71 ps |
| added rms jitter at 2 GHz LO | 0.185 ps CK, 0.177 ps div1 (tt 125C 1.62V) | 0.148 ps | 2 ps (jitter row, whole pulse) | 1.82 ps |
| area (sum of device areas x 2.5) | no layout | 427 um2 (squarer 314, one divider 28) | 0.1 mm2 whole chip | 0.43 % of it |

Jitter hand: kT/C of the squarer's input and first output nodes over the input slope 2 pi f A_in, plus kT/C of each divider's state node over its edge slope; worst at the lowest LO (shallowest slope). Measured: ngspice .noise of CK at the operating point referred to the LO source (14.7 nV/rtHz at 0.5 GHz, 14.9 nV/rtHz at 2 GHz), applied as independent white trnoise currents into LOP and LON behind the 50 ohm source (Norton), rms of the rising-edge time differences against the same run without noise (fixed seed; the LO source itself is noiseless otherwise).
