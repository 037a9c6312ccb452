# LO front end: squarer + divide-by-2^k chain (issue 12)

Written by `python -m qushape.arch.lofront`. Cells `xschem/lo_sq.sch`, `xschem/lo_div2.sch` (kit devices only); bench `xschem/tb_arch_lofront.sch` + `ngspice/arch_lofront.{spice,control}`. Ideal in the bench: the LO sources (0.5 V peak per side, 1 V differential) with 50 ohm per side (the mixer bench's RSP), the supplies and EN, 5 fF on the last output; a dummy lo_div2 loads CKB. Hand figures: typical devices at the nominal supply, from the device sizes of the netlist (constants in the module).

## What a 2 GHz LO costs

| case | supply current | allocation | margin |
|---|---|---|---|
| squarer + 4 dividers running continuously (worst gate corner ff/ll 125C 1.98V) | 413.7 uA (squarer 337.0, dividers 76.7; hand 391.4) | 243.2 uA (supply row 2 mA less the shaper's worst) | -170.5 uA |
| on for 5 us every 0.1 ms | 20.7 uA | 243.2 uA | 222.5 uA |
| on for 5 us every 1 ms | 2.1 uA | 243.2 uA | 241.1 uA |
| on for 5 us every 10 ms | 0.2 uA | 243.2 uA | 243.0 uA |
| EN low, LO running at 2 GHz (worst of 10 corners: ss -40C 1.98V) | 72.2 nA (LO at rest: 0.1 nA) | 749 nA (1 uA less the shaper's worst) | 677 nA |

One calibration of 5 us takes 2069 pC. Waking takes the input bias settling, R_fb (C_c + C_g) ~ 10 ns, negligible against the calibration.

## Supply current per block (average, uA) at the gate corners

| corner | LO GHz | squarer | hand | div1 | hand | div2 | hand | div3 | hand | div4 | hand |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff/ll 125C 1.98V | 0.5 | 201.4 | 78.2 | 10.3 | 10.5 | 5.2 | 5.3 | 4.3 | 2.6 | 11.2 | 1.2 |
| ff/ll 125C 1.98V | 1 | 240.6 | 156.4 | 20.5 | 21.1 | 10.3 | 10.5 | 5.2 | 5.3 | 6.3 | 2.4 |
| ff/ll 125C 1.98V | 2 | 337.0 | 312.8 | 40.5 | 42.1 | 20.4 | 21.1 | 10.3 | 10.5 | 5.5 | 4.8 |
| ss/hh -40C 1.62V | 0.5 | 79.1 | 78.2 | 7.7 | 10.5 | 3.8 | 5.3 | 1.9 | 2.6 | 1.1 | 1.2 |
| ss/hh -40C 1.62V | 1 | 124.4 | 156.4 | 15.3 | 21.1 | 7.6 | 10.5 | 3.8 | 5.3 | 2.1 | 2.4 |
| ss/hh -40C 1.62V | 2 | 204.9 | 312.8 | 30.0 | 42.1 | 15.0 | 21.1 | 7.6 | 10.5 | 4.1 | 4.8 |
| tt 27C 1.80V | 0.5 | 111.2 | 78.2 | 9.0 | 10.5 | 4.4 | 5.3 | 2.2 | 2.6 | 1.1 | 1.2 |
| tt 27C 1.80V | 1 | 168.7 | 156.4 | 17.8 | 21.1 | 8.8 | 10.5 | 4.4 | 5.3 | 2.3 | 2.4 |
| tt 27C 1.80V | 2 | 274.5 | 312.8 | 35.4 | 42.1 | 17.5 | 21.1 | 8.8 | 10.5 | 4.6 | 4.8 |

Hand: sum over each block's switching nodes of C_node VDD f_node (gate + junction C from the sizes; every node of the squarer at f_LO, of divider k at f_LO/2^k). The squarer's first inverters also run class A (self-biased at their trip point under a sine): not in the hand figure, and it dominates at the lowest LO.
Largest divider excess over its hand figure: 9.3x, d4 at ff/ll 125C 1.98V, 0.5 GHz LO (a TSPC cell holds its state on dynamic nodes; clocked slowly and hot they leak towards mid-rail and the next gate conducts).

## Toggling at 2 GHz over the plan, and duty cycle

- 51 of 51 corners: every stage toggles (rising-edge count = whole periods in the window less one, every interval within 25 % of 2^k LO periods; the window holds two periods of the last divider at 2 GHz, one below, where its interval check is void).
- squarer duty cycle (CK above VDD/2) over the plan: 46.4 .. 53.6 % (allocation 40-60 %: margin +6.4 % points).
- hand maximum toggle rate: squarer 10.4 GHz (each stage slews fully in half a period on its pfet), TSPC divider 6.7 GHz input (two series discharges, Y then DQ, in the CK-high half); typical devices, so the slow corner's margin is smaller than this suggests.

| corner | LO GHz | edges sq/d1/d2/d3/d4 | all toggle | duty % |
|---|---|---|---|---|
| ff/ll 125C 1.98V | 0.5 | 16/8/4/2/1 | yes | 49.7 |
| ff/ll 125C 1.98V | 1 | 16/8/4/2/1 | yes | 47.8 |
| ff/ll 125C 1.98V | 2 | 32/16/8/4/2 | yes | 46.8 |
| ss/hh -40C 1.62V | 0.5 | 16/8/4/2/1 | yes | 50.9 |
| ss/hh -40C 1.62V | 1 | 16/8/4/2/1 | yes | 48.6 |
| ss/hh -40C 1.62V | 2 | 32/16/8/4/2 | yes | 50.8 |
| tt 27C 1.80V | 0.5 | 16/8/4/2/1 | yes | 49.5 |
| tt 27C 1.80V | 1 | 16/8/4/2/1 | yes | 49.2 |
| tt 27C 1.80V | 2 | 32/16/8/4/2 | yes | 48.0 |

## Load on LOP/LON

| corner | LO GHz | C_in measured fF | hand fF | parallel R measured kohm | amplitude loss dB | hand dB |
|---|---|---|---|---|---|---|
| ff/ll 125C 1.98V | 0.5 | 28.5 | 7.9 | 9.9 | -0.0441 | -0.00001 |
| ff/ll 125C 1.98V | 1 | 9.2 | 7.9 | 7.7 | -0.0565 | -0.00003 |
| ff/ll 125C 1.98V | 2 | 4.3 | 7.9 | 8.2 | -0.0548 | -0.00011 |
| ss/hh -40C 1.62V | 0.5 | 9.2 | 7.9 | 10.2 | -0.0425 | -0.00001 |
| ss/hh -40C 1.62V | 1 | 3.0 | 7.9 | 11.0 | -0.0399 | -0.00003 |
| ss/hh -40C 1.62V | 2 | 2.0 | 7.9 | 14.4 | -0.0322 | -0.00011 |
| tt 27C 1.80V | 0.5 | 21.2 | 7.9 | 9.0 | -0.0485 | -0.00001 |
| tt 27C 1.80V | 1 | 5.6 | 7.9 | 8.1 | -0.0537 | -0.00003 |
| tt 27C 1.80V | 2 | 3.1 | 7.9 | 9.2 | -0.0493 | -0.00011 |

Hand C_in: the 6x6 um MIM in series with the first inverter's gates (Miller left out). For scale, the mixer's own LOP load (20x20 um MIM in series with its quad gates) is 208 fF by the same hand; the squarer's extra loss on top of it at 2 GHz is -0.0056 dB. Measured loss: |V(LOP)| against the open-circuit 0.5 V (includes the resistive part of the input, which the hand leaves out).

## Added jitter and area (hand only)

| figure | hand | allocation | margin |
|---|---|---|---|
| added rms jitter, squarer + 4 dividers, 0.5 GHz LO | 0.460 ps | 2 ps (jitter row, whole pulse) | 1.54 ps |
| added rms jitter, squarer + 4 dividers, 1 GHz LO | 0.232 ps | 2 ps (jitter row, whole pulse) | 1.77 ps |
| added rms jitter, squarer + 4 dividers, 2 GHz LO | 0.121 ps | 2 ps (jitter row, whole pulse) | 1.88 ps |
| area (sum of device areas x 2.5) | 423 um2 (squarer 310, one divider 28) | 0.1 mm2 whole chip | 0.42 % of it |

Jitter hand: kT/C of the squarer's input and first output nodes over the input slope 2 pi f A_in, plus kT/C of each divider's state node over its edge slope; worst at the lowest LO (shallowest slope). No trnoise run was made.
