# qushape

```
make run     # installs .venv, then the whole flow with progress: spec, behavioural, schematic corners + MC, layout, DRC, LVS, PEX, extracted view, agree, views/datasheet (~1.5 h on 8 cores; summary per step, exit 1 if a step fails)
make test    # installs .venv and runs the checks (what CI runs)
```

qushape holds two views of one UWB Gaussian pulse shaper on SKY130 1.8 V and keeps them in agreement:

- a **behavioural view**: a numpy model (`src/qushape/model/behav.py`) and its Verilog-A twin
  (`src/qushape/model/shaper.va`, compiled by OpenVAF into `build/va/` and run in ngspice on
  `ngspice/tb_va_shaper.spice`);
- a **transistor view**: CTBV delay lines with four tap-delay settings (each line its own cell and guard
  ring), a tap mux, a 1:2:4:2:1 current-steering DAC from one unit device (common centroid), a
  double-balanced Gilbert mixer with res_high_po loads, a pnp_05v5 PTAT reference, MIM coupling and
  decoupling, select pull-downs and an enable, drawn in `xschem/` (top `shaper.sch`; block notes in
  `docs/design-timing.md`, `docs/design-rf.md`);
- a **layout** of the whole shaper (`qushape layout`): Magic-generated devices placed and wired with
  klayout.db, DRC-clean on both kit decks, LVS-clean (hierarchical netgen), rings checked, extracted
  (`docs/layout-top.md`, `docs/layout-blocks.md`, `docs/extraction.md`).

## Where it stands (from `docs/datasheet.md`, written by `qushape views`)

The design does **not** meet the whole table yet. Session 5 (issue 5) measured and fixed three causes and
traded one row for another:

- **Extracted envelope misshapen: the drive chain, not the line.** Weak gates on 60-190 fF coupled routes
  spaced D1..D6 at 37-255 ps in the extracted view (the session-4 "123 ps tap" was (D5-D1)/4 over a line
  running at ~150 ps in place). tapmux NOR pull-downs, pulse_drive and dbuf are now sized for their
  extracted loads: D spacing 143-162 ps, extracted RMS deviation 20.1 -> 13.9-14.4 % (docs/extraction.md).
- **ss/hh -40 C 1.62 V operating point (NB3 = -376 V): a spurious DC solution** of the res_xhigh_po model
  (its voltage coefficient turns negative past ~60 V). The line filter resistors are res_high_po now (same
  29.3 kohm); source stepping, a supply ramp and the default .op all give NB3 = 0.797 V, and the whole-shaper
  transient runs at that corner for every setting (docs/design-timing.md 4.8).
- **Jitter has a valid figure: 0.73 ps rms** (tt 125 C 1.62 V, 20 edges all on their trigger slots): the
  session-4 "missed resets" were a misreading of the bench (the std of absolute edge times on a 10 ns grid).
  The trnoise sources were re-derived from .noise with the new resistor (docs/design-timing.md 4.9).
- **LO leakage -24.4 -> -32.2 dB (passes, +2.2 dB)**: the x3 mirror's diode-to-tail Vt mismatch dominated
  (measured split: 1.75 of 1.9 mV rms); MDA/MDB/MTA/MTB at L 0.35 instead of 0.15 (docs/design-rf.md
  "Session 5"). **Cost:** the slower tail node widens the envelope at setting 0 and in the extracted view
  (tt setting 1 extracted sigma/tau 1.154 with L 0.15, 1.431 with L 0.35). Taken because the sigma row fails
  at some corner either way while the leakage row passes only with it; a faster mirror at the same matching
  is the open design question.

Still failing (measured): out_peak at setting 0 at the slow-cold corner (70.7 mV; the worst-LO-phase peak of
a ~70 ps-tau pulse is set by its charge: docs/design-rf.md), the sigma row at setting 0 and in the extracted
view, the extracted RMS deviation, the tap-delay corner spread (51 corners re-run: setting 3 spreads 2.15x,
-39.5 % at ff/ll 125 C 1.98 V; a bias current falling faster with temperature is needed), the area
(0.1165 mm2) and the view agreement. reports/schematic.md is the stored session-3 full-corner run (~1.5 h,
not re-run); the session-5 schematic figures are in reports/schematic-short.md, docs/design-timing.md and
docs/design-rf.md; reports/extracted.md was re-measured on the session-5 design (3 corners, both views,
now with the supply, floating-select and LO-leakage rows on the extracted view too).

Extracted view on the session-5 design (reports/extracted.md, tt / ss/hh -40 C 1.62 V / ff/ll 125 C 1.98 V x
settings 1-2): the extracted line runs 29-39 % slower in place than the schematic (tt s1 152 vs 118 ps, ss/hh s2
293 vs 210 ps), which drives the tap-delay row to +83 % at ss/hh; the resized tapmux NOR inputs now load the taps
more, so the next step is the line bias re-centred for its in-place load. Schematic figures below marked "s5" are
session-5 measurements (sources in brackets); the others are the stored session-3 run.

| row | user figure | our limit | hand | schematic worst | extracted worst | margin |
|---|---|---|---|---|---|---|
| tap_delay | 80/120/160/240 ps +-30%, monotonic | 80/120/160/240 ps +-30%, monotonic | 28.33 % worst | s5, 51 corners (tapdelay sweep, session-4 cell): set3 145-311 ps, -39.5 % at ff/ll 125C 1.98V; sets 0-2 -30.1..-34 % at fast corners; monotonic everywhere FAIL | 83.0 % from target (ss/hh -40C 1.62V s2: 293 ps) FAIL | -53 points (extracted) |
| dac_weight_error | <= 2 % | <= 2 % | 0.4025 % | 0.739 % (tt 27C 1.80V MC 40 runs seed 7, cell 5) | 1.955 % (tt_mm 27C 1.80V, 40 runs seed 7, cell 1) | +2.2 % (extracted) |
| envelope_rms_dev | <= 10 % | <= 10 % | 7.037 % | s5 short check: 9.73 % worst of the CI cases (ss/hh -40C 1.62V set0); I/Q probe 14.2 % (ss/hh s2) FAIL | 14.78 % (ss/hh -40C 1.62V s1) FAIL | -47.8 % (extracted) |
| envelope_sigma | sigma = 1.095 tau, no tolerance | \|dev\| <= 7 % | 1.151 x tau | s5 short check: sigma/tau 1.495 (tt set0), 1.406 (ff/ll set0) FAIL | 42.0 % from hand sigma/tau (ss/hh -40C 1.62V s1: 1.635) FAIL | -35.0 % (extracted) |
| out_peak | >= 100 mV | >= 100 mV | 257 mV | s5 short check: 70.7 mV (ss/hh -40C 1.62V set0 ph0) FAIL | 111.8 mV (ss/hh -40C 1.62V s1; settings 1-2 only) | +11.8 % (extracted, s1-2) |
| lo_leakage | <= -30 dB | <= -30 dB | -44.28 dB | s5: -32.24 dB (tt_mm MC 40 runs seed 7, 2.21 mV over 90.5 mV tt set0 ph90; docs/design-rf.md) | -36.0 dB (2.61 mV over 164.9 mV, reference settings 1-2 only) | +2.2 dB (schematic) |
| supply_avg | <= 2 mA | <= 2 mA | 0.5458 mA | s5: 1.634 mA (ff/ll 125C 1.98V set0; docs/design-rf.md) | 1.533 mA (ff/ll 125C 1.98V s1, 30 ns supply bench) | +18.3 % (schematic) |
| float_select_current | <= 2 mA | <= 2 mA | 0.2517 mA | 1.133 mA (ff/ll 125C 1.98V, 1 Mohm to mid-rail; reports/extracted.md schematic column) | 0.806 mA (ff/ll 125C 1.98V, 1 Mohm to mid-rail) | +43.3 % (schematic) |
| disabled_current | <= 1 uA | <= 1 uA | 0.12 uA | 0.2511 uA (ff/hh 125C 1.98V (SEL low)) | 0.2019 uA (ff/ll 125C 1.98V) | +79.8 % (extracted) |
| jitter | <= 2 ps | <= 2 ps | 1.233 ps | s5: 0.73 ps (tt 125C 1.62V, 20 edges on their slots; docs/design-timing.md 4.9) | not measured | +63 % (schematic) |
| area | <= 0.1 mm2 | <= 0.1 mm2 | 0.05538 mm2 | 0.1165 mm2 (346.4 x 336.4 um, layout bbox) FAIL | 0.1165 mm2 (layout bbox) FAIL | -16.5 % (layout) |
| agreement | <= 15 % | <= 15 % | 1.988 % | 16.3 % (reports/agree-schematic.md) FAIL | not run | -8.7 % (schematic) |

![layout](docs/img/layout.png)

The user's request is `../shared/mission.md`; the specification table is data in
`spec/shaper.yaml` (limits, user figures, benches, measurements), the design choices it is
analysed with are in `spec/design.yaml`, and the hand analysis is code in `src/qushape/spec.py`.
Why each row stands as it does: `docs/spec-review.md`.

## Commands

| command | what it does |
|---|---|
| `qushape spec [--json]` | the table: user figure, our limit, hand figure, margin, basis; hand spectrum and axial resolution per setting and LO |
| `qushape char [--no-va]` | behavioural characterisation, 4 settings x 0.5/1/2 GHz LO, numpy and Verilog-A; writes `reports/behavioural.md` |
| `qushape sim envelope --setting N [--corner tt\|ss\|ff\|sf\|fs --rc typ\|hh\|ll\|hl\|lh --temp T --vdd V] [--view schematic\|behavioural]` | default: the transistor netlist in ngspice, whole-shaper pulse bench at its worst LO phase (search of `gate.lo_phase_search`) plus `tb_dac` at the same corner; `--rc` defaults to the pair the spec's gate corners give the FET corner (tt/typ, ss/hh, ff/ll; typ for sf/fs) and the one used is printed. Prints tap delay, each DAC cell current with its weight error, envelope sigma (ps, sigma/tau), RMS deviation from a Gaussian, output peak at the worst LO phase (crest-aligned beside it), each with limit, margin and PASS/FAIL (`qushape.gates.judge`); exit 1 if any fails. `--view behavioural`: the nominal model, same gates and exit code |
| `qushape sim mc --runs N --seed S [--view behavioural\|schematic\|extracted] [--pulse --setting N]` | DAC weight-error Monte Carlo (kit `_mm` models, `setseed` + `mc_source`, repeatable); `--view extracted` runs it on the Magic extraction of the laid-out `dac_steer` (needs `qushape layout`); `--pulse` (schematic): also the whole shaper with mismatch (run k seeded S+k), spread of sigma/tau, fit and peak |
| `qushape agree --view va` | numpy model against the Verilog-A twin: sigma, centre frequency, -10 dB bandwidth |
| `qushape agree --view schematic\|extracted [--setting N] [--lo GHZ] [--jobs J]` | whole-shaper pulse bench (tt) against the behavioural model, 4 settings x 0.5/1/2 GHz LO; table of both values and the difference; exit 1 beyond 15 % on sigma or BW; full sweep writes `reports/agree-<view>.md`; extracted needs `qushape pex` first |
| `qushape views [--short] [--jobs J]` | writes `views/shaper.sym` (pins checked against the schematic), `views/shaper.va`, `views/shaper.lef` (Magic `lef write` from `build/layout/shaper.gds`; skipped with exit 1 when there is no layout) and `docs/datasheet.md` with PNGs in `docs/img/` from runs (matplotlib) |
| `qushape sim check` | whole shaper (`xschem/shaper.sch`), pulse bench at tt and two extreme corners, 4 settings, plus the planted mixer-tail fault; writes `reports/schematic-short.md` |
| `qushape sim corners [--short] [--rows a,b] [--jobs N] [--resume]` | every transistor bench over its corner plan (tt/ss/ff x -40/27/125 C x 1.62/1.8/1.98 V with the hh/ll resistor/MIM pairs; per-row reductions stated in the report), in parallel, one progress line per point; writes `reports/schematic.md` + `.json` (worst value, its corner, margin, verdict per spec row; `--short`/`--rows` write under `build/sim/corners/`); per-point figures in `build/sim/corners/*.json` for `--resume`; exit 1 if a row fails |
| `qushape layout` | builds every block and the top (`layout/shaper.yaml`: two rows around a met3 routing channel, met4 risers to the block pins) into `build/layout/shaper.gds`; prints the bbox area against the 0.1 mm² row; exit 1 over the limit |
| `qushape drc` / `lvs` / `pex` | on `build/layout/shaper.gds` ("run qushape layout first" otherwise): KLayout sky130A_mr.drc feol+beol+offgrid and Magic drc(full) counts per rule plus the ring check; netgen hierarchical LVS (match, property errors, pins); Magic extraction into `build/pex/shaper.spice` (all C, R on the signal nets, supply meshes collapsed; `pex --full-rc` keeps every R: docs/extraction.md), exit 1 with `PEX FAILED: <reason>` when Magic fails, writes no netlist or one without devices (the old netlist is removed); results in `build/verify/`, `reports/layout.md`; `--floorplan` takes another top (the tests use `tests/cases/layout_top/mini_top.yaml`) |
| `qushape sim envelope --view extracted` | the pulse bench with the PEX `shaper` (pins reordered to the schematic's) in place of the schematic one, envelope read at the outputs (I/Q pair of runs, LO 0/90 deg) in both views; prints the schematic's figures for the extracted netlist, then the schematic with the same probe and the shift; needs `qushape pex` first. `python -m qushape.sim.extracted [settings]` writes `reports/extracted.md/.json` (3 corners, both views) |

Bad input (unknown command or corner, setting out of 0..3, zero runs, temperature or supply out
of range, a missing EDA tool or PDK) prints one line and exits 2. Reports are written atomically.

`make bench` times one behavioural envelope+spectrum evaluation against one Verilog-A ngspice run.

## Set-up

Python packages install from PyPI into `.venv` (numpy, scipy, PyYAML, matplotlib, klayout, pytest: see pyproject.toml). The EDA tools
(ngspice, openvaf, xschem, magic, netgen, klayout) are taken from PATH and the kit from
`$PDK_ROOT/sky130A`; `scripts/check_tools.sh` names any that is missing.

## Layout of the repository

```
spec/        shaper.yaml (the table), design.yaml (design choices + device data)
src/qushape/ spec.py (hand analysis), measure.py (one measurement module for every view),
             model/ (numpy + shaper.va), sim/ (ngspice, OpenVAF), behavioural.py, cli.py, commands.py
ngspice/     decks and control scripts      xschem/  schematics and benches
docs/        spec-review.md                 tests/   pytest (tests/cases: inputs we write)
bench/       make bench                     build/   everything generated (ignored)
```
