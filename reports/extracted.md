# Extracted view

Written by `python -m qushape.sim.extracted` on 2026-12-16 06:13 UTC re-measured from the stored runs (`--stored`, no ngspice).  Netlist: /work/main/build/pex/shaper.spice (mode signal: 1572 devices, 49 R, 6034 C; see docs/extraction.md).  Envelope of both views from the outputs, |I + jQ| of an LO 0/90 degree pair, so the shift column compares like with like.

| row | user figure | our limit | worst extracted | at | margin | schematic worst | shift | points | verdict |
|---|---|---|---|---|---|---|---|---|---|
| tap_delay | 80/120/160/240 ps +-30%, monotonic | 80/120/160/240 ps +-30%, monotonic | 224.4 % from target | ss/hh -40C 1.62V s2 | -194.4 | 23.71 | +846.6 % | 6 | FAIL |
| envelope_sigma | sigma = 1.095 tau, no tolerance | |dev| <= 7 % | 71.13 % from hand sigma/tau | ss/hh -40C 1.62V s2 | -64.1 | 42.13 | +68.8 % | 6 | FAIL |
| envelope_rms_dev | <= 10 % | <= 10 % | 16.46 % | ss/hh -40C 1.62V s1 | -64.6 | 13.83 | +19.0 % | 6 | FAIL |
| out_peak | >= 100 mV | >= 100 mV | 55.91 mV | ss/hh -40C 1.62V s2 | -44.1 | 101.5 | -44.9 % | 6 | FAIL |
| supply_avg | <= 2 mA | <= 2 mA | 6.835 mA | tt 27C 1.80V s2 | -241.7 | 3.579 | +91.0 % | 6 | FAIL |
| disabled_current | <= 1 uA | <= 1 uA | 0.2511 uA | ff/ll 125C 1.98V | +74.9 | 0.2511 | -0.0 % | 3 | PASS |

Tap-delay and sigma rows hold the deviation in % (from the setting's target and from the hand sigma/tau); margins in % of the limit (in points for +-% rows).

## Points

| corner | setting | view | tau ps | sigma ps | sigma/tau | rms dev % | peak mV | I avg mA | I idle mA | run s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 27C 1.80V | 1 | schematic | 113.4 | 124.3 | 1.096 | 7.50 | 206.9 | 1.962 | 0.318 | - |
| tt 27C 1.80V | 1 | extracted | 272.0 | 346.6 | 1.274 | 14.22 | 226.9 | 6.636 | 0.321 | - |
| tt 27C 1.80V | 2 | schematic | 149.8 | 154.5 | 1.031 | 13.25 | 206.6 | 1.534 | 0.261 | - |
| tt 27C 1.80V | 2 | extracted | 361.8 | 396.7 | 1.096 | 12.59 | 247.9 | 6.835 | 0.263 | - |
| ss/hh -40C 1.62V | 1 | schematic | 148.4 | 209.5 | 1.411 | 10.78 | 101.5 | 0.733 | 0.228 | - |
| ss/hh -40C 1.62V | 1 | extracted | 371.7 | 184.4 | 0.496 | 16.46 | 85.7 | 0.687 | 0.236 | - |
| ss/hh -40C 1.62V | 2 | schematic | 195.2 | 197.8 | 1.013 | 13.83 | 138.4 | 0.708 | 0.195 | - |
| ss/hh -40C 1.62V | 2 | extracted | 519.1 | 172.6 | 0.332 | 9.97 | 55.9 | 0.643 | 0.201 | - |
| ff/ll 125C 1.98V | 1 | schematic | 93.0 | 105.9 | 1.138 | 11.62 | 296.0 | 3.579 | 0.648 | - |
| ff/ll 125C 1.98V | 1 | extracted | 228.7 | 341.8 | 1.494 | 14.20 | 304.9 | 2.314 | 0.670 | - |
| ff/ll 125C 1.98V | 2 | schematic | 125.8 | 205.9 | 1.637 | 11.48 | 285.2 | 3.022 | 0.574 | - |
| ff/ll 125C 1.98V | 2 | extracted | 303.1 | 386.9 | 1.277 | 10.33 | 336.7 | 2.306 | 0.596 | - |

## Notes

- Both views carry the same bench (TRIG high 1-7 ns, 50 ohm loads, LO 0.5 V per side at 1 GHz); a pulse whose envelope peaks in the last 2 ns of the 10 ns record is run again on a longer record (same trigger), which the slow extracted line needs at ss.
- out_peak is the larger of the I and Q runs' peaks (LO phase 0 and 90 degrees).
- supply_avg: the charge of the record plus, for the rest of the 100 ns period, the larger of the idle and end-of-record currents; an upper bound when the record ends before the shaper has settled (the extracted pulses end late), so the schematic-view report (30 ns record) is the reference for this row.
- The DAC cell currents and Monte Carlo rows stay on the schematic benches (mismatch is not extracted); LO leakage, jitter and floating-select rows are not run on the extracted view yet.

## Disabled current (EN low)

- tt 27C 1.80V: schematic 0.008112 uA, extracted 0.008161 uA
- ss/hh -40C 1.62V: schematic 0.04015 uA, extracted 0.03532 uA
- ff/ll 125C 1.98V: schematic 0.2511 uA, extracted 0.2511 uA
