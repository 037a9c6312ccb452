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

The design does **not** meet the whole table yet. Session 4 (issue 5) rebuilt the delay line: a hand
floor plan (`src/qushape/layout/blocks/delay_line.py`, identical abutted cells, the delay node and the tap
local) and a resized delay cell (MOS cap on the delay node, 8x starve device, stronger output stage). The
extracted tap delay came from 2.4x the schematic to 1.1x (tt setting 1: 123 vs 112 ps; the line alone
1.24x, was 1.94x), the extracted peak from 49 to 81 mV worst (ss/hh), and the layout from 0.1245 to
0.1176 mm2 (the timing half now meets its 0.042 mm2 share). What this session measured and did not fix:

- the extracted envelope was misshapen (tt setting 1: sigma 183 vs 116 ps, RMS deviation 20 %). Session 5
  traced it to the drive chain, not the line: weak gates on 60-190 fF coupled routes spaced D1..D6 at
  37-255 ps (the 123 ps 'tap' was (D5-D1)/4 over a line running at ~150 ps in place). tapmux, pulse_drive
  and dbuf were sized for their extracted loads: D spacing 143-162 ps, extracted sigma/tau 1.154 (in spec),
  RMS deviation 14.4 % (still over 10 %), sigma 174 vs 135 ps schematic (the in-place line is +37 %);
  docs/extraction.md. reports/extracted.md (3 corners) still holds the session-4 figures;
- the new cell's tap delay spreads wider over corners (setting 3: 148 ps at ff/ll 125 C 1.98 V, 311 ps at
  ss/hh -40 C 1.62 V, 214 ps at tt), so the schematic tap-delay row now fails at the fast-hot corner;
- at ss/hh -40 C 1.62 V the whole-shaper transient stops at 80 ps for setting 3 (and setting 1 in the
  output-probe bench): the operating point puts NB3 at -376 V (either the new line bias or the new cell
  alone gives a sane one);
- the line-3 cells reset too slowly for the jitter bench (edges missed even at a 10 ns trigger period),
  so the jitter row has no valid figure this session (3.48 ps with the session-3 cell).

The figures in the table below are the stored session-3 full-corner run (`reports/schematic.md`, not
re-run for the new cell: ~1.5 h) and the session-4 extracted report (`reports/extracted.md`); the session-4
schematic figures are in `reports/schematic-short.md` and docs/extraction.md.

| row | user figure | our limit | hand | schematic worst | extracted worst | margin |
|---|---|---|---|---|---|---|
| tap_delay | 80/120/160/240 ps +-30%, monotonic | 80/120/160/240 ps +-30%, monotonic | 28.33 % worst | session 3: 26.1 % (ff/ll 125C 1.98V set3); session 4 (5 corners, tb_tapdelay): set3 311 ps at ss/hh -40C 1.62V (+30 %), ~148 ps at ff/ll 125C 1.98V (-38 %) FAIL | 51.95 % from target (ss/hh -40C 1.62V s2) FAIL | -21.9 % (extracted) |
| dac_weight_error | <= 2 % | <= 2 % | 0.4025 % | 0.739 % (tt 27C 1.80V MC 40 runs seed 7, cell 5) | 1.955 % (tt_mm 27C 1.80V, 40 runs seed 7, cell 1) | +2.2 % (extracted) |
| envelope_rms_dev | <= 10 % | <= 10 % | 7.037 % | 11.84 % (ss -40C 1.62V set1 ph0) FAIL | 20.11 % (tt 27C 1.80V s1) FAIL | -101.1 % (extracted) |
| envelope_sigma | sigma = 1.095 tau, no tolerance | \|dev\| <= 7 % | 1.151 x tau | 21.36 % (ff -40C 1.98V set0 ph0 (sigma/tau 1.397)) FAIL | 66.69 % from hand sigma/tau (ff/ll 125C 1.98V s2) FAIL | -59.7 % (extracted) |
| out_peak | >= 100 mV | >= 100 mV | 257 mV | 57.88 mV (ss/hh -40C 1.62V set0 ph90) FAIL | 90.45 mV (ss/hh -40C 1.62V s1) FAIL | -9.5 % (extracted) |
| lo_leakage | <= -30 dB | <= -30 dB | -44.28 dB | -24.39 dB (tt 27C 1.80V MC 40 runs seed 7) FAIL | not measured | -5.6 dB (schematic) |
| supply_avg | <= 2 mA | <= 2 mA | 0.5458 mA | 1.757 mA (ff/ll 125C 1.98V set0) | 2.182 mA (ff/ll 125C 1.98V s1) FAIL | -9.1 % (extracted) |
| float_select_current | <= 2 mA | <= 2 mA | 0.2517 mA | 0.9887 mA (ff/ll 125C 1.98V (open, pin 0.1 mV)) | not measured | +50.6 % (schematic) |
| disabled_current | <= 1 uA | <= 1 uA | 0.12 uA | 0.2511 uA (ff/hh 125C 1.98V (SEL low)) | 0.2085 uA (ff/ll 125C 1.98V) | +79.1 % (extracted) |
| jitter | <= 2 ps | <= 2 ps | 1.233 ps | session 3: 3.732 ps (tt 125C 1.62V) FAIL; session 4: no valid figure (line 3 misses resets in the bench) | not measured | - |
| area | <= 0.1 mm2 | <= 0.1 mm2 | 0.05538 mm2 | 0.1176 mm2 (349.7 x 336.4 um, layout bbox) FAIL | 0.1176 mm2 (layout bbox) FAIL | -17.6 % (layout) |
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
| `qushape sim envelope --setting N [--corner C --temp T --vdd V] [--view behavioural\|schematic]` | tap delay, DAC cell currents, envelope sigma and fit, output peak, with margins (schematic: whole-shaper pulse bench + `tb_dac`) |
| `qushape sim mc --runs N --seed S [--view behavioural\|schematic\|extracted] [--pulse --setting N]` | DAC weight-error Monte Carlo (kit `_mm` models, `setseed` + `mc_source`, repeatable); `--view extracted` runs it on the Magic extraction of the laid-out `dac_steer` (needs `qushape layout`); `--pulse` (schematic): also the whole shaper with mismatch (run k seeded S+k), spread of sigma/tau, fit and peak |
| `qushape agree --view va` | numpy model against the Verilog-A twin: sigma, centre frequency, -10 dB bandwidth |
| `qushape agree --view schematic\|extracted [--setting N] [--lo GHZ] [--jobs J]` | whole-shaper pulse bench (tt) against the behavioural model, 4 settings x 0.5/1/2 GHz LO; table of both values and the difference; exit 1 beyond 15 % on sigma or BW; full sweep writes `reports/agree-<view>.md`; extracted needs `qushape pex` first |
| `qushape views [--short] [--jobs J]` | writes `views/shaper.sym` (pins checked against the schematic), `views/shaper.va`, `views/shaper.lef` (Magic `lef write` from `build/layout/shaper.gds`; skipped with exit 1 when there is no layout) and `docs/datasheet.md` with PNGs in `docs/img/` from runs (matplotlib) |
| `qushape sim check` | whole shaper (`xschem/shaper.sch`), pulse bench at tt and two extreme corners, 4 settings, plus the planted mixer-tail fault; writes `reports/schematic-short.md` |
| `qushape sim corners [--short] [--rows a,b] [--jobs N] [--resume]` | every transistor bench over its corner plan (tt/ss/ff x -40/27/125 C x 1.62/1.8/1.98 V with the hh/ll resistor/MIM pairs; per-row reductions stated in the report), in parallel, one progress line per point; writes `reports/schematic.md` + `.json` (worst value, its corner, margin, verdict per spec row; `--short`/`--rows` write under `build/sim/corners/`); per-point figures in `build/sim/corners/*.json` for `--resume`; exit 1 if a row fails |
| `qushape layout` | builds every block and the top (`layout/shaper.yaml`: two rows around a met3 routing channel, met4 risers to the block pins) into `build/layout/shaper.gds`; prints the bbox area against the 0.1 mm² row; exit 1 over the limit |
| `qushape drc` / `lvs` / `pex` | on `build/layout/shaper.gds` ("run qushape layout first" otherwise): KLayout sky130A_mr.drc feol+beol+offgrid and Magic drc(full) counts per rule plus the ring check; netgen hierarchical LVS (match, property errors, pins); Magic extraction into `build/pex/shaper.spice` (all C, R on the signal nets, supply meshes collapsed; `pex --full-rc` keeps every R: docs/extraction.md); results in `build/verify/`, `reports/layout.md`; `--floorplan` takes another top (the tests use `tests/cases/layout_top/mini_top.yaml`) |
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
