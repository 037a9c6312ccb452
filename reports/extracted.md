# Extracted view

Written by `python -m qushape.sim.extracted` on 2026-12-17 02:45 UTC re-measured from the stored runs (`--stored`, no ngspice).  Netlist: /work/main/build/pex/shaper.spice (mode signal: 1796 devices, 45 R, 9879 C; see docs/extraction.md).  Envelope of both views from the outputs, |I + jQ| of an LO 0/90 degree pair, so the shift column compares like with like.

| row | user figure | our limit | worst extracted | at | margin | schematic worst | shift | points | verdict |
|---|---|---|---|---|---|---|---|---|---|
| tap_delay | 80/120/160/240 ps +-30%, monotonic | 80/120/160/240 ps +-30%, monotonic | 82.98 % from target | ss/hh -40C 1.62V s2 | -53.0 | 31.32 | +164.9 % | 6 | FAIL |
| envelope_sigma | sigma = 1.095 tau, no tolerance | \|dev\| <= 7 % | 51.07 % from hand sigma/tau | ss/hh -40C 1.62V s1 | -44.1 | 41.08 | +24.3 % | 6 | FAIL |
| envelope_rms_dev | <= 10 % | <= 10 % | 15.44 % | ff/ll 125C 1.98V s1 | -54.4 | 14.22 | +8.5 % | 6 | FAIL |
| out_peak | >= 100 mV | >= 100 mV | 82.93 mV | ss/hh -40C 1.62V s1 | -17.1 | 77.68 | +6.8 % | 6 | FAIL |
| supply_avg | <= 2 mA | <= 2 mA | 1.533 mA | ff/ll 125C 1.98V s1 | +23.4 | 1.351 | +13.5 % | 6 | PASS |
| disabled_current | <= 1 uA | <= 1 uA | 0.2019 uA | ff/ll 125C 1.98V | +79.8 | 0.2019 | -0.0 % | 3 | PASS |
| float_select_current | <= 2 mA | <= 2 mA | 0.8058 mA | ff/ll 125C 1.98V (1 Mohm to mid-rail, pin 86 mV) | +59.7 | 1.133 | -28.9 % | 3 | PASS |
| dac_weight_error | <= 2 % | <= 2 % | 1.955 % | tt_mm 27C 1.80V, 40 runs seed 7, cell 1 | +2.2 | 0.739 | +164.6 % | 40 | PASS |
| lo_leakage | <= -30 dB | <= -30 dB | -35.39 dB | tt_mm MC 40 runs seed 7: 2.614 mV over 153.7 mV (tt 27C 1.80V s1) | +5.4 | -35.55 | -0.4 % | 40 | PASS |

Tap-delay and sigma rows hold the deviation in % (from the setting's target and from the hand sigma/tau); margins in % of the limit (in points for +-% rows).

## Points

| corner | setting | view | tau ps | sigma ps | sigma/tau | rms dev % | peak mV worst / crest | I avg mA | I idle mA | run s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 27C 1.80V | 1 | schematic | 117.6 | 124.0 | 1.054 | 11.11 | 132.4 / 205.3 | 0.769 | 0.265 | - |
| tt 27C 1.80V | 1 | extracted | 152.0 | 217.6 | 1.431 | 14.08 | 153.7 / 173.9 | 0.894 | 0.267 | - |
| tt 27C 1.80V | 2 | schematic | 157.4 | 163.8 | 1.041 | 12.67 | 175.5 / 208.6 | 0.728 | 0.217 | - |
| tt 27C 1.80V | 2 | extracted | 219.9 | 311.8 | 1.418 | 11.45 | 168.5 / 218.7 | 0.865 | 0.219 | - |
| ss/hh -40C 1.62V | 1 | schematic | 154.1 | 212.8 | 1.381 | 12.92 | 77.7 / 96.2 | 0.514 | 0.203 | - |
| ss/hh -40C 1.62V | 1 | extracted | 202.5 | 352.2 | 1.740 | 14.78 | 82.9 / 127.7 | 0.612 | 0.209 | - |
| ss/hh -40C 1.62V | 2 | schematic | 210.1 | 178.7 | 0.851 | 14.22 | 131.5 / 159.5 | 0.482 | 0.164 | - |
| ss/hh -40C 1.62V | 2 | extracted | 292.8 | 285.4 | 0.975 | 11.83 | 117.7 / 134.3 | 0.581 | 0.170 | - |
| ff/ll 125C 1.98V | 1 | schematic | 90.9 | 110.1 | 1.211 | 11.67 | 175.0 / 261.3 | 1.351 | 0.579 | - |
| ff/ll 125C 1.98V | 1 | extracted | 118.7 | 187.1 | 1.575 | 15.44 | 183.9 / 218.4 | 1.533 | 0.604 | - |
| ff/ll 125C 1.98V | 2 | schematic | 118.6 | 192.6 | 1.624 | 12.42 | 152.7 / 229.7 | 1.301 | 0.520 | - |
| ff/ll 125C 1.98V | 2 | extracted | 170.1 | 263.4 | 1.548 | 12.14 | 187.2 / 209.4 | 1.499 | 0.545 | - |

## Notes

- Both views carry the same bench (TRIG high 1-7 ns, 50 ohm loads, LO 0.5 V per side at 1 GHz); a pulse whose envelope peaks in the last 2 ns of the 10 ns record is run again on a longer record (same trigger), which the slow extracted line needs at ss.
- out_peak is the worst LO phase found by search (qushape.sim.phase: LO zero at the I/Q envelope centre, a 45-degree grid from it with the crest on it, then +-10 degrees around the worst); the envelope rows are the worse of the two I/Q pairs the search holds (0/90 and zero/crest).
- supply_avg: the schematic report's supply bench on both views (one trigger, 2 GHz LO, 30 ns record on a 5 ps step; its charge plus, for the rest of the 100 ns period, the larger of the idle and end-of-record currents). The table's I avg column is that figure.
- dac_weight_error: tb_dac with the extracted dac_steer in place of the schematic one (the kit's _mm mismatch applies to extracted devices as to drawn ones); points = Monte Carlo runs. The shift is mostly systematic: with the extracted SA/SB wiring R the weight-4 cell carries 3.90 units instead of 4.00 (1.9997 with that R shorted), which the weight normalisation shows on the weight-1 cells.
- float_select_current: the schematic's floating-select bench (EN high, TRIG idle, SEL0/SEL1 undriven: left open from mid-rail, and 1 Mohm to mid-rail) on both views, at each corner.
- lo_leakage: tb_leak (gilbert_rf, window open, no pulse) with the schematic's and with the extracted gilbert_rf (the laid-out RF half), tt_mm 40 runs seed 7; reference: the smallest output peak of that view at tt (the worst-phase peak, any setting run).
- jitter is not run on the extracted view yet (its bench is the delay line alone, with noise sources sized per device from .noise).

## Disabled current (EN low)

- tt 27C 1.80V: schematic 0.0008935 uA, extracted 0.0008877 uA
- ss/hh -40C 1.62V: schematic 0.0003775 uA, extracted 0.0003496 uA
- ff/ll 125C 1.98V: schematic 0.2019 uA, extracted 0.2019 uA

## Floating selects (EN high, SEL0/SEL1 undriven)

- tt 27C 1.80V: schematic open 0.7011 mA (peak 0.804 mA), 1 Mohm to mid-rail 0.4898 mA, extracted open 0.2093 mA (peak 0.211 mA), 1 Mohm to mid-rail 0.4945 mA
- ss/hh -40C 1.62V: schematic open 0.465 mA (peak 0.546 mA), 1 Mohm to mid-rail 0.3659 mA, extracted open 0.4094 mA (peak 0.658 mA), 1 Mohm to mid-rail 0.3736 mA
- ff/ll 125C 1.98V: schematic open 1.133 mA (peak 1.29 mA), 1 Mohm to mid-rail 0.8003 mA, extracted open 0.4639 mA (peak 0.467 mA), 1 Mohm to mid-rail 0.8058 mA
