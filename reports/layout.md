# Layout of `shaper`

Written by `qushape layout|drc|lvs|pex` (src/qushape/verify/signoff.py) from the results in build/verify/; figures are measured by the runs, not typed.

## layout

```
layout /work/main/build/layout/shaper.gds
  bbox 346.42 x 336.41 um = 0.1165 mm2, limit 0.1 mm2 (spec row area): OVER by 0.0165 mm2 (16.5 % of limit)
  18 top nets, 42 risers
  blocks: xtim 308 x 129, xrf 312 x 188, xwin 29 x 28, xdb 65 x 46, xcdec 35 x 130 (sum 0.1069 mm2)
  seconds: xtim 40.7, xrf 29.2, xwin 2.1, xdb 4.1, xcdec 0.9, assemble 22.8, total 100.2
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
PEX /work/main/build/pex/shaper.spice (mode signal): 1796 devices, 45 R, 9879 C (50.0 s)
```
