# Layout of `shaper`

Written by `qushape layout|drc|lvs|pex` (src/qushape/verify/signoff.py) from the results in build/verify/; figures are measured by the runs, not typed.

## layout

```
layout /work/main/build/layout/shaper.gds
  bbox 346.42 x 336.41 um = 0.1165 mm2, limit 0.1 mm2 (spec row area): OVER by 0.0165 mm2 (16.5 % of the limit)
  18 top nets, 42 risers
  blocks: xtim 308 x 129, xrf 312 x 188, xwin 29 x 28, xdb 65 x 46, xcdec 35 x 130 (sum 0.1069 mm2)
  seconds: xtim 25.0, xrf 18.6, xwin 1.3, xdb 2.9, xcdec 0.6, assemble 14.9, total 63.6
```

## drc

```
klayout: 0 errors (18.5 s)
magic: 0 errors (63.4 s)
ring check:
  xtim/XL80: ring ok
  xtim/XL120: ring ok
  xtim/XL160: ring ok
  xtim/XL240: ring ok
DRC clean, ring ok (81.9 s + 2.5 s)
```

## lvs

```
LVS: Circuits match uniquely.; property errors: no; pins: equivalent; own black boxes: none -> ok (134.6 s, report /work/main/build/verify/lvs/lvs.report)
```

## pex

```
PEX /work/main/build/pex/shaper.spice (mode signal): 1796 devices, 45 R, 9879 C (34.3 s)
```
