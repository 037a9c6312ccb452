# Extracted view

Written by `python -m qushape.sim.extracted` on 2026-12-16 13:36 UTC re-measured from the stored runs (`--stored`, no ngspice).  Netlist: /work/main/build/pex/shaper.spice (mode signal: 1618 devices, 46 R, 6707 C; see docs/extraction.md).  Envelope of both views from the outputs, |I + jQ| of an LO 0/90 degree pair, so the shift column compares like with like.

| row | user figure | our limit | worst extracted | at | margin | schematic worst | shift | points | verdict |
|---|---|---|---|---|---|---|---|---|---|
| tap_delay | 80/120/160/240 ps +-30%, monotonic | 80/120/160/240 ps +-30%, monotonic | 46.29 % from target | ss/hh -40C 1.62V s2 | -16.3 | 24.86 | +86.2 % | 6 | FAIL |
| envelope_sigma | sigma = 1.095 tau, no tolerance | |dev| <= 7 % | 60.82 % from hand sigma/tau | ff/ll 125C 1.98V s2 | -53.8 | 44.24 | +37.5 % | 6 | FAIL |
| envelope_rms_dev | <= 10 % | <= 10 % | 15.99 % | ff/ll 125C 1.98V s1 | -59.9 | 16.82 | -4.9 % | 6 | FAIL |
| out_peak | >= 100 mV | >= 100 mV | 80.75 mV | ss/hh -40C 1.62V s1 | -19.2 | 4.922e-08 | +164059676760.0 % | 6 | FAIL |
| supply_avg | <= 2 mA | <= 2 mA | 2.249 mA | ff/ll 125C 1.98V s1 | -12.5 | 3.582 | -37.2 % | 6 | FAIL |
| disabled_current | <= 1 uA | <= 1 uA | 0.2086 uA | ff/ll 125C 1.98V | +79.1 | 0.2087 | -0.0 % | 3 | PASS |
| dac_weight_error | <= 2 % | <= 2 % | 1.955 % | tt_mm 27C 1.80V, 40 runs seed 7, cell 1 | +2.2 | 0.739 | +164.6 % | 40 | PASS |

Tap-delay and sigma rows hold the deviation in % (from the setting's target and from the hand sigma/tau); margins in % of the limit (in points for +-% rows).

## Points

| corner | setting | view | tau ps | sigma ps | sigma/tau | rms dev % | peak mV | I avg mA | I idle mA | run s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 27C 1.80V | 1 | schematic | 113.3 | 113.0 | 0.998 | 6.31 | 203.6 | 1.858 | 0.294 | - |
| tt 27C 1.80V | 1 | extracted | 121.7 | 127.5 | 1.048 | 11.01 | 186.0 | 1.399 | 0.296 | - |
| tt 27C 1.80V | 2 | schematic | 154.5 | 189.5 | 1.227 | 12.68 | 210.0 | 1.601 | 0.234 | - |
| tt 27C 1.80V | 2 | extracted | 183.6 | 294.7 | 1.605 | 10.17 | 166.4 | 1.416 | 0.236 | - |
| ss/hh -40C 1.62V | 1 | schematic | nan | 21.1 | nan | 16.82 | 0.0 | 0.000 | 0.000 | - |
| ss/hh -40C 1.62V | 1 | extracted | 152.6 | 264.5 | 1.733 | 10.90 | 80.8 | 0.843 | 0.228 | - |
| ss/hh -40C 1.62V | 2 | schematic | 199.8 | 175.7 | 0.879 | 14.87 | 144.0 | 0.790 | 0.175 | - |
| ss/hh -40C 1.62V | 2 | extracted | 234.1 | 158.8 | 0.678 | 13.52 | 128.4 | 0.697 | 0.181 | - |
| ff/ll 125C 1.98V | 1 | schematic | 90.3 | 108.1 | 1.197 | 12.19 | 293.6 | 3.582 | 0.654 | - |
| ff/ll 125C 1.98V | 1 | extracted | 97.4 | 112.4 | 1.154 | 15.99 | 255.9 | 2.249 | 0.678 | - |
| ff/ll 125C 1.98V | 2 | schematic | 120.9 | 200.8 | 1.661 | 11.91 | 277.1 | 2.812 | 0.582 | - |
| ff/ll 125C 1.98V | 2 | extracted | 145.9 | 270.2 | 1.852 | 11.14 | 217.9 | 2.221 | 0.606 | - |

## Notes

- Both views carry the same bench (TRIG high 1-7 ns, 50 ohm loads, LO 0.5 V per side at 1 GHz); a pulse whose envelope peaks in the last 2 ns of the 10 ns record is run again on a longer record (same trigger), which the slow extracted line needs at ss.
- out_peak is the larger of the I and Q runs' peaks (LO phase 0 and 90 degrees).
- supply_avg: the charge of the record plus, for the rest of the 100 ns period, the larger of the idle and end-of-record currents; an upper bound when the record ends before the shaper has settled (the extracted pulses end late), so the schematic-view report (30 ns record) is the reference for this row.
- dac_weight_error: tb_dac with the extracted dac_steer in place of the schematic one (the kit's _mm mismatch applies to extracted devices as to drawn ones); points = Monte Carlo runs. The shift is mostly systematic: with the extracted SA/SB wiring R the weight-4 cell carries 3.90 units instead of 4.00 (1.9997 with that R shorted), which the weight normalisation shows on the weight-1 cells.
- LO leakage, jitter and floating-select rows are not run on the extracted view yet.

## Disabled current (EN low)

- tt 27C 1.80V: schematic 0.0008733 uA, extracted 0.000867 uA
- ss/hh -40C 1.62V: schematic 0.0003669 uA, extracted 0.00034 uA
- ff/ll 125C 1.98V: schematic 0.2087 uA, extracted 0.2086 uA
