# Extracted view

Written by `python -m qushape.sim.extracted` on 2026-12-16 09:39 UTC re-measured from the stored runs (`--stored`, no ngspice).  Netlist: /work/main/build/pex/shaper.spice (mode signal: 1618 devices, 46 R, 6707 C; see docs/extraction.md).  Envelope of both views from the outputs, |I + jQ| of an LO 0/90 degree pair, so the shift column compares like with like.

| row | user figure | our limit | worst extracted | at | margin | schematic worst | shift | points | verdict |
|---|---|---|---|---|---|---|---|---|---|
| tap_delay | 80/120/160/240 ps +-30%, monotonic | 80/120/160/240 ps +-30%, monotonic | 210.3 % from target | ss/hh -40C 1.62V s2 | -180.3 | 24.39 | +762.1 % | 6 | FAIL |
| envelope_sigma | sigma = 1.095 tau, no tolerance | |dev| <= 7 % | 73.37 % from hand sigma/tau | ss/hh -40C 1.62V s2 | -66.4 | 43.1 | +70.2 % | 6 | FAIL |
| envelope_rms_dev | <= 10 % | <= 10 % | 12.14 % | ff/ll 125C 1.98V s1 | -21.4 | 13.89 | -12.6 % | 6 | FAIL |
| out_peak | >= 100 mV | >= 100 mV | 49.26 mV | ss/hh -40C 1.62V s2 | -50.7 | 101.6 | -51.5 % | 6 | FAIL |
| supply_avg | <= 2 mA | <= 2 mA | 2.318 mA | ff/ll 125C 1.98V s2 | -15.9 | 3.58 | -35.2 % | 6 | FAIL |
| disabled_current | <= 1 uA | <= 1 uA | 0.2511 uA | ff/ll 125C 1.98V | +74.9 | 0.2506 | +0.2 % | 3 | PASS |
| dac_weight_error | <= 2 % | <= 2 % | 1.955 % | tt_mm 27C 1.80V, 40 runs seed 7, cell 1 | +2.2 | 0.739 | +164.6 % | 40 | PASS |

Tap-delay and sigma rows hold the deviation in % (from the setting's target and from the hand sigma/tau); margins in % of the limit (in points for +-% rows).

## Points

| corner | setting | view | tau ps | sigma ps | sigma/tau | rms dev % | peak mV | I avg mA | I idle mA | run s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 27C 1.80V | 1 | schematic | 114.7 | 124.2 | 1.082 | 7.38 | 207.1 | 1.963 | 0.318 | - |
| tt 27C 1.80V | 1 | extracted | 281.9 | 383.2 | 1.359 | 11.55 | 222.1 | 1.608 | 0.321 | - |
| tt 27C 1.80V | 2 | schematic | 152.5 | 162.6 | 1.066 | 13.39 | 207.4 | 1.535 | 0.261 | - |
| tt 27C 1.80V | 2 | extracted | 398.7 | 451.5 | 1.132 | 10.66 | 226.2 | 1.775 | 0.263 | - |
| ss/hh -40C 1.62V | 1 | schematic | 149.3 | 208.3 | 1.395 | 10.57 | 101.6 | 0.739 | 0.249 | - |
| ss/hh -40C 1.62V | 1 | extracted | error: no stored run /work/main/build/sim/tb_shaper_pulse_out/ss_hh_m40C_1p62V_s1_lo1_p |||||||
| ss/hh -40C 1.62V | 2 | schematic | 197.0 | 196.1 | 0.996 | 13.89 | 137.5 | 0.709 | 0.195 | - |
| ss/hh -40C 1.62V | 2 | extracted | 496.5 | 152.2 | 0.307 | 9.49 | 49.3 | 0.638 | 0.201 | - |
| ff/ll 125C 1.98V | 1 | schematic | 94.5 | 109.4 | 1.158 | 12.01 | 296.1 | 3.580 | 0.648 | - |
| ff/ll 125C 1.98V | 1 | extracted | 231.0 | 348.5 | 1.509 | 12.14 | 305.2 | 2.274 | 0.669 | - |
| ff/ll 125C 1.98V | 2 | schematic | 129.6 | 213.6 | 1.648 | 11.53 | 281.4 | 3.024 | 0.574 | - |
| ff/ll 125C 1.98V | 2 | extracted | 336.8 | 410.9 | 1.220 | 8.99 | 317.5 | 2.318 | 0.595 | - |

## Notes

- Both views carry the same bench (TRIG high 1-7 ns, 50 ohm loads, LO 0.5 V per side at 1 GHz); a pulse whose envelope peaks in the last 2 ns of the 10 ns record is run again on a longer record (same trigger), which the slow extracted line needs at ss.
- out_peak is the larger of the I and Q runs' peaks (LO phase 0 and 90 degrees).
- supply_avg: the charge of the record plus, for the rest of the 100 ns period, the larger of the idle and end-of-record currents; an upper bound when the record ends before the shaper has settled (the extracted pulses end late), so the schematic-view report (30 ns record) is the reference for this row.
- dac_weight_error: tb_dac with the extracted dac_steer in place of the schematic one (the kit's _mm mismatch applies to extracted devices as to drawn ones); points = Monte Carlo runs. The shift is mostly systematic: with the extracted SA/SB wiring R the weight-4 cell carries 3.90 units instead of 4.00 (1.9997 with that R shorted), which the weight normalisation shows on the weight-1 cells.
- LO leakage, jitter and floating-select rows are not run on the extracted view yet.

## Disabled current (EN low)

- tt 27C 1.80V: schematic 0.008112 uA, extracted 0.008142 uA
- ss/hh -40C 1.62V: schematic 0.04007 uA, extracted 0.03868 uA
- ff/ll 125C 1.98V: schematic 0.2506 uA, extracted 0.2511 uA
