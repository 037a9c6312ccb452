# Whole shaper, schematic view, short form

Pulse bench `ngspice/tb_shaper_pulse.spice` on `xschem/shaper.sch`; LO 1 GHz, 0.5 V per side from 50 ohm; output 50 ohm per side. Limits: out_peak >= 100 mV, envelope RMS <= 10 % of peak, sigma/tau within 7 % of the hand figure (tau measured from the D1..D5 drive edges).

| corner | set | LO phase | fault | tau ps | peak mV | fit RMS % | sigma/tau | verdict |
|---|---|---|---|---|---|---|---|---|
| tt 27C 1.80V | 0 | 0 |  | 79.7 | 0.3 | nan | 0.013 | FAIL: peak, fit, sigma |
| tt 27C 1.80V | 0 | 90 |  | 79.7 | 0.2 | nan | 0.013 | FAIL: peak, fit, sigma |
| tt 27C 1.80V | 1 | 0 |  | 106.2 | 148.7 | 9.66 | 1.309 | FAIL: sigma |
| tt 27C 1.80V | 1 | 90 |  | 106.2 | 115.4 | 9.20 | 1.399 | FAIL: sigma |
| tt 27C 1.80V | 2 | 0 |  | 142.2 | 191.9 | 8.97 | 1.138 | PASS |
| tt 27C 1.80V | 2 | 90 |  | 142.2 | 206.7 | 8.06 | 1.162 | PASS |
| tt 27C 1.80V | 3 | 0 |  | 227.4 | 245.2 | 8.11 | 1.210 | PASS |
| tt 27C 1.80V | 3 | 90 |  | 227.4 | 201.7 | 8.52 | 1.078 | PASS |
| ss/hh -40C 1.62V | 0 | 0 |  | 116.9 | 0.1 | nan | 0.009 | FAIL: peak, fit, sigma |
| ss/hh -40C 1.62V | 1 | 0 |  | 151.8 | 27.2 | 19.71 | 2.008 | FAIL: peak, fit, sigma |
| ss/hh -40C 1.62V | 2 | 0 |  | 210.6 | 119.5 | 11.94 | 1.109 | FAIL: fit |
| ss/hh -40C 1.62V | 3 | 0 |  | 353.8 | 114.8 | 11.89 | 1.163 | FAIL: fit |
| ff/ll 125C 1.98V | 0 | 0 |  | 65.9 | 7.4 | 17.93 | 2.299 | FAIL: peak, fit, sigma |
| ff/ll 125C 1.98V | 1 | 0 |  | 89.1 | 268.9 | 5.79 | 1.288 | FAIL: sigma |
| ff/ll 125C 1.98V | 2 | 0 |  | 125.5 | 269.5 | 6.14 | 1.289 | FAIL: sigma |
| ff/ll 125C 1.98V | 3 | 0 |  | 274.4 | 323.3 | 7.94 | 1.231 | PASS |
| tt 27C 1.80V | 1 | 0 | tail_half | 106.2 | 73.2 | nan | 0.009 | caught |
| tt 27C 1.80V | 1 | 90 | tail_half | 106.2 | 52.0 | nan | 0.009 | caught |
