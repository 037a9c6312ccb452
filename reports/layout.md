# Layout of `shaper`

Written by `qushape layout|drc|lvs|pex` (src/qushape/verify/signoff.py) from the results in build/verify/; figures are measured by the runs, not typed.

## layout

```
layout /work/main/build/layout/shaper.gds
  bbox 349.67 x 336.41 um = 0.1176 mm2, limit 0.1 mm2 (spec row area): OVER by 0.0176 mm2 (17.6 % of the limit)
  18 top nets, 42 risers
  blocks: xtim 311 x 123, xrf 312 x 188, xwin 29 x 28, xdb 70 x 46, xcdec 35 x 130 (sum 0.1056 mm2)
  seconds: xtim 42.0, xrf 30.8, xwin 1.3, xdb 3.9, xcdec 0.7, assemble 17.2, total 96.4
```

## drc

```
klayout: 0 errors (22.1 s)
magic: 0 errors (65.5 s)
ring check:
  xtim/XL80: ring ok
  xtim/XL120: ring ok
  xtim/XL160: ring ok
  xtim/XL240: ring ok
DRC clean, ring ok (87.6 s + 2.5 s)
```

## lvs

```
LVS: Circuits match uniquely.; property errors: no; pins: equivalent; own black boxes: none -> ok (197.9 s, report /work/main/build/verify/lvs/lvs.report)
```

## pex

```
PEX /work/main/build/pex/shaper.spice (mode signal): 1796 devices, 45 R, 6283 C (35.4 s)
```
