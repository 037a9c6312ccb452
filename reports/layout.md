# Layout of `shaper`

Written by `qushape layout|drc|lvs|pex` (src/qushape/verify/signoff.py) from the results in build/verify/; figures are measured by the runs, not typed.

## layout

```
layout /work/main/build/layout/shaper.gds
  bbox 367.42 x 336.41 um = 0.1236 mm2, limit 0.1 mm2 (spec row area): OVER by 0.0236 mm2 (23.6 % of the limit)
  18 top nets, 42 risers
  blocks: xtim 329 x 124, xrf 312 x 188, xwin 29 x 28, xdb 70 x 46, xcdec 35 x 130 (sum 0.1082 mm2)
  seconds: xtim 23.5, xrf 13.9, xwin 1.2, xdb 3.1, xcdec 0.5, assemble 13.7, total 56.2
```

## drc

```
klayout: 0 errors (19.7 s)
magic: 0 errors (57.5 s)
ring check:
  xtim/XL80: ring ok
  xtim/XL120: ring ok
  xtim/XL160: ring ok
  xtim/XL240: ring ok
DRC clean, ring ok (77.3 s + 2.1 s)
```

## lvs

```
LVS: Circuits match uniquely.; property errors: no; pins: equivalent; own black boxes: none -> ok (160.9 s, report /work/main/build/verify/lvs/lvs.report)
```

## pex

```
PEX /work/main/build/pex/shaper.spice (mode signal): 1857 devices, 43 R, 6254 C (39.2 s)
```
