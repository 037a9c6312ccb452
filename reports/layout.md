# Layout of `shaper`

Written by `qushape layout|drc|lvs|pex` (src/qushape/verify/signoff.py) from the results in build/verify/; figures are measured by the runs, not typed.

## layout

```
layout /work/wt-area/build/layout/shaper.gds
  bbox 343.26 x 345.07 um = 0.1185 mm2, limit 0.1 mm2 (spec row area): OVER by 0.0185 mm2 (18.5 % of the limit)
  18 top nets, 42 risers
  blocks: xtim 304 x 138, xrf 312 x 188, xwin 29 x 28, xdb 70 x 46, xcdec 35 x 130 (sum 0.1095 mm2)
  seconds: xtim 43.9, xrf 32.3, xwin 2.6, xdb 5.3, xcdec 0.8, assemble 21.0, total 106.7
```

## drc

```
klayout: 0 errors (32.7 s)
magic: 0 errors (79.1 s)
ring check:
  xtim/XL80: ring ok
  xtim/XL120: ring ok
  xtim/XL160: ring ok
  xtim/XL240: ring ok
DRC clean, ring ok (111.8 s + 2.9 s)
```

## lvs

```
LVS: Circuits match uniquely.; property errors: no; pins: equivalent; own black boxes: none -> ok (236.4 s, report /work/wt-area/build/verify/lvs/lvs.report)
```

## pex

```
PEX /work/wt-area/build/pex/shaper.spice (mode signal): 1606 devices, 45 R, 6669 C (41.2 s)
```
