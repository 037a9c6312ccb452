# Whole shaper, schematic view, short form

Pulse bench `ngspice/tb_shaper_pulse.spice` on `xschem/shaper.sch`; LO 1 GHz, 0.5 V per side from 50 ohm; output 50 ohm per side. Limits: out_peak >= 100 mV, envelope RMS <= 10 % of peak, sigma/tau within 7 % of the hand figure (tau measured from the D1..D5 drive edges).

| corner | set | LO phase | fault | tau ps | peak mV | fit RMS % | sigma/tau | verdict |
|---|---|---|---|---|---|---|---|---|
| tt 27C 1.80V | 0 | 0 |  | 76.1 | 138.6 | 8.34 | 1.384 | FAIL: sigma |
| tt 27C 1.80V | 0 | 90 |  | 76.1 | 75.4 | 8.68 | 1.246 | FAIL: peak, sigma |
| tt 27C 1.80V | 1 | 0 |  | 113.4 | 206.9 | 7.79 | 1.178 | PASS |
| tt 27C 1.80V | 1 | 90 |  | 113.4 | 131.4 | 8.22 | 1.251 | FAIL: sigma |
| tt 27C 1.80V | 2 | 0 |  | 149.8 | 202.0 | 8.72 | 1.078 | PASS |
| tt 27C 1.80V | 2 | 90 |  | 149.8 | 206.6 | 7.64 | 1.191 | PASS |
| tt 27C 1.80V | 3 | 0 |  | 215.8 | 174.3 | 7.22 | 1.214 | PASS |
| tt 27C 1.80V | 3 | 90 |  | 215.8 | 211.0 | 8.41 | 1.024 | FAIL: sigma |
| ss/hh -40C 1.62V | 0 | 0 |  | 101.7 | 93.7 | 10.79 | 0.964 | FAIL: peak, fit, sigma |
| ss/hh -40C 1.62V | 1 | 0 |  | 148.4 | 101.5 | 11.59 | 1.327 | FAIL: fit, sigma |
| ss/hh -40C 1.62V | 2 | 0 |  | 195.2 | 138.4 | 9.60 | 1.152 | PASS |
| ss/hh -40C 1.62V | 3 | 0 |  | 291.8 | 98.0 | 9.98 | 1.158 | FAIL: peak |
| ff/ll 125C 1.98V | 0 | 0 |  | 62.7 | 257.3 | 6.37 | 1.263 | FAIL: sigma |
| ff/ll 125C 1.98V | 1 | 0 |  | 93.0 | 296.0 | 6.20 | 1.209 | PASS |
| ff/ll 125C 1.98V | 2 | 0 |  | 125.8 | 285.2 | 7.06 | 1.260 | FAIL: sigma |
| ff/ll 125C 1.98V | 3 | 0 |  | 177.8 | 311.4 | 7.33 | 1.229 | PASS |
| tt 27C 1.80V | 1 | 0 | tail_half | 113.4 | 106.2 | nan | 0.009 | caught |
| tt 27C 1.80V | 1 | 90 | tail_half | 113.4 | 63.7 | nan | 0.009 | caught |
| tt 27C 1.80V | 2 | 0 | dac_w4_as_2 | 149.8 | 117.5 | 7.00 | 1.398 | caught |
