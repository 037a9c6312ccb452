# Layout of `shaper`

Written by `qushape layout|drc|lvs|pex` (src/qushape/verify/signoff.py) from the results in build/verify/; figures are measured by the runs, not typed.

## layout

```
layout /work/main/build/layout/shaper.gds
  bbox 350.17 x 355.68 um = 0.1245 mm2, limit 0.1 mm2 (spec row area): OVER by 0.0245 mm2 (24.5 % of the limit)
  18 top nets, 42 risers
  blocks: xtim 311 x 149, xrf 312 x 188, xwin 29 x 28, xdb 70 x 46, xcdec 35 x 130 (sum 0.1137 mm2)
  seconds: xtim 33.0, xrf 25.1, xwin 1.9, xdb 3.9, xcdec 0.8, assemble 19.2, total 84.6
```

## drc

```
klayout: 0 errors (25.8 s)
magic: 0 errors (65.5 s)
ring check:
  xtim/XL80: ring ok
  xtim/XL120: ring ok
  xtim/XL160: ring ok
  xtim/XL240: ring ok
DRC clean, ring ok (91.3 s + 2.4 s)
```

## lvs

```
LVS: Circuits match uniquely.; property errors: no; pins: equivalent; own black boxes: none -> ok (155.3 s, report /work/main/build/verify/lvs/lvs.report)
```

## pex

```
PEX /work/main/build/pex/shaper.spice (mode signal): 1618 devices, 46 R, 6707 C (30.5 s)
```
