# qushape shaper: datasheet

Written by `qushape views` (SHORT FORM: one setting, tt tap delay only, 8 MC runs; run `qushape views` for the full sheet); do not edit by hand. Every figure and plot comes from a run made by that command, from reports/schematic.json and reports/extracted.json (the spec checks) or from reports/agree-*.md (`qushape agree`). Views beside it: views/shaper.sym, views/shaper.va (Verilog-A, design parameters), views/shaper.lef.

UWB Gaussian pulse shaper, SKY130 1.8 V: delay line of buffer taps (four settings 80, 120, 160, 240 ps), current-steering DAC weighted 1:2:4:2:1, double-balanced Gilbert mixer on an external differential LO of 0.5-2 GHz.

## Pins

| pin | direction |
|---|---|
| VDD | inout |
| VSS | inout |
| TRIG | in |
| SEL0 | in |
| SEL1 | in |
| EN | in |
| LOP | in |
| LON | in |
| OUTP | out |
| OUTN | out |

## Specification

| row | user figure | our limit | hand | schematic worst | extracted worst | margin |
|---|---|---|---|---|---|---|
| tap_delay | 80/120/160/240 ps +-30%, monotonic | 80/120/160/240 ps +-30%, monotonic | 28.33 % worst | 26.1 % from target (ff/ll 125C 1.98V set3: 177.4 ps of 240) | 82.97 % from target (ss/hh -40C 1.62V s2) FAIL | -53.0 % (extracted) |
| dac_weight_error | <= 2 % | <= 2 % | 0.4025 % | 0.739 % (tt 27C 1.80V MC 40 runs seed 7, cell 5) | 1.955 % (tt_mm 27C 1.80V, 40 runs seed 7, cell 1) | +2.2 % (extracted) |
| envelope_rms_dev | <= 10 % | <= 10 % | 7.037 % | 11.84 % (ss -40C 1.62V set1 ph0) FAIL | 14.78 % (ss/hh -40C 1.62V s1) FAIL | -47.8 % (extracted) |
| envelope_sigma | sigma = 1.095 tau, no tolerance | \|dev\| <= 7 % | 1.151 x tau | 21.36 % (ff -40C 1.98V set0 ph0 (sigma/tau 1.397)) FAIL | 42.02 % from hand sigma/tau (ss/hh -40C 1.62V s1) FAIL | -35.0 % (extracted) |
| out_peak | >= 100 mV | >= 100 mV | 257 mV | 57.88 mV (ss/hh -40C 1.62V set0 ph90) FAIL | 111.8 mV (ss/hh -40C 1.62V s1) | +11.8 % (extracted) |
| lo_leakage | <= -30 dB | <= -30 dB | -47.1 dB | -24.39 dB (tt 27C 1.80V MC 40 runs seed 7) FAIL | -36 dB (tt_mm MC 40 runs seed 7: 2.614 mV over 164.9 mV (tt 27C 1.80V s1)) | +6.0 % (extracted) |
| supply_avg | <= 2 mA | <= 2 mA | 0.5458 mA | 1.757 mA (ff/ll 125C 1.98V set0) | 1.533 mA (ff/ll 125C 1.98V s1) | +23.4 % (extracted) |
| float_select_current | <= 2 mA | <= 2 mA | 0.2517 mA | 0.9887 mA (ff/ll 125C 1.98V (open, pin 0.1 mV)) | 0.8058 mA (ff/ll 125C 1.98V (1 Mohm to mid-rail, pin 86 mV)) | +59.7 % (extracted) |
| disabled_current | <= 1 uA | <= 1 uA | 0.12 uA | 0.2511 uA (ff/hh 125C 1.98V (SEL low)) | 0.2019 uA (ff/ll 125C 1.98V) | +79.8 % (extracted) |
| jitter | <= 2 ps | <= 2 ps | 1.233 ps | 3.732 ps (tt 125C 1.62V) FAIL | not measured | -86.6 % (schematic) |
| area | <= 0.1 mm2 | <= 0.1 mm2 | 0.05538 mm2 | 0.1165 mm2 (346.4 x 336.4 um, layout bbox) FAIL | 0.1165 mm2 (346.4 x 336.4 um, layout bbox) FAIL | -16.5 % (layout) |
| agreement | <= 15 % | <= 15 % | 1.988 % | 16.3 % (reports/agree-schematic.md) FAIL | not run | -8.7 % (schematic) |

`not run`: that report file does not exist yet.

## Envelope per setting

Transistor: tail-current difference of the mixer in the whole-shaper pulse bench at tt 27C 1.80V (settings 1); model: the current the behavioural quad commutes (parameters from spec/design.yaml, not fitted).

![envelopes](img/envelopes.png)

## Output pulse and spectrum at 1 GHz LO

![pulse and spectrum](img/pulse_spectrum.png)

Figures of these tt runs against the model:

```
schematic (tt, LO 1 GHz) view vs behavioural model (limit 15 % on sigma and BW; fc reported)
set LO GHz |   sigma ps tr/model     d% |   fc GHz tr/model     d% |   BW GHz tr/model     d% | verdict
-------------------------------------------------------------------------------------------------------
  1      1 |    141.7/139.1        1.8 |   1.750/1.888       7.3 |   3.404/3.680       7.5 | PASS
worst sigma/BW difference: 7.5 % (limit 15 %); 1/1 cases pass
```

## Agreement over all settings and LO frequencies

From `reports/agree-schematic.md` (`qushape agree --view schematic`):

```
schematic view vs behavioural model (limit 15 % on sigma and BW; fc reported)
set LO GHz |   sigma ps tr/model     d% |   fc GHz tr/model     d% |   BW GHz tr/model     d% | verdict
-------------------------------------------------------------------------------------------------------
  0    0.5 |     97.8/92.8         5.5 |   2.524/2.350       7.4 |   4.517/4.369       3.4 | PASS
  0      1 |    105.3/92.8        13.5 |   3.021/2.901       4.1 |   5.283/5.470       3.4 | PASS
  0      2 |    104.2/92.8        12.4 |   3.289/3.277       0.4 |   5.439/6.216      12.5 | PASS
  1    0.5 |    137.3/139.1        1.3 |   1.506/1.796      16.2 |   2.933/3.503      16.3 | FAIL bw
  1      1 |    133.6/139.1        3.9 |   1.894/1.851       2.4 |   3.700/3.605       2.6 | PASS
  1      2 |    132.2/139.1        5.0 |   1.904/1.923       1.0 |   3.496/3.349       4.4 | PASS
  2    0.5 |    175.3/185.5        5.5 |   0.913/0.976       6.5 |   1.751/1.875       6.6 | PASS
  2      1 |    161.5/185.5       13.0 |   1.088/1.077       1.1 |   2.082/2.060       1.1 | PASS
  2      2 |    177.8/185.5        4.2 |   2.033/2.037       0.2 |   2.516/2.348       7.1 | PASS
  3    0.5 |    239.2/278.3       14.0 |   0.592/0.591       0.2 |   1.112/1.112       0.0 | PASS
  3      1 |    262.1/278.3        5.8 |   1.093/1.070       2.2 |   1.742/1.626       7.2 | PASS
  3      2 |    254.8/278.3        8.4 |   2.015/2.030       0.7 |   1.824/1.664       9.6 | PASS
worst sigma/BW difference: 16.3 % (limit 15 %); 11/12 cases pass
```

`qushape agree --view extracted`: not run.

## Tap delay over corners

Bench tb_tapdelay at tt 27C 1.80V.

![tap delay](img/tap_delay.png)

## DAC weight error (Monte Carlo)

Bench tb_dac, 8 runs, seed 7, tt with device mismatch.

![weight error](img/weight_error.png)

## Layout

![layout](img/layout.png)
