# Agreement: schematic view vs behavioural model

Written by `qushape agree --view schematic`. Pulse bench `ngspice/tb_shaper_pulse.spice` at tt 27C 1.80V, LO 0.5 V per side from 50 ohm, LO phase 0 at t = 0; the model runs on the same time grid with the LO phase the bench has at the transistor envelope centre. Model parameters: spec/design.yaml + hand analysis, not fitted.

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
