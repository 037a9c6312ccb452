# Whole shaper, schematic view, short form

Pulse bench `ngspice/tb_shaper_pulse.spice` on `xschem/shaper.sch`; LO 1 GHz, 0.5 V per side from 50 ohm; output 50 ohm per side. Limits: out_peak >= 100 mV, envelope RMS <= 10 % of peak, sigma/tau within 7 % of the hand figure (tau measured from the D1..D5 drive edges).

| corner | set | LO phase | fault | tau ps | peak mV | fit RMS % | sigma/tau | verdict |
|---|---|---|---|---|---|---|---|---|
| tt 27C 1.80V | 0 | 0 |  | 69.4 | 119.7 | 8.09 | 1.405 | FAIL: sigma |
| tt 27C 1.80V | 1 | 0 |  | 112.3 | 204.8 | 8.01 | 1.135 | PASS |
| tt 27C 1.80V | 1 | 90 |  | 112.3 | 135.3 | 7.82 | 1.244 | FAIL: sigma |
| tt 27C 1.80V | 2 | 0 |  | 150.9 | 198.0 | 9.16 | 1.092 | PASS |
| tt 27C 1.80V | 3 | 0 |  | 214.8 | 204.4 | 6.94 | 1.213 | PASS |
| ss/hh -40C 1.62V | 0 | 0 |  | 94.6 | 76.4 | 10.83 | 0.937 | FAIL: peak, fit, sigma |
| ss/hh -40C 1.62V | 3 | 0 |  | 312.8 | 142.0 | 9.36 | 1.172 | PASS |
| ff/ll 125C 1.98V | 0 | 0 |  | 57.6 | 241.3 | 6.45 | 1.281 | FAIL: sigma |
| ff/ll 125C 1.98V | 3 | 0 |  | 146.6 | 232.0 | 6.68 | 1.253 | FAIL: sigma |
| tt 27C 1.80V | 1 | 0 | tail_half | 112.3 | 97.0 | nan | 0.009 | caught |
| tt 27C 1.80V | 1 | 90 | tail_half | 112.3 | 76.6 | nan | 0.009 | caught |
| tt 27C 1.80V | 2 | 0 | dac_w4_as_2 | 150.9 | 113.1 | 8.26 | 1.415 | caught |
