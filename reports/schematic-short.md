# Schematic view over corners (short form: the CI gate)

Written by `qushape sim check` (the gate) or `qushape sim corners --short` (run started 2026-12-17 11:21 UTC): 32 simulation points, 39.6 min with 2 parallel ngspice runs. Netlists from `xschem/` as they stood at the run. Every figure is judged by its row's limit (qushape.gates.judge); the worst is the figure with the least margin.

| row | user figure | our limit | hand | worst measured | at | margin | figures failing | verdict |
|---|---|---|---|---|---|---|---|---|
| tap_delay | 80/120/160/240 ps +-30%, monotonic | 80/120/160/240 ps +-30%, monotonic | 28.33 % worst | 150.7 ps | ff/ll 125C 1.98V set3 | -7.2 % points | 2/15 | FAIL |
| dac_weight_error | <= 2 % | <= 2 % | 0.4025 % | 1.063 % | ss/hh -40C 1.62V MC 40 runs seed 7 (cell 5; per cell 0.95/0.69/0.41/0.75/1.06 %) | +46.9 % of limit | 0/3 | PASS |
| envelope_rms_dev | <= 10 % | <= 10 % | 7.067 % | 11.77 % | ss/hh -40C 1.62V set0 LO worst (at LO source phase 133.07 deg) | -17.7 % of limit | 4/8 | FAIL |
| envelope_sigma | sigma = 1.095 tau, no tolerance | |dev| <= 7 % | 1.151 x tau | 31.33 % | tt 27C 1.80V set0 LO worst (sigma/tau 1.512 (tau 74.1 ps) at LO source phase 17.23 deg) | -24.3 % points | 6/8 | FAIL |
| out_peak | >= 100 mV | >= 100 mV | 257 mV | 43.78 mV | ss/hh -40C 1.62V set0 LO worst (worst at -20 deg from the LO zero at the envelope centre (11 runs); crest-aligned 70.1 mV) | -56.2 % of limit | 2/8 | FAIL |
| lo_leakage | <= -30 dB | <= -30 dB | -47.1 dB | -27.69 dB | ss/hh -40C 1.62V MC 40 runs seed 7 (largest leak 1.806 mV (run 14) over the worst-phase peak 43.8 mV (set0)) | -2.31 dB | 1/3 | FAIL |
| supply_avg | <= 2 mA | <= 2 mA | 0.5458 mA | 1.653 mA | ff/ll 125C 1.98V set0 (operating point 0.886 mA, record end 0.804 mA, record charge 103.3 pC) | +17.3 % of limit | 0/3 | PASS |
| float_select_current | <= 2 mA | <= 2 mA | 0.2517 mA | 1.133 mA | ff/ll 125C 1.98V open (largest instantaneous current 1.29 mA) | +43.3 % of limit | 0/18 | PASS |
| disabled_current | <= 1 uA | <= 1 uA | 0.12 uA | 0.2019 uA | ff/ll 125C 1.98V SEL low | +79.8 % of limit | 0/6 | PASS |
| jitter | <= 2 ps | <= 2 ps | 1.233 ps | 0.7522 ps | tt 125C 1.62V set3 | +62.4 % of limit | 0/1 | PASS |
| area | <= 0.1 mm2 | <= 0.1 mm2 | 0.05538 mm2 | - | - | - | - | from layout |
| agreement | <= 15 % | <= 15 % | 1.988 % | 38.61 % | ff/ll 125C 1.98V set3 BW, LO 1 GHz (model at the measured tau 154.8 ps) | -157 % of limit | 4/20 | FAIL |

## Planted faults

| fault | point | figures | verdict |
|---|---|---|---|
| tail_half | tb_shaper_pulse (worst LO phase search) tt_typ 27C 1.80V set1 LO 1 GHz FAULT tail_half | out_peak 93.03 (fails >= 100 mV) | caught |
| dac_w4_as_2 | tb_shaper_pulse (worst LO phase search) tt_typ 27C 1.80V set1 LO 1 GHz FAULT dac_w4_as_2 | envelope_rms_dev 10.87 (fails <= 10 %); envelope_sigma 29.44 (fails |dev| <= 7 %) | caught |

## Every figure

- **tap_delay** (80/120/160/240 ps +-30%, monotonic): set0: 58.0..95.7 ps; set1: 86.8..149.0 ps; set2: 114.7..205.5 ps; set3: 150.7..316.4 ps
  - tt 27C 1.80V set0: 70.34 ps ok (margin +17.9)
  - tt 27C 1.80V set1: 114.1 ps ok (margin +25)
  - tt 27C 1.80V set2: 154.1 ps ok (margin +26.3)
  - tt 27C 1.80V set3: 219.2 ps ok (margin +21.3)
  - tt 27C 1.80V monotonic: 40.08 ps ok (margin +40.1) 70.3/114.1/154.1/219.2 ps
  - ss/hh -40C 1.62V set0: 95.72 ps ok (margin +10.3)
  - ss/hh -40C 1.62V set1: 149 ps ok (margin +5.86)
  - ss/hh -40C 1.62V set2: 205.5 ps ok (margin +1.54)
  - ss/hh -40C 1.62V set3: 316.4 ps FAIL (margin -1.85)
  - ss/hh -40C 1.62V monotonic: 53.24 ps ok (margin +53.2) 95.7/149.0/205.5/316.4 ps
  - ff/ll 125C 1.98V set0: 57.96 ps ok (margin +2.45)
  - ff/ll 125C 1.98V set1: 86.76 ps ok (margin +2.3)
  - ff/ll 125C 1.98V set2: 114.7 ps ok (margin +1.67)
  - ff/ll 125C 1.98V set3: 150.7 ps FAIL (margin -7.2)
  - ff/ll 125C 1.98V monotonic: 27.91 ps ok (margin +27.9) 58.0/86.8/114.7/150.7 ps
- **dac_weight_error** (<= 2 %): largest cell error (1 sigma RMS) per corner
  - tt 27C 1.80V MC 40 runs seed 7: 0.6596 % ok (margin +67) cell 5; per cell 0.60/0.43/0.26/0.48/0.66 %
  - ss/hh -40C 1.62V MC 40 runs seed 7: 1.063 % ok (margin +46.9) cell 5; per cell 0.95/0.69/0.41/0.75/1.06 %
  - ff/ll 125C 1.98V MC 40 runs seed 7: 0.3956 % ok (margin +80.2) cell 5; per cell 0.36/0.26/0.15/0.29/0.40 %
- **envelope_rms_dev** (<= 10 %): worst over the LO phases of each search
  - tt 27C 1.80V set0 LO worst: 11.63 % FAIL (margin -16.3) at LO source phase 17.23 deg
  - tt 27C 1.80V set1 LO worst: 7.462 % ok (margin +25.4) at LO source phase 64.77 deg
  - tt 27C 1.80V set2 LO worst: 6.88 % ok (margin +31.2) at LO source phase 26.06 deg
  - tt 27C 1.80V set3 LO worst: 7.006 % ok (margin +29.9) at LO source phase 128.08 deg
  - ss/hh -40C 1.62V set0 LO worst: 11.77 % FAIL (margin -17.7) at LO source phase 133.07 deg
  - ss/hh -40C 1.62V set3 LO worst: 10.45 % FAIL (margin -4.5) at LO source phase 76.79 deg
  - ff/ll 125C 1.98V set0 LO worst: 10.84 % FAIL (margin -8.38) at LO source phase 143.42 deg
  - ff/ll 125C 1.98V set3 LO worst: 5.736 % ok (margin +42.6) at LO source phase 87.68 deg
- **envelope_sigma** (|dev| <= 7 %): sigma/tau against the hand figure, % (worst |dev| over the LO phases)
  - tt 27C 1.80V set0 LO worst: 31.33 % FAIL (margin -24.3) sigma/tau 1.512 (tau 74.1 ps) at LO source phase 17.23 deg
  - tt 27C 1.80V set1 LO worst: 10.12 % FAIL (margin -3.12) sigma/tau 1.268 (tau 117.6 ps) at LO source phase 74.77 deg
  - tt 27C 1.80V set2 LO worst: 4.834 % ok (margin +2.17) sigma/tau 1.207 (tau 157.4 ps) at LO source phase 36.06 deg
  - tt 27C 1.80V set3 LO worst: -5.185 % ok (margin +1.81) sigma/tau 1.092 (tau 222.7 ps) at LO source phase 48.08 deg
  - ss/hh -40C 1.62V set0 LO worst: 24.94 % FAIL (margin -17.9) sigma/tau 1.439 (tau 101.2 ps) at LO source phase 133.07 deg
  - ss/hh -40C 1.62V set3 LO worst: -17.06 % FAIL (margin -10.1) sigma/tau 0.955 (tau 321.3 ps) at LO source phase 76.79 deg
  - ff/ll 125C 1.98V set0 LO worst: 29.55 % FAIL (margin -22.6) sigma/tau 1.492 (tau 62.2 ps) at LO source phase 143.42 deg
  - ff/ll 125C 1.98V set3 LO worst: 8.487 % FAIL (margin -1.49) sigma/tau 1.249 (tau 154.8 ps) at LO source phase 0 deg
- **out_peak** (>= 100 mV): worst-phase / crest-aligned peak mV: tt 27C 1.80V set0: 75.3 worst / 97.3 crest; tt 27C 1.80V set1: 130.3 worst / 186.2 crest; tt 27C 1.80V set2: 175.0 worst / 206.1 crest; tt 27C 1.80V set3: 188.4 worst / 203.7 crest; ss/hh -40C 1.62V set0: 43.8 worst / 70.1 crest; ss/hh -40C 1.62V set3: 116.9 worst / 134.5 crest; ff/ll 125C 1.98V set0: 142.4 worst / 205.8 crest; ff/ll 125C 1.98V set3: 138.5 worst / 144.9 crest. Each search's worst phase on the whole shaper / on the replayed timing half, mV: tt 27C 1.80V set0 at 87.23 deg: 75.27 / 75.38; tt 27C 1.80V set1 at 69.77 deg: 130.33 / 130.29; tt 27C 1.80V set2 at 41.06 deg: 174.96 / 174.95; tt 27C 1.80V set3 at 148.08 deg: 188.35 / 188.37; ss/hh -40C 1.62V set0 at 68.07 deg: 43.84 / 43.78; ss/hh -40C 1.62V set3 at 116.79 deg: 116.90 / 116.90; ff/ll 125C 1.98V set0 at 153.42 deg: 142.44 / 142.52; ff/ll 125C 1.98V set3 at 87.68 deg: 138.53 / 138.53
  - tt 27C 1.80V set0 LO worst: 75.27 mV FAIL (margin -24.7) worst at +70 deg from the LO zero at the envelope centre (11 runs); crest-aligned 97.3 mV
  - tt 27C 1.80V set1 LO worst: 130.3 mV ok (margin +30.3) worst at -70 deg from the LO zero at the envelope centre (11 runs); crest-aligned 186.2 mV
  - tt 27C 1.80V set2 LO worst: 175 mV ok (margin +75) worst at -50 deg from the LO zero at the envelope centre (11 runs); crest-aligned 206.1 mV
  - tt 27C 1.80V set3 LO worst: 188.4 mV ok (margin +88.4) worst at -35 deg from the LO zero at the envelope centre (11 runs); crest-aligned 203.7 mV
  - ss/hh -40C 1.62V set0 LO worst: 43.78 mV FAIL (margin -56.2) worst at -20 deg from the LO zero at the envelope centre (11 runs); crest-aligned 70.1 mV
  - ss/hh -40C 1.62V set3 LO worst: 116.9 mV ok (margin +16.9) worst at -50 deg from the LO zero at the envelope centre (11 runs); crest-aligned 134.5 mV
  - ff/ll 125C 1.98V set0 LO worst: 142.4 mV ok (margin +42.4) worst at +25 deg from the LO zero at the envelope centre (11 runs); crest-aligned 205.8 mV
  - ff/ll 125C 1.98V set3 LO worst: 138.5 mV ok (margin +38.5) worst at +85 deg from the LO zero at the envelope centre (11 runs); crest-aligned 144.9 mV
- **lo_leakage** (<= -30 dB): largest LO amplitude of the runs over the smallest worst-phase peak at the same corner
  - tt 27C 1.80V MC 40 runs seed 7: -30.64 dB ok (margin +0.64) largest leak 2.211 mV (run 14) over the worst-phase peak 75.3 mV (set0)
  - ss/hh -40C 1.62V MC 40 runs seed 7: -27.69 dB FAIL (margin -2.31) largest leak 1.806 mV (run 14) over the worst-phase peak 43.8 mV (set0)
  - ff/ll 125C 1.98V MC 40 runs seed 7: -33.23 dB ok (margin +3.23) largest leak 3.022 mV (run 14) over the worst-phase peak 138.5 mV (set3)
- **supply_avg** (<= 2 mA): 
  - tt 27C 1.98V set0: 1.071 mA ok (margin +46.5) operating point 0.534 mA, record end 0.519 mA, record charge 69.7 pC
  - ss/hh -40C 1.98V set0: 0.812 mA ok (margin +59.4) operating point 0.433 mA, record end 0.434 mA, record charge 50.8 pC
  - ff/ll 125C 1.98V set0: 1.653 mA ok (margin +17.3) operating point 0.886 mA, record end 0.804 mA, record charge 103.3 pC
- **float_select_current** (<= 2 mA): supply current (mA) and each pin's headroom below its input's VT- (mV)
  - tt 27C 1.98V open: 0.8049 mA ok (margin +59.8) largest instantaneous current 0.95 mA
  - tt 27C 1.98V 1 Mohm to mid-rail: 0.5078 mA ok (margin +74.6)
  - tt 27C 1.98V pin SEL0 open: 426.1 mV ok (margin +426) pin at 0.0 mV, VT- 426 mV
  - tt 27C 1.98V pin SEL1 open: 426.1 mV ok (margin +426) pin at 0.0 mV, VT- 426 mV
  - tt 27C 1.98V pin SEL0 1 Mohm to mid-rail: 358.8 mV ok (margin +359) pin at 67.4 mV, VT- 426 mV
  - tt 27C 1.98V pin SEL1 1 Mohm to mid-rail: 358.8 mV ok (margin +359) pin at 67.4 mV, VT- 426 mV
  - ss/hh -40C 1.98V open: 0.6868 mA ok (margin +65.7) largest instantaneous current 0.86 mA
  - ss/hh -40C 1.98V 1 Mohm to mid-rail: 0.425 mA ok (margin +78.7)
  - ss/hh -40C 1.98V pin SEL0 open: 853.6 mV ok (margin +854) pin at 0.0 mV, VT- 854 mV
  - ss/hh -40C 1.98V pin SEL1 open: 853.6 mV ok (margin +854) pin at 0.0 mV, VT- 854 mV
  - ss/hh -40C 1.98V pin SEL0 1 Mohm to mid-rail: 797 mV ok (margin +797) pin at 56.6 mV, VT- 854 mV
  - ss/hh -40C 1.98V pin SEL1 1 Mohm to mid-rail: 797 mV ok (margin +797) pin at 56.6 mV, VT- 854 mV
  - ff/ll 125C 1.98V open: 1.133 mA ok (margin +43.3) largest instantaneous current 1.29 mA
  - ff/ll 125C 1.98V 1 Mohm to mid-rail: 0.8003 mA ok (margin +60)
  - ff/ll 125C 1.98V pin SEL0 open: 393.2 mV ok (margin +393) pin at 0.1 mV, VT- 393 mV
  - ff/ll 125C 1.98V pin SEL1 open: 393.2 mV ok (margin +393) pin at 0.1 mV, VT- 393 mV
  - ff/ll 125C 1.98V pin SEL0 1 Mohm to mid-rail: 307.3 mV ok (margin +307) pin at 86.0 mV, VT- 393 mV
  - ff/ll 125C 1.98V pin SEL1 1 Mohm to mid-rail: 307.3 mV ok (margin +307) pin at 86.0 mV, VT- 393 mV
- **disabled_current** (<= 1 uA): 
  - tt 27C 1.98V SEL low: 0.001479 uA ok (margin +99.9)
  - tt 27C 1.98V SEL high: 0.00146 uA ok (margin +99.9)
  - ss/hh -40C 1.98V SEL low: 0.0005631 uA ok (margin +99.9)
  - ss/hh -40C 1.98V SEL high: 0.0005759 uA ok (margin +99.9)
  - ff/ll 125C 1.98V SEL low: 0.2019 uA ok (margin +79.8)
  - ff/ll 125C 1.98V SEL high: 0.2001 uA ok (margin +80)
- **jitter** (<= 2 ps): 10 edges; noisy edges about the trigger grid 1.57 ps rms, noiseless edge drift 4.05 ps p-p
  - tt 125C 1.62V set3: 0.7522 ps ok (margin +62.4)
- **agreement** (<= 15 %): transistor vs behavioural model, % of the model's figure
  - tt 27C 1.80V set0 sigma, LO 1 GHz: 19.39 % FAIL (margin -29.3) design tau
  - tt 27C 1.80V set0 BW, LO 1 GHz: 14.81 % ok (margin +1.29) design tau
  - tt 27C 1.80V set1 sigma, LO 1 GHz: 1.852 % ok (margin +87.7) design tau
  - tt 27C 1.80V set1 BW, LO 1 GHz: 7.995 % ok (margin +46.7) design tau
  - tt 27C 1.80V set2 sigma, LO 1 GHz: 3.256 % ok (margin +78.3) design tau
  - tt 27C 1.80V set2 BW, LO 1 GHz: 2.273 % ok (margin +84.8) design tau
  - tt 27C 1.80V set3 sigma, LO 1 GHz: 5.115 % ok (margin +65.9) design tau
  - tt 27C 1.80V set3 BW, LO 1 GHz: 4.024 % ok (margin +73.2) design tau
  - ss/hh -40C 1.62V set0 sigma, LO 1 GHz: 3.065 % ok (margin +79.6) model at the measured tau 101.2 ps
  - ss/hh -40C 1.62V set0 BW, LO 1 GHz: 8.506 % ok (margin +43.3) model at the measured tau 101.2 ps
  - ss/hh -40C 1.62V set3 sigma, LO 1 GHz: 4.224 % ok (margin +71.8) model at the measured tau 321.3 ps
  - ss/hh -40C 1.62V set3 BW, LO 1 GHz: 6.459 % ok (margin +56.9) model at the measured tau 321.3 ps
  - ff/ll 125C 1.98V set0 sigma, LO 1 GHz: 21.42 % FAIL (margin -42.8) model at the measured tau 62.2 ps
  - ff/ll 125C 1.98V set0 BW, LO 1 GHz: 8.109 % ok (margin +45.9) model at the measured tau 62.2 ps
  - ff/ll 125C 1.98V set3 sigma, LO 1 GHz: 7.741 % ok (margin +48.4) model at the measured tau 154.8 ps
  - ff/ll 125C 1.98V set3 BW, LO 1 GHz: 38.61 % FAIL (margin -157) model at the measured tau 154.8 ps
  - tt 27C 1.80V set1 sigma, LO 0.5 GHz: 3.903 % ok (margin +74) design tau
  - tt 27C 1.80V set1 BW, LO 0.5 GHz: 19.57 % FAIL (margin -30.5) design tau
  - tt 27C 1.80V set1 sigma, LO 2 GHz: 2.537 % ok (margin +83.1) design tau
  - tt 27C 1.80V set1 BW, LO 2 GHz: 0.2042 % ok (margin +98.6) design tau

## Corner plan

Plan (short form (the CI gate: spec gate.corners, typical and the two extremes)); corner = FET section/R-C pair, temperature, supply. R/C `typ`: kit's nominal resistor/MIM; `hh`/`ll`: res_high_po and MIM high/low (qushape.sim.corners: the kit moves them only in ll/hh).
- tap_delay: `tb_tapdelay` (ctbv_timing, all four settings per run) at 3 corners; each setting against its target, and successive settings increasing.
- envelope_rms_dev, envelope_sigma, out_peak: whole-shaper pulse bench at tt 27C 1.80V, ss/hh -40C 1.62V, ff/ll 125C 1.98V (settings 0/3 at the extremes, every setting at typical). Worst LO phase by search (qushape.sim.phase, spec gate.lo_phase_search): a phase-0 run finds the envelope centre (mixer tail-current envelope); the LO zero is placed there and a 45-degree grid runs from it (the crest-aligned phase is on it, reported beside the worst), then +-20, +-10 and +-5 degrees around the worst so far. Each gated figure is the worst over every run of the search: lowest peak, largest RMS deviation, largest |sigma/tau - hand| (tau from the same run's D1..D5 drive edges, (D5 rise - D1 rise)/4). The RMS deviation is that of a Gaussian with amplitude and centre free and sigma held at the hand sigma/tau times that tau (docs/spec-review.md); the free fit's is reported beside it.
- planted faults (short form): mixer tail halved must fail out_peak, weight-4 cell as weight 2 must fail an envelope row, both at tt setting 1 with the search's coarse grid only (its lowest peak bounds the worst from above: a bound under the limit is a caught fault).
- dac_weight_error: `tb_dac`, Monte Carlo (kit _mm models) with the spec's runs and seed at each gate corner.
- lo_leakage: `tb_leak` (gilbert_rf, window open, no pulse), Monte Carlo with the spec's runs and seed at each gate corner; largest LO amplitude of the runs over the smallest worst-phase output peak (any setting) of the whole shaper at the same corner.
- supply_avg: `tb_supply` = the whole-shaper pulse deck with a 2 GHz LO, 30 ns record on a 5 ps step, at 3 corners at 1.98 V, setting 0 (it drew the most at every gate corner: s0/s3 1.07/0.78 mA tt, 0.81/0.56 ss/hh, 1.65/1.30 ff/ll on 2026-12-17; the full form runs both); charge of the record plus, for the rest of the 100 ns period, the larger of the operating-point current and the current at the record's end.
- float_select_current: whole shaper, EN high, TRIG idle, LO at rest, SEL0/SEL1 undriven at 3 corners: (a) pin with only its pull-down and gate load, started at VDD/2, average over 10..20 ns; (b) pin 1 Mohm to VDD/2 (operating point). Both gated, and in both each pin's settled voltage against the static falling threshold VT- of its input cell (ctrl_in alone at the same corner, input ramped VDD -> 0 over 200 us): the headroom in mV must be positive.
- disabled_current: whole shaper, EN driven low, TRIG low, LO at rest, SEL low and high, at 3 corners at 1.98 V.
- jitter: `tb_jitter` (line 240 ps, trrandom Gaussian sources sized from .noise, repeatable under setseed) at the spec's condition (tt/125 C/1.62 V): sigma over 10 edges of (noisy - noiseless) T5 edge times (noise held 5 ps: ~0.8 s of one core per ns of record).
- agreement: sigma and -10 dB BW of each pulse search's phase-0 run against the behavioural model at 1 GHz (typical: the model's design parameters; extremes: the model given the run's measured tap interval), and at the spec's other LOs at typical setting 1.
- area: from the layout; not simulated here.
