# Whole shaper, schematic view, short form

Pulse bench `ngspice/tb_shaper_pulse.spice` on `xschem/shaper.sch`; LO 1 GHz, 0.5 V per side from 50 ohm; output 50 ohm per side. Limits: out_peak >= 100 mV, envelope RMS <= 10 % of peak, sigma/tau within 7 % of the hand figure (tau measured from the D1..D5 drive edges).

| corner | set | LO phase | fault | tau ps | peak mV | fit RMS % | sigma/tau | verdict |
|---|---|---|---|---|---|---|---|---|
| tt 27C 1.80V | 0 | 0 |  | 74.0 | 154.5 | 7.99 | 1.198 | PASS |
| tt 27C 1.80V | 1 | 0 |  | 117.6 | 201.7 | 7.34 | 1.199 | PASS |
| tt 27C 1.80V | 1 | 90 |  | 117.6 | 122.1 | 7.94 | 1.189 | PASS |
| tt 27C 1.80V | 2 | 0 |  | 157.4 | 205.7 | 8.45 | 1.062 | FAIL: sigma |
| tt 27C 1.80V | 3 | 0 |  | 222.7 | 174.1 | 7.37 | 1.191 | PASS |
| ss/hh -40C 1.62V | 0 | 0 |  | nan | 0.0 | nan | nan | FAIL: peak, fit, sigma |
| ss/hh -40C 1.62V | 3 | 0 |  | 321.3 | 144.9 | 9.25 | 1.155 | PASS |
| ff/ll 125C 1.98V | 0 | 0 |  | 62.1 | 244.3 | 4.95 | 1.173 | PASS |
| ff/ll 125C 1.98V | 3 | 0 |  | 154.8 | 249.6 | 6.64 | 1.226 | PASS |
| tt 27C 1.80V | 1 | 0 | tail_half | 117.6 | 109.0 | nan | 0.009 | caught |
| tt 27C 1.80V | 1 | 90 | tail_half | 117.6 | 62.0 | nan | 0.009 | caught |
| tt 27C 1.80V | 2 | 0 | dac_w4_as_2 | 157.4 | 121.5 | 6.20 | 1.373 | caught |
