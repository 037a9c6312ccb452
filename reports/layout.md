# Layout of `shaper`

Written by `qushape layout|drc|lvs|pex` (src/qushape/verify/signoff.py) from the results in build/verify/; figures are measured by the runs, not typed.

## layout

```
layout /work/main/build/layout/shaper.gds
  bbox 349.67 x 336.41 um = 0.1176 mm2, limit 0.1 mm2 (spec row area): OVER by 0.0176 mm2 (17.6 % of the limit)
  18 top nets, 42 risers
  blocks: xtim 311 x 123, xrf 312 x 188, xwin 29 x 28, xdb 70 x 46, xcdec 35 x 130 (sum 0.1056 mm2)
  seconds: xtim 34.5, xrf 25.7, xwin 2.0, xdb 4.6, xcdec 0.8, assemble 20.8, total 88.9
```

## drc

```
klayout: 0 errors (28.4 s)
magic: 0 errors (85.6 s)
ring check:
  xtim/XL80: ring ok
  xtim/XL120: ring ok
  xtim/XL160: ring ok
  xtim/XL240: ring ok
DRC clean, ring ok (114.0 s + 3.0 s)
```

## lvs

```
LVS: Circuits match uniquely.; property errors: no; pins: equivalent; own black boxes: none -> ok (246.9 s, report /work/main/build/verify/lvs/lvs.report)
```

## pex

```
PEX /work/main/build/pex/shaper.spice (mode signal): 1618 devices, 46 R, 6707 C (30.5 s)
```
