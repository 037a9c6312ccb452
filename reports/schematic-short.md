# Whole shaper, schematic view, short form

Pulse bench `ngspice/tb_shaper_pulse.spice` on `xschem/shaper.sch`; LO 1 GHz, 0.5 V per side from 50 ohm; output 50 ohm per side. Limits: out_peak >= 100 mV, envelope RMS <= 10 % of peak, sigma/tau within 7 % of the hand figure (tau measured from the D1..D5 drive edges).

| corner | set | LO phase | fault | tau ps | peak mV | fit RMS % | sigma/tau | verdict |
|---|---|---|---|---|---|---|---|---|
| tt 27C 1.80V | 0 | 0 |  | 102.2 | 197.6 | 7.37 | 1.221 | PASS |
| tt 27C 1.80V | 0 | 90 |  | 102.2 | 122.4 | 8.59 | 1.253 | FAIL: sigma |
| tt 27C 1.80V | 1 | 0 |  | 116.5 | 206.7 | 8.00 | 1.148 | PASS |
| tt 27C 1.80V | 1 | 90 |  | 116.5 | 134.9 | 7.94 | 1.245 | FAIL: sigma |
| tt 27C 1.80V | 2 | 0 |  | 142.0 | 203.7 | 8.24 | 1.074 | PASS |
| tt 27C 1.80V | 2 | 90 |  | 142.0 | 203.6 | 7.51 | 1.204 | PASS |
| tt 27C 1.80V | 3 | 0 |  | 193.3 | 181.1 | 9.15 | 1.200 | PASS |
| tt 27C 1.80V | 3 | 90 |  | 193.3 | 212.2 | 7.70 | 1.064 | FAIL: sigma |
| ss/hh -40C 1.62V | 0 | 0 |  | 134.7 | 89.4 | 11.77 | 1.316 | FAIL: peak, fit, sigma |
| ss/hh -40C 1.62V | 1 | 0 |  | 148.2 | 101.1 | 11.34 | 1.340 | FAIL: fit, sigma |
| ss/hh -40C 1.62V | 2 | 0 |  | 173.0 | 124.4 | 9.17 | 1.251 | FAIL: sigma |
| ss/hh -40C 1.62V | 3 | 0 |  | 241.3 | 112.2 | 13.23 | 1.093 | FAIL: fit |
| ff/ll 125C 1.98V | 0 | 0 |  | 82.7 | 292.1 | 5.96 | 1.219 | PASS |
| ff/ll 125C 1.98V | 1 | 0 |  | 93.2 | 296.0 | 6.23 | 1.210 | PASS |
| ff/ll 125C 1.98V | 2 | 0 |  | 112.4 | 292.9 | 7.05 | 1.236 | FAIL: sigma |
| ff/ll 125C 1.98V | 3 | 0 |  | 143.7 | 257.8 | 6.77 | 1.261 | FAIL: sigma |
| tt 27C 1.80V | 1 | 0 | tail_half | 116.5 | 100.8 | nan | 0.009 | caught |
| tt 27C 1.80V | 1 | 90 | tail_half | 116.5 | 69.5 | nan | 0.009 | caught |
| tt 27C 1.80V | 2 | 0 | dac_w4_as_2 | 142.0 | 119.4 | 6.41 | 1.381 | caught |
