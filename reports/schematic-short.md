# Whole shaper, schematic view, short form

Pulse bench `ngspice/tb_shaper_pulse.spice` on `xschem/shaper.sch`; LO 1 GHz, 0.5 V per side from 50 ohm; output 50 ohm per side. Limits: out_peak >= 100 mV, envelope RMS <= 10 % of peak, sigma/tau within 7 % of the hand figure (tau measured from the D1..D5 drive edges).

| corner | set | LO phase | fault | tau ps | peak mV | fit RMS % | sigma/tau | verdict |
|---|---|---|---|---|---|---|---|---|
| tt 27C 1.80V | 0 | 0 |  | 74.0 | 120.7 | 8.65 | 1.495 | FAIL: sigma |
| tt 27C 1.80V | 1 | 0 |  | 117.6 | 210.4 | 5.11 | 1.205 | PASS |
| tt 27C 1.80V | 1 | 90 |  | 117.6 | 166.3 | 6.06 | 1.260 | FAIL: sigma |
| tt 27C 1.80V | 2 | 0 |  | 157.4 | 206.5 | 6.60 | 1.140 | PASS |
| tt 27C 1.80V | 3 | 0 |  | 222.7 | 213.6 | 5.19 | 1.186 | PASS |
| ss/hh -40C 1.62V | 0 | 0 |  | 101.1 | 70.7 | 9.73 | 1.195 | FAIL: peak |
| ss/hh -40C 1.62V | 3 | 0 |  | 321.3 | 185.2 | 6.50 | 1.111 | PASS |
| ff/ll 125C 1.98V | 0 | 0 |  | 62.1 | 206.5 | 6.14 | 1.406 | FAIL: sigma |
| ff/ll 125C 1.98V | 3 | 0 |  | 154.8 | 260.7 | 4.35 | 1.248 | FAIL: sigma |
| tt 27C 1.80V | 1 | 0 | tail_half | 117.6 | 124.9 | nan | 0.009 | caught |
| tt 27C 1.80V | 1 | 90 | tail_half | 117.6 | 85.7 | nan | 0.009 | caught |
| tt 27C 1.80V | 2 | 0 | dac_w4_as_2 | 157.4 | 121.4 | 4.49 | 1.417 | caught |
