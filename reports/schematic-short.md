# Whole shaper, schematic view, short form

Pulse bench `ngspice/tb_shaper_pulse.spice` on `xschem/shaper.sch`; LO 1 GHz, 0.5 V per side from 50 ohm; output 50 ohm per side. Limits: out_peak >= 100 mV, envelope RMS <= 10 % of peak, sigma/tau within 7 % of the hand figure (tau measured from the D1..D5 drive edges).

| corner | set | LO phase | fault | tau ps | peak mV | fit RMS % | sigma/tau | verdict |
|---|---|---|---|---|---|---|---|---|
| tt 27C 1.80V | 0 | 0 |  | 69.4 | 139.1 | 7.82 | 1.616 | FAIL: sigma |
| tt 27C 1.80V | 1 | 0 |  | 112.3 | 193.9 | 6.60 | 1.214 | PASS |
| tt 27C 1.80V | 1 | 90 |  | 112.3 | 174.0 | 6.17 | 1.292 | FAIL: sigma |
| tt 27C 1.80V | 2 | 0 |  | 150.9 | 197.0 | 7.51 | 1.213 | PASS |
| tt 27C 1.80V | 3 | 0 |  | 214.8 | 233.7 | 5.32 | 1.201 | PASS |
| ss/hh -40C 1.62V | 0 | 0 |  | 94.6 | 58.9 | 13.96 | 1.952 | FAIL: peak, fit, sigma |
| ss/hh -40C 1.62V | 3 | 0 |  | nan | 0.0 | nan | nan | FAIL: peak, fit, sigma |
| ff/ll 125C 1.98V | 0 | 0 |  | 57.6 | 189.8 | 7.14 | 1.537 | FAIL: sigma |
| ff/ll 125C 1.98V | 3 | 0 |  | 146.6 | 266.7 | 4.67 | 1.276 | FAIL: sigma |
| tt 27C 1.80V | 1 | 0 | tail_half | 112.3 | 100.4 | nan | 0.009 | caught |
| tt 27C 1.80V | 1 | 90 | tail_half | 112.3 | 99.7 | nan | 0.009 | caught |
| tt 27C 1.80V | 2 | 0 | dac_w4_as_2 | 150.9 | 128.8 | 6.26 | 1.492 | caught |
