# Whole shaper, schematic view, short form

Pulse bench `ngspice/tb_shaper_pulse.spice` on `xschem/shaper.sch`; LO 1 GHz, 0.5 V per side from 50 ohm; output 50 ohm per side. Limits: out_peak >= 100 mV, envelope RMS <= 10 % of peak, sigma/tau within 7 % of the hand figure (tau measured from the D1..D5 drive edges).

| corner | set | LO phase | fault | tau ps | peak mV | fit RMS % | sigma/tau | verdict |
|---|---|---|---|---|---|---|---|---|
| tt 27C 1.80V | 0 | 0 |  | 73.1 | 137.4 | 7.30 | 1.347 | FAIL: sigma |
| tt 27C 1.80V | 1 | 0 |  | 113.3 | 203.6 | 7.96 | 1.113 | PASS |
| tt 27C 1.80V | 1 | 90 |  | 113.3 | 161.2 | 7.62 | 1.238 | FAIL: sigma |
| tt 27C 1.80V | 2 | 0 |  | 154.5 | 194.7 | 9.50 | 1.120 | PASS |
| tt 27C 1.80V | 3 | 0 |  | 225.3 | 224.7 | 7.27 | 1.201 | PASS |
| ss/hh -40C 1.62V | 0 | 0 |  | 100.0 | 75.7 | 12.20 | 1.048 | FAIL: peak, fit, sigma |
| ss/hh -40C 1.62V | 3 | 0 |  | 313.8 | 141.9 | 9.75 | 1.168 | PASS |
| ff/ll 125C 1.98V | 0 | 0 |  | 61.8 | 256.6 | 6.18 | 1.266 | FAIL: sigma |
| ff/ll 125C 1.98V | 3 | 0 |  | 165.0 | 303.0 | 7.17 | 1.226 | PASS |
| tt 27C 1.80V | 1 | 0 | tail_half | 113.3 | 93.9 | nan | 0.009 | caught |
| tt 27C 1.80V | 1 | 90 | tail_half | 113.3 | 91.5 | nan | 0.009 | caught |
| tt 27C 1.80V | 2 | 0 | dac_w4_as_2 | 154.5 | 111.9 | 9.02 | 1.440 | caught |
