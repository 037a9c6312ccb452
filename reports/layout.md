# Layout of `shaper`

Written by `qushape layout|drc|lvs|pex` (src/qushape/verify/signoff.py) from the results in build/verify/; figures are measured by the runs, not typed.

## layout

```
layout /work/wt-env/build/layout/shaper.gds
  bbox 349.67 x 336.41 um = 0.1176 mm2, limit 0.1 mm2 (spec row area): OVER by 0.0176 mm2 (17.6 % of the limit)
  18 top nets, 42 risers
  blocks: xtim 311 x 123, xrf 312 x 188, xwin 29 x 28, xdb 65 x 46, xcdec 35 x 130 (sum 0.1053 mm2)
  seconds: xtim 19.6, xrf 15.9, xwin 0.9, xdb 2.6, xcdec 0.5, assemble 12.3, total 52.1
```

## drc

```
klayout: 0 errors (22.8 s)
magic: 0 errors (53.8 s)
ring check:
  xtim/XL80: ring ok
  xtim/XL120: ring ok
  xtim/XL160: ring ok
  xtim/XL240: ring ok
DRC clean, ring ok (76.6 s + 1.7 s)
```

## lvs

```
LVS: Circuits match uniquely.; property errors: no; pins: equivalent; own black boxes: none -> ok (132.7 s, report /work/wt-env/build/verify/lvs/lvs.report)
```

## pex

```
PEX /work/wt-env/build/pex/shaper.spice (mode signal): 1796 devices, 45 R, 9948 C (36.9 s)
```
