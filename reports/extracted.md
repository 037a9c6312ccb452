# Extracted view

Written by `python -m qushape.sim.extracted` on 2026-12-16 15:29 UTC re-measured from the stored runs (`--stored`, no ngspice).  Netlist: /work/main/build/pex/shaper.spice (mode signal: 1796 devices, 45 R, 6283 C; see docs/extraction.md).  Envelope of both views from the outputs, |I + jQ| of an LO 0/90 degree pair, so the shift column compares like with like.

| row | user figure | our limit | worst extracted | at | margin | schematic worst | shift | points | verdict |
|---|---|---|---|---|---|---|---|---|---|
| tap_delay | 80/120/160/240 ps +-30%, monotonic | 80/120/160/240 ps +-30%, monotonic | 51.95 % from target | ss/hh -40C 1.62V s2 | -21.9 | 29.99 | +73.2 % | 6 | FAIL |
| envelope_sigma | sigma = 1.095 tau, no tolerance | |dev| <= 7 % | 66.69 % from hand sigma/tau | ff/ll 125C 1.98V s2 | -59.7 | 37.03 | +80.1 % | 6 | FAIL |
| envelope_rms_dev | <= 10 % | <= 10 % | 20.11 % | tt 27C 1.80V s1 | -101.1 | 17.11 | +17.6 % | 6 | FAIL |
| out_peak | >= 100 mV | >= 100 mV | 90.45 mV | ss/hh -40C 1.62V s1 | -9.5 | 2.094e-08 | +431907006455.6 % | 6 | FAIL |
| supply_avg | <= 2 mA | <= 2 mA | 2.182 mA | ff/ll 125C 1.98V s1 | -9.1 | 2.862 | -23.8 % | 6 | FAIL |
| disabled_current | <= 1 uA | <= 1 uA | 0.2085 uA | ff/ll 125C 1.98V | +79.1 | 0.2086 | -0.0 % | 3 | PASS |
| dac_weight_error | <= 2 % | <= 2 % | 1.955 % | tt_mm 27C 1.80V, 40 runs seed 7, cell 1 | +2.2 | 0.739 | +164.6 % | 40 | PASS |

Tap-delay and sigma rows hold the deviation in % (from the setting's target and from the hand sigma/tau); margins in % of the limit (in points for +-% rows).

## Points

| corner | setting | view | tau ps | sigma ps | sigma/tau | rms dev % | peak mV | I avg mA | I idle mA | run s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 27C 1.80V | 1 | schematic | 112.3 | 115.9 | 1.033 | 5.93 | 204.8 | 1.608 | 0.270 | - |
| tt 27C 1.80V | 1 | extracted | 123.2 | 182.8 | 1.484 | 20.11 | 178.7 | 1.376 | 0.272 | - |
| tt 27C 1.80V | 2 | schematic | 150.9 | 172.7 | 1.145 | 13.21 | 208.7 | 1.289 | 0.222 | - |
| tt 27C 1.80V | 2 | extracted | 187.3 | 301.1 | 1.607 | 11.02 | 171.5 | 1.401 | 0.224 | - |
| ss/hh -40C 1.62V | 1 | schematic | nan | 6.7 | nan | 17.11 | 0.0 | 0.000 | 0.000 | - |
| ss/hh -40C 1.62V | 1 | extracted | 157.3 | 283.9 | 1.805 | 11.16 | 90.5 | 0.765 | 0.209 | - |
| ss/hh -40C 1.62V | 2 | schematic | 203.0 | 182.8 | 0.901 | 14.34 | 142.0 | 0.732 | 0.165 | - |
| ss/hh -40C 1.62V | 2 | extracted | 243.1 | 130.1 | 0.535 | 15.31 | 133.1 | 0.654 | 0.170 | - |
| ff/ll 125C 1.98V | 1 | schematic | 85.5 | 94.6 | 1.107 | 10.15 | 293.0 | 2.862 | 0.628 | - |
| ff/ll 125C 1.98V | 1 | extracted | 93.9 | 127.7 | 1.359 | 18.06 | 233.3 | 2.182 | 0.652 | - |
| ff/ll 125C 1.98V | 2 | schematic | 112.0 | 176.7 | 1.578 | 11.78 | 289.3 | 2.277 | 0.569 | - |
| ff/ll 125C 1.98V | 2 | extracted | 141.1 | 270.9 | 1.919 | 13.13 | 227.2 | 2.168 | 0.593 | - |

## Notes

- Both views carry the same bench (TRIG high 1-7 ns, 50 ohm loads, LO 0.5 V per side at 1 GHz); a pulse whose envelope peaks in the last 2 ns of the 10 ns record is run again on a longer record (same trigger), which the slow extracted line needs at ss.
- out_peak is the larger of the I and Q runs' peaks (LO phase 0 and 90 degrees).
- supply_avg: the charge of the record plus, for the rest of the 100 ns period, the larger of the idle and end-of-record currents; an upper bound when the record ends before the shaper has settled (the extracted pulses end late), so the schematic-view report (30 ns record) is the reference for this row.
- dac_weight_error: tb_dac with the extracted dac_steer in place of the schematic one (the kit's _mm mismatch applies to extracted devices as to drawn ones); points = Monte Carlo runs. The shift is mostly systematic: with the extracted SA/SB wiring R the weight-4 cell carries 3.90 units instead of 4.00 (1.9997 with that R shorted), which the weight normalisation shows on the weight-1 cells.
- LO leakage, jitter and floating-select rows are not run on the extracted view yet.

## Disabled current (EN low)

- tt 27C 1.80V: schematic 0.0008847 uA, extracted 0.0008786 uA
- ss/hh -40C 1.62V: schematic 0.0003671 uA, extracted 0.0003413 uA
- ff/ll 125C 1.98V: schematic 0.2086 uA, extracted 0.2085 uA
