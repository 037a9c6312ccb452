# Layout of `shaper`

Written by `qushape layout|drc|lvs|pex` (src/qushape/verify/signoff.py) from the results in build/verify/; figures are measured by the runs, not typed.

## layout

```
layout /work/main/build/layout/shaper.gds
  bbox 378.15 x 345.07 um = 0.1305 mm2, limit 0.1 mm2 (spec row area): OVER by 0.0305 mm2 (30.5 % of the limit)
  18 top nets, 42 risers
  blocks: xtim 304 x 138, xrf 312 x 188, xwin 29 x 28, xdb 70 x 46, xcdec 35 x 130 (sum 0.1095 mm2)
  seconds: xtim 25.7, xrf 14.7, xwin 1.1, xdb 2.9, xcdec 0.5, assemble 8.4, total 53.7
```

## drc

```
klayout: 0 errors (14.7 s)
magic: 0 errors (38.7 s)
ring check:
  xtim/XL80: ring ok
  xtim/XL120: ring ok
  xtim/XL160: ring ok
  xtim/XL240: ring ok
DRC clean, ring ok (53.4 s + 1.5 s)
```

## lvs

```
LVS: Circuits match uniquely.; property errors: no; pins: equivalent; own black boxes: none -> ok (69.3 s, report /work/main/build/verify/lvs/lvs.report)
```

## pex

```
PEX /work/main/build/pex/shaper.spice (mode signal): 1606 devices, 45 R, 6320 C (18.8 s)
```
