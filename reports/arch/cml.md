# Candidate C: open-loop CML delay line (qushape.arch.cml)

Bench: `ngspice/arch_cml.spice` around the xschem netlist of `xschem/cml_core.sch` (cml_bias + four
cml_line of 6 cml_cell + 1 dummy, each tap through cml2cmos). Ideal: supply, EN/ENB, one-hot selects,
the complementary trigger TRIGP/TRIGN (50 ps edges), tap loads (capacitors). Everything in the blocks is
kit devices. Tap delay = (T5 - T0)/5 at VDD/2 on the converter outputs; one setting per deck (the
unselected lines are unbiased and left out).

Design: RL = 8 um res_high_po_0p35 on every line (hand 9.97 kohm), swing = 23.9 % of VDD (431 mV at nominal) from the replica, MOS cap per line s0 0.42x0.53, s1 1x0.98, s2 2x0.87, s3 3.5x0.92 um.

## (a) Tap delay over full_plan() (51 points)

| setting | load | tt | min (corner) | max (corner) | max/min (allowed) | margin -30/+30 % centred on tt | worst interval vs its mean | hand delay R C ln2 | hand ext. factor (C_wire 3/5/7 fF) | ext. tt vs target (5 fF) | ext. tt vs target (x1.25, present line) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 (80) | 23 fF | 47.3 | 38.2 (tt/ll -40C 1.98V) | 61.0 (ff/hh 125C 1.62V) | 1.598 (1.857) | +10.7 / +1.1 % | 6.6 % | 47.0 | 1.44/1.74/2.03 | +2.7 % | -26.2 % |
| 1 (120) | 23 fF | 85.8 | 68.1 (ss/ll -40C 1.98V) | 111.3 (ff/hh 125C 1.62V) | 1.635 (1.857) | +9.3 / +0.4 % | 4.4 % | 89.2 | 1.23/1.39/1.54 | -0.8 % | -10.8 % |
| 2 (160) | 23 fF | 126.9 | 100.6 (ss/ll -40C 1.98V) | 163.7 (ff/hh 125C 1.62V) | 1.627 (1.857) | +9.3 / +1.0 % | 4.0 % | 131.6 | 1.16/1.26/1.37 | +0.1 % | -1.1 % |
| 3 (240) | 23 fF | 206.0 | 163.8 (ss/ll -40C 1.98V) | 264.0 (ff/hh 125C 1.62V) | 1.612 (1.857) | +9.5 / +1.8 % | 4.1 % | 214.2 | 1.10/1.16/1.23 | -0.3 % | +7.0 % |
| 0 (80) | 58 fF | 47.3 | 38.2 (tt/ll -40C 1.98V) | 61.0 (ff/hh 125C 1.62V) | 1.598 (1.857) | +10.7 / +1.1 % | 6.6 % | 47.0 | 1.44/1.74/2.03 | +2.7 % | -26.2 % |
| 1 (120) | 58 fF | 85.8 | 68.1 (ss/ll -40C 1.98V) | 111.3 (ff/hh 125C 1.62V) | 1.635 (1.857) | +9.3 / +0.4 % | 4.4 % | 89.2 | 1.23/1.39/1.54 | -0.8 % | -10.8 % |
| 2 (160) | 58 fF | 126.9 | 100.6 (ss/ll -40C 1.98V) | 163.7 (ff/hh 125C 1.62V) | 1.627 (1.857) | +9.3 / +1.0 % | 4.0 % | 131.6 | 1.16/1.26/1.37 | +0.1 % | -1.1 % |
| 3 (240) | 58 fF | 206.0 | 163.8 (ss/ll -40C 1.98V) | 264.0 (ff/hh 125C 1.62V) | 1.612 (1.857) | +9.5 / +1.8 % | 4.1 % | 214.2 | 1.10/1.16/1.23 | -0.3 % | +7.0 % |

Hand R-only spread: 1.435 (hh/ll +-14 %, +8 % over -40..125 C). Monotonic at every point: yes.


Diagnostic, setting 0, 23 fF: the swing from the VDD divider against an ideal VREF = VDD - 431 mV (tt):

| corner | divider | fixed swing |
|---|---|---|
| tt -40C 1.62V | 46.3 | 44.9 |
| tt -40C 1.80V | 44.7 | 44.3 |
| tt -40C 1.98V | 43.4 | 43.8 |
| tt 125C 1.62V | 53.9 | 52.1 |
| tt 125C 1.80V | 52.0 | 51.4 |
| tt 125C 1.98V | 50.4 | 50.8 |

## (b) Static supply current of the core (selected line + its converters + bias), mA

| corner | per setting 0/1/2/3 | core (worst setting) | chip estimate = 1.63 - 0.58 (present line) + core | limit 2 mA: margin |
|---|---|---|---|---|
| tt -40C 1.98V | 0.826/0.826/0.826/0.826 | 0.826 | 1.88 | +0.12 mA |
| tt 125C 1.98V | 0.760/0.760/0.760/0.760 | 0.760 | 1.81 | +0.19 mA |
| ss -40C 1.98V | 0.818/0.818/0.818/0.818 | 0.818 | 1.87 | +0.13 mA |
| ss 125C 1.98V | 0.755/0.755/0.755/0.755 | 0.755 | 1.81 | +0.19 mA |
| ff -40C 1.98V | 0.833/0.833/0.833/0.833 | 0.833 | 1.88 | +0.12 mA |
| ff 125C 1.98V | 0.765/0.765/0.765/0.765 | 0.765 | 1.81 | +0.19 mA |
| ff/ll 125C 1.98V | 0.884/0.884/0.884/0.884 | 0.884 | 1.93 | +0.07 mA |

Hand at nominal: cells 7 x 43 uA + converters 6 x 1.19 cell = 0.610 mA + bias (~0.06 mA). All settings draw the same (one RL). The dynamic part (converter inverters into 58 fF, 12 edges per pulse at 10 MHz) is ~0.01 mA.

## (c) Jitter

Hand at tt 125C 1.62V set3: sqrt(2kT/C)/(swing/RC) per cell x sqrt(6 cells) = 1.16 ps (limit 2 ps; present line 0.78 ps measured).

Transient check at tt 125C 1.62V set3: **2.72 ps** rms of T5 (noisy - noiseless, 20 edges 4 ns apart, setseed 7). Sources (trrandom, white, 2 ps step): 4kT/R across every load, 4kT gm (gamma 1, gm 0.304 mS: the larger of tail and on pair device at the operating point) across every tail and pair device of the 7 cells; converters and bias noiseless. Sized by hand, not from .noise (conservative: gamma 1, and the pair devices carry that noise at all times).

## (d) Mismatch: Monte Carlo at nominal with mismatch

Seed 12, 8 runs per setting (setseed + mc_source).

| setting | mean tap | sigma of tap over runs | sigma of an interval about its run's mean | worst interval |
|---|---|---|---|---|
| 0 | 50.1 ps | 19.41 % | 56.84 % | 124.92 % |
| 1 | 87.9 ps | 11.61 % | 34.20 % | 79.93 % |
| 2 | 128.3 ps | 8.63 % | 26.85 % | 63.12 % |
| 3 | 206.4 ps | 6.44 % | 22.02 % | 49.31 % |

## (e) Disabled current, LO, pins

- EN low, tt -40C 1.98V: 0.8 nA (core: bias + four lines; limit 1 uA for the chip)
- EN low, tt 125C 1.98V: 79.8 nA (core: bias + four lines; limit 1 uA for the chip)
- EN low, ss -40C 1.98V: 0.8 nA (core: bias + four lines; limit 1 uA for the chip)
- EN low, ss 125C 1.98V: 21.1 nA (core: bias + four lines; limit 1 uA for the chip)
- EN low, ff -40C 1.98V: 1.0 nA (core: bias + four lines; limit 1 uA for the chip)
- EN low, ff 125C 1.98V: 347.5 nA (core: bias + four lines; limit 1 uA for the chip)
- No LO needed (open loop, no reference); no pin added (TRIGP/TRIGN are the mux's internal NAND/INV pair).

## (f) Area (hand)

Resistors 1076 um2 + devices 1116 um2 = 2192 um2, x 2.5 routing = 0.0055 mm2 (the whole chip's limit is 0.1 mm2).


## Weak points (this study's view)

- Spread is set by res_high_po: max/min up to 1.635 (allowed 1.857); slowest ff/hh 125C 1.62V, fastest ss/ll -40C 1.98V. Centred on tt the margins are +9.3 / +0.4 % (setting 1); centred so that both sides are equal they would be +5.9 % each.
- Setting 0's CML nodes carry only ~6.8 fF, so the layout's wiring C moves it most: 3/5/7 fF of wiring put its extracted tt at -15 / +3 / +20 % of 80 ps: the centring error left exceeds the corner margin unless the wiring is known to ~1 fF (or setting 0 gets more C and current).
- Mismatch: each tap's converter adds its own latency (TRIG->T0 ~0.4 ns at tt, mostly the converter) and mismatch scatters it: sigma of an interval 57 % of the tap at setting 0, 22 % at setting 3 (8 runs). The CML crossings scatter too, but less (one run of setting 0 with an earlier converter: crossing intervals 52-62 ps, its converter outputs' far wider): a converter whose timing is decided at its input (a regenerative comparator) is what this candidate lacks.
- Static current: the core draws 0.88 mA at ff/ll 125C 1.98V at every setting (CML is class A); chip estimate 1.93 mA against 2 mA.
- Jitter: 2.72 ps in the transient check (conservative sources) against 1.16 ps by kT/C; limit 2 ps.
- Swing proportional to VDD (divider): part of the supply term (diagnostic table, section a).
