# Layout of `shaper`

Written by `qushape layout|drc|lvs|pex` (src/qushape/verify/signoff.py) from the results in build/verify/; figures are measured by the runs, not typed.

## layout

```
layout /work/wt-jitter/build/layout/shaper.gds
  bbox 385.06 x 355.68 um = 0.1370 mm2, limit 0.1 mm2 (spec row area): OVER by 0.0370 mm2 (37.0 % of the limit)
  18 top nets, 42 risers
  blocks: xtim 311 x 149, xrf 312 x 188, xwin 29 x 28, xdb 70 x 46, xcdec 35 x 130 (sum 0.1137 mm2)
  seconds: xtim 44.5, xrf 27.9, xwin 2.7, xdb 6.0, xcdec 1.7, assemble 17.6, total 101.0
```

## drc

```
klayout: 0 errors (34.8 s)
magic: 0 errors (71.3 s)
ring check:
  xtim/XL80: ring ok
  xtim/XL120: ring ok
  xtim/XL160: ring ok
  xtim/XL240: ring ok
DRC clean, ring ok (106.1 s + 3.3 s)
```

## lvs

```
LVS: Circuits match uniquely.; property errors: no; pins: equivalent; own black boxes: none -> ok (174.9 s, report /work/wt-jitter/build/verify/lvs/lvs.report)
```

## pex

```
not run
```
