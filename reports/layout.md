# Layout of `shaper`

Written by `qushape layout|drc|lvs|pex` (src/qushape/verify/signoff.py) from the results in build/verify/; figures are measured by the runs, not typed.

## layout

```
layout /work/main/build/layout/shaper.gds
  bbox 428.56 x 351.38 um = 0.1506 mm2, limit 0.1 mm2 (spec row area): OVER by 0.0506 mm2 (50.6 % of the limit)
  18 top nets, 42 risers
  blocks: xtim 355 x 145, xrf 312 x 188, xwin 29 x 28, xdb 70 x 46, xcdec 35 x 130 (sum 0.1187 mm2)
  seconds: xtim 26.6, xrf 20.4, xwin 1.8, xdb 4.3, xcdec 0.8, assemble 12.1, total 66.3
```

## drc

```
klayout: 0 errors (21.5 s)
magic: 0 errors (80.6 s)
ring check:
  xtim/XL80: ring ok
  xtim/XL120: ring ok
  xtim/XL160: ring ok
  xtim/XL240: ring ok
DRC clean, ring ok (102.2 s + 3.6 s)
```

## lvs

```
LVS: Circuits match uniquely.; property errors: no; pins: equivalent; own black boxes: none -> ok (122.6 s, report /work/main/build/verify/lvs/lvs.report)
```

## pex

```
PEX /work/main/build/pex/shaper.spice (mode signal): 1698 devices, 44 R, 6655 C (32.9 s)
```
