# Layout of `shaper`

Written by `qushape layout|drc|lvs|pex` (src/qushape/verify/signoff.py) from the results in build/verify/; figures are measured by the runs, not typed.

## layout

```
layout /work/main/build/layout/shaper.gds
  bbox 349.67 x 336.41 um = 0.1176 mm2, limit 0.1 mm2 (spec row area): OVER by 0.0176 mm2 (17.6 % of the limit)
  18 top nets, 42 risers
  blocks: xtim 311 x 123, xrf 312 x 188, xwin 29 x 28, xdb 70 x 46, xcdec 35 x 130 (sum 0.1056 mm2)
  seconds: xtim 18.8, xrf 14.3, xwin 1.0, xdb 2.6, xcdec 0.4, assemble 11.7, total 49.1
```

## drc

```
not run
```

## lvs

```
not run
```

## pex

```
PEX /work/main/build/pex/shaper.spice (mode signal): 1796 devices, 45 R, 6283 C (25.6 s)
```
