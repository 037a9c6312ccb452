# Schematic view over corners

Written by `qushape sim corners` (run started 2026-12-16 06:06 UTC): 169 simulation points, 17.5 min with 5 parallel ngspice runs. Netlists from `xschem/` as they stood at the run; worst value over every point of the row's plan.

| row | user figure | our limit | hand | worst measured | at | margin | points | verdict |
|---|---|---|---|---|---|---|---|---|
| tap_delay | 80/120/160/240 ps +-30%, monotonic | 80/120/160/240 ps +-30%, monotonic | 28.33 % worst | 26.1 % from target | ff/ll 125C 1.98V set3: 177.4 ps of 240 | +3.9 % points | 51 | PASS |
| dac_weight_error | <= 2 % | <= 2 % | 0.4025 % | 0.739 % | tt 27C 1.80V MC 40 runs seed 7, cell 5 | +63.1 % of limit | 1 | PASS |
| envelope_rms_dev | <= 10 % | <= 10 % | 7.037 % | 11.84 % | ss -40C 1.62V set1 ph0 | -18.4 % of limit | 63 | FAIL |
| envelope_sigma | sigma = 1.095 tau, no tolerance | |dev| <= 7 % | 1.151 x tau | 21.36 % | ff -40C 1.98V set0 ph0 (sigma/tau 1.397) | -14.4 % points | 63 | FAIL |
| out_peak | >= 100 mV | >= 100 mV | 257 mV | 57.88 mV | ss/hh -40C 1.62V set0 ph90 | -42.1 % of limit | 63 | FAIL |
| lo_leakage | <= -30 dB | <= -30 dB | -44.28 dB | -24.39 dB | tt 27C 1.80V MC 40 runs seed 7 | -5.6 dB | 8 | FAIL |
| supply_avg | <= 2 mA | <= 2 mA | 0.5458 mA | 1.757 mA | ff/ll 125C 1.98V set0 | +12.2 % of limit | 20 | PASS |
| float_select_current | <= 2 mA | <= 2 mA | 0.2517 mA | 0.9887 mA | ff/ll 125C 1.98V (open, pin 0.1 mV) | +50.6 % of limit | 10 | PASS |
| disabled_current | <= 1 uA | <= 1 uA | 0.12 uA | 0.2511 uA | ff/hh 125C 1.98V (SEL low) | +74.9 % of limit | 21 | PASS |
| jitter | <= 2 ps | <= 2 ps | 1.233 ps | 3.732 ps | tt 125C 1.62V | -86.6 % of limit | 2 | FAIL |
| area | <= 0.1 mm2 | <= 0.1 mm2 | 0.05538 mm2 | - | - | - | - | from layout |
| agreement | <= 15 % | <= 15 % | 1.988 % | - | - | - | - | from agree |

## Details

- **tap_delay**: set0 (80 ps): 61.1..99.5 ps; set1 (120 ps): 92.0..146.7 ps; set2 (160 ps): 123.3..194.3 ps; set3 (240 ps): 177.4..291.2 ps
- **dac_weight_error**: per cell 0.67/0.51/0.22/0.41/0.74 %
- **envelope_rms_dev**: worst per setting set0: 11.4, set1: 11.8, set2: 9.6, set3: 11.6
- **envelope_sigma**: worst per setting set0: 21.4, set1: 15.2, set2: 10.6, set3: 7.32 % (sigma/tau against the hand figure)
- **out_peak**: worst per setting set0: 57.9, set1: 96.5, set2: 138, set3: 98
- **lo_leakage**: largest LO leak 4.544 mV of 40 runs, reference peak 75.4 mV (tt 27C 1.80V set0 ph90)
- **supply_avg**: at the worst point: operating point 0.993 mA, end of the 30 ns record 0.908 mA, charge of the record 106.2 pC
- **float_select_current**: largest instantaneous current while the open pin settles 1.48 mA
- **disabled_current**: -
- **jitter**: 20 edges; raw sigma of the noisy edges 29579.34 ps

## Corner plan

Plan (full form); corner = FET section_R/C section, temperature, supply. R/C `typ`: kit's nominal resistor/MIM; `hh`/`ll`: res_high_po and MIM high/low (qushape.sim.corners: the kit moves them only in ll/hh).
- tap_delay: `tb_tapdelay` (ctbv_timing, all four settings per run) at 51 corners: tt/ss/ff x -40/27/125 C x 1.62/1.8/1.98 V, and ss/tt/ff x hh/ll at the temperature and supply extremes.
- envelope_rms_dev, envelope_sigma, out_peak: whole-shaper pulse bench at 9 corners: tt/27/1.8 and for ss at 1.62 V and ff at 1.98 V, both temperature ends with typical and with hh (ss) / ll (ff) R/C. Why not all 27+: the pulse run costs ~1 min; the drive and the DAC current move monotonically with FET speed and supply (slowest: ss, 1.62 V; fastest: ff, 1.98 V), temperature is taken at both ends because the delay line inverts its temperature slope at low supply, and R/C high/low is paired with the FET corner it worsens. out_peak is the worst LO phase: |vout| repeats every 180 deg and every setting carries the same DAC current, so the lowest peak is the shortest pulse (setting 0) at its worst phase; setting 0 runs at 4 LO phases 45 deg apart (worst phase within 22.5 deg), settings 1-3 at one phase (their envelope figures do not depend on it; their peaks are in the minimum too).
- sigma/tau uses tau measured on the same run from the D1..D5 drive edges, (D5 rise - D1 rise)/4.
- dac_weight_error: `tb_dac`, tt_mm 27 C 1.8 V, 40 Monte Carlo runs, seed 7 (setseed + mc_source).
- lo_leakage: `tb_leak` (gilbert_rf, window open, no pulse), tt_mm 27 C 1.8 V, 40 runs, seed 7; largest LO amplitude of the runs over the smallest output peak (worst LO phase, any setting) of the whole shaper at tt/27/1.8.
- supply_avg: `tb_supply` = the whole-shaper pulse deck with a 2 GHz LO, 30 ns record on a 5 ps step, at 10 corners at 1.98 V, settings 0 and 3 (shortest and longest window); charge of the record plus, for the rest of the 100 ns period, the larger of the operating-point current and the current at the record's end.
- float_select_current: whole shaper, EN high, TRIG idle, LO at rest, SEL0/SEL1 undriven at 10 corners: (a) pin with only its pull-down and gate load, started at VDD/2, average over 10..20 ns; (b) pin 1 Mohm to VDD/2 (operating point). Worst of the two.
- disabled_current: whole shaper, EN driven low, TRIG low, LO at rest, SEL low and high, at 21 corners at 1.98 V (every FET corner and R/C pair at every temperature).
- jitter: `tb_jitter` (line 240 ps, trnoise sized from .noise) at tt/125 C/1.62 V: sigma over 20 edges of (noisy - noiseless) T5 edge times.
- area, agreement: from the layout and from `qushape agree`; not simulated here.
