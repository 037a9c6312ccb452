# qushape

```
make run     # installs .venv, then the whole flow with progress: spec, behavioural, schematic corners + MC, layout, DRC, LVS, PEX, extracted view, agree, views/datasheet (~1.5 h on 8 cores; summary per step, exit 1 if a step fails)
make test    # installs .venv, prints the open-figures list (spec/open.yaml), runs every check in two workers (what CI runs: 38.5 min on 2 cores of a machine on which the serial suite took 96; minutes per test file at the end and in spec/budget.yaml)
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

## Where it stands: the CI gate and the open-figures list

The design does **not** meet the whole table yet, and the checks now say so everywhere (issue 11).
`make test` (what `.ci/run` runs) measures every spec row on real figures and holds the run to one list:

- **The gate** (`qushape sim check`, `tests/test_gate.py`): every simulated row on the schematic at typical
  and the two extreme corners named in `spec/shaper.yaml` (`gate:` tt 27 C 1.8 V; ss/hh -40 C 1.62 V; ff/ll
  125 C 1.98 V; rows held at 1.98 V keep it), each figure judged against its limit by one function,
  `qushape.gates.judge`. out_peak and the envelope rows are the **worst over LO phase found by search**
  (`qushape.sim.phase`: LO zero at the measured envelope centre, a 45-degree grid from it with the crest on it,
  then +-20/10/5 degrees around the worst), never the larger of two runs; the crest-aligned peak is reported
  beside it. The planted faults (mixer tail halved, weight-4 cell as weight 2) must fail. Report:
  `reports/schematic-short.md`.
- **The extracted view** (`tests/test_extracted.py`, tt setting 1) and **the layout** (`tests/test_cli_layout.py`:
  DRC both decks, rings, LVS with every block cell matched, area).
- **The open-figures list** `spec/open.yaml`: the one place where a figure not yet met is written (row, view,
  exact point, figure with a band, limit, why). `qushape open` prints it; `.ci/run` prints it before and after
  every run. CI fails when a figure fails and is not listed, when a listed figure passes, when a listed figure
  leaves its band either way, and when a listed figure is not measured. `qushape open --propose
  reports/schematic-short.json` drafts the entries a new run needs. Nothing in `tests/` is skipped or xfailed.

What the gate measured (2026-12-17, `reports/schematic-short.md`; 24 figures open, `qushape open`):

| row | limit | worst on the schematic gate (3 corners) | extracted, tt setting 1 | verdict |
|---|---|---|---|---|
| tap_delay | 80/120/160/240 ps +-30 % | set3 150.7 ps at ff/ll 125C 1.98V (-37.2 %), 316.4 ps at ss/hh -40C 1.62V (+31.8 %) | 152 ps (+26.7 %) | FAIL (open-loop line; decided: calibrate-and-hold against the LO, docs/architecture.md) |
| dac_weight_error | <= 2 % | 1.06 % (ss/hh MC 40 runs seed 7; tb_dac on the real ptat_ref, 13.3 uA there) | 1.77 % (ideal reference: 1.96 %) | pass |
| envelope_rms_dev | <= 10 % | 11.76 % (ss/hh set0, worst LO phase); 4 of 8 points fail with sigma held at hand (tt set0 11.64 %, free fit 8.5 %) | 14.49 % (I/Q, sigma held) | FAIL |
| envelope_sigma | \|dev\| <= 7 % | +31.4 % (tt set0: sigma/tau 1.51); 7 of 8 points fail | +24.3 % (I/Q) | FAIL |
| out_peak | >= 100 mV | 43.8 mV (ss/hh set0 worst phase; crest 70.2); tt set0 75.3 mV (crest 97.1) | 153.7 mV; 82.9 mV at ss/hh s1 (reports/extracted.md: worst-phase search, 3 corners x settings 1-2; the old report read 113.2 mV there) | FAIL |
| lo_leakage | <= -30 dB | -27.7 dB at ss/hh (1.81 mV over the 43.8 mV worst-phase peak); tt passes | - | FAIL |
| supply_avg | <= 2 mA | 1.653 mA (ff/ll 125C 1.98V set0) | - | pass (+17 %) |
| float_select_current | <= 2 mA; each pin below its input's VT- | 1.133 mA (ff/ll, pin open); pin headroom 307 mV at ff/ll, 1 Mohm to mid-rail (pin 86 mV, VT- 393 mV) | - | pass (+43 %) |
| disabled_current | <= 1 uA | 0.202 uA (ff/ll 125C 1.98V) | - | pass (+80 %) |
| jitter | <= 2 ps | 0.75 ps (tt 125C 1.62V set3, 10 edges, trrandom sources held 5 ps: repeatable) | - | pass (+62 %) |
| area | <= 0.1 mm2 | 0.1165 mm2 (layout) | - | FAIL |
| agreement | <= 15 % | 38.6 % (ff/ll set3 BW, model at the measured tap) | 56.4 % (sigma) | FAIL |

Since issue 14 the envelope-fit row holds the Gaussian's sigma at the hand figure for the run's own tap
(1.151 tau, `docs/spec-review.md`): the mission's planted fault (weight-4 cell as weight 2) now fails the
fit row itself (10.86 % at tt setting 1 on the coarse phase grid; healthy 7.46 %; hand 16.9 % against
7.1 %), and the points whose envelope is too wide (the mixer-tail pole of issue 13) fail it too.
`reports/extracted.md` predates that definition (and the PTAT-fed tb_dac): its envelope-fit column is
the free fit. The worst-phase search changed the picture: the old two-phase short check read tt setting 0 at 120.7 mV and
ss/hh setting 0 at 70.7 mV; the worst phases are 75.3 and 43.8 mV (for a ~75 ps-tau pulse the worst phase lies
near crest alignment, 70 degrees from the LO zero at the envelope centre: the output coupling high-passes a
monopulse). LO leakage, gated against the worst-phase peak at each corner, now fails at ss/hh. The causes and the
decisions that follow are issues 12 (timing core) and 13 (envelope chain): `docs/architecture.md` holds them,
each backed by a study in `src/qushape/arch/` (reports in `reports/arch/`) and one budget, `spec/budget.yaml`
(per block: today's figure and the allocation the next design issue must stay inside; `tests/test_budget.py`).
The timing core is decided: calibrate-and-hold against the LO (three band pins and READY added), on one faster
line sized for 25 fF per tap. The session notes of issue 5 are in
docs/design-timing.md, docs/design-rf.md and docs/extraction.md. reports/schematic.md is the stored session-3
full-corner run (`qushape sim corners`, ~1.5 h; not re-run).

![layout](docs/img/layout.png)

The user's request is `../shared/mission.md`; the specification table is data in
`spec/shaper.yaml` (limits, user figures, benches, measurements), the design choices it is
analysed with are in `spec/design.yaml`, and the hand analysis is code in `src/qushape/spec.py`.
Why each row stands as it does, and how the envelope-fit and floating-select figures are measured:
`docs/spec-review.md`.

**The spec is the one place for every condition and limit.** Corners, R/C pairs, temperatures,
supplies, LO frequencies, pulse rate, Monte Carlo runs and seeds and the command line's ranges are read
from `spec/shaper.yaml` (`conditions`, `plan`, `gate`, each row's `conditions`) by `qushape.sim.corners`;
`spec/design.yaml` holds design choices only. `tests/test_plans.py` builds every bench's plan (the gate,
the full sweep, the extracted report, the datasheet, the RF exploration benches, the CLI defaults) and
compares it with the spec value by value, and compares every limit with the user's table. Every figure is
held to its row by one function, `qushape.gates.judge`, and every worst case is the figure with the least
margin (`qushape.gates.worst`); `tests/test_gates.py` holds each gate just past and just inside its limit
(the numbers of issue 14) and shows a reduction with min and max swapped is caught; DRC (one error in
either deck), LVS (one property error, one unmatched net, one black box) and the ring check (one gap, one
ring shared by two lines) have theirs in `tests/test_gate_limits_layout.py`.

## Commands

| command | what it does |
|---|---|
| `qushape spec [--json]` | the table: user figure, our limit, hand figure, margin, basis; hand spectrum and axial resolution per setting and LO |
| `qushape open [--propose REPORT.json]` | prints the open-figures list `spec/open.yaml` (every figure not yet met, with its band and why); `--propose` drafts the entries a `sim corners`/`sim check` report's failing figures need |
| `qushape char [--no-va]` | behavioural characterisation, 4 settings x 0.5/1/2 GHz LO, numpy and Verilog-A; writes `reports/behavioural.md` |
| `qushape sim envelope --setting N [--corner tt\|ss\|ff\|sf\|fs --rc typ\|hh\|ll\|hl\|lh --temp T --vdd V] [--view schematic\|behavioural]` | default: the transistor netlist in ngspice, whole-shaper pulse bench at its worst LO phase (search of `gate.lo_phase_search`) plus `tb_dac` at the same corner; `--rc` defaults to the pair the spec's gate corners give the FET corner (tt/typ, ss/hh, ff/ll; typ for sf/fs) and the one used is printed. Prints tap delay, each DAC cell current with its weight error (and, ungated, the `ptat_ref` current into IREF_DAC they ran on), envelope sigma (ps, sigma/tau), RMS deviation from a Gaussian, output peak at the worst LO phase (crest-aligned beside it), each with limit, margin and PASS/FAIL (`qushape.gates.judge`); exit 1 if any fails. `--view behavioural`: the nominal model, same gates and exit code |
| `qushape sim mc --runs N --seed S [--view behavioural\|schematic\|extracted] [--pulse --setting N]` | DAC weight-error Monte Carlo (kit `_mm` models, `setseed` + `mc_source`, repeatable; `tb_dac` runs on the real `ptat_ref`, whose mean current is printed with the mean cell currents); `--view extracted` runs it on the Magic extraction of the laid-out `dac_steer` (needs `qushape layout`); `--pulse` (schematic): also the whole shaper with mismatch (run k seeded S+k), spread of sigma/tau, fit and peak |
| `qushape agree --view va` | numpy model against the Verilog-A twin: sigma, centre frequency, -10 dB bandwidth |
| `qushape agree --view schematic\|extracted [--setting N] [--lo GHZ] [--jobs J]` | whole-shaper pulse bench (tt) against the behavioural model, 4 settings x 0.5/1/2 GHz LO; table of both values and the difference; exit 1 beyond 15 % on sigma or BW; full sweep writes `reports/agree-<view>.md`; extracted needs `qushape pex` first |
| `qushape views [--short] [--jobs J]` | writes `views/shaper.sym` (pins checked against the schematic), `views/shaper.va`, `views/shaper.lef` (Magic `lef write` from `build/layout/shaper.gds`; skipped with exit 1 when there is no layout) and `docs/datasheet.md` with PNGs in `docs/img/` from runs (matplotlib) |
| `qushape sim check [--jobs J]` | the CI gate: every simulated row at the spec's gate corners (`spec/shaper.yaml` `gate:`), worst LO phase by search, the planted faults; writes `reports/schematic-short.md`/`.json`; prints the open-figures list and every disagreement with it; exit 1 on a disagreement or a fault not caught |
| `qushape sim corners [--short] [--rows a,b] [--jobs N] [--resume]` | every transistor bench over its corner plan (tt/ss/ff x -40/27/125 C x 1.62/1.8/1.98 V with the hh/ll resistor/MIM pairs; out_peak and envelope rows by worst-LO-phase search; the plan is stated in the report), in parallel, one progress line per point; writes `reports/schematic.md` + `.json` (every figure judged by `qushape.gates.judge`; the worst is the figure with the least margin; `--short` is the gate's plan and writes `reports/schematic-short.*`, `--rows` writes under `build/sim/corners/`); per-point figures in `build/sim/corners/*.json` for `--resume`; exit 1 if a row fails |
| `qushape layout` | builds every block and the top (`layout/shaper.yaml`: two rows around a met3 routing channel, met4 risers to the block pins) into `build/layout/shaper.gds`; prints the bbox area against the 0.1 mm² row; exit 1 over the limit |
| `qushape drc` / `lvs` / `pex` | on `build/layout/shaper.gds` ("run qushape layout first" otherwise): KLayout sky130A_mr.drc feol+beol+offgrid and Magic drc(full) counts per rule plus the ring check; netgen hierarchical LVS (match, property errors, pins); Magic extraction into `build/pex/shaper.spice` (all C, R on the signal nets, supply meshes collapsed; `pex --full-rc` keeps every R: docs/extraction.md), exit 1 with `PEX FAILED: <reason>` when Magic fails, writes no netlist or one without devices (the old netlist is removed); results in `build/verify/`, `reports/layout.md`; `--floorplan` takes another top (the tests use `tests/cases/layout_top/mini_top.yaml`) |
| `qushape sim envelope --view extracted` | the same nine gated lines and exit code on the PEX `shaper` (pins reordered to the schematic's) in the same bench: envelope from the outputs (I/Q pair of runs; sigma and RMS the worse of the 0/90 and zero/crest pairs), out_peak at the worst LO phase by search (~11 extracted runs, ~20 min of one core), DAC cells from the extracted `dac_steer`; needs `qushape layout` and `qushape pex` first. `python -m qushape.sim.extracted [settings]` writes `reports/extracted.md/.json` (3 corners, both views; out_peak at the worst LO phase by search, ~1 h on 4 cores) |

Bad input (unknown command or corner, setting out of 0..3, zero runs, a seed outside 1..2^31-1,
temperature or supply out of range, a missing EDA tool or PDK, `PDK` naming a kit other than sky130A)
prints one line and exits 2. Reports are written atomically.

Every ngspice run starts in a run folder of its own (`build/sim/<bench>/<point>/`, `build/va/<case>/`)
that holds a `.spiceinit`: the kit's spinit (`ngbehavior=hsa`) for decks on the kit's models, and
`set num_threads=1` always; `HOME` and `SPICE_USERINIT_DIR` point at the folder for that run, so a
`~/.spiceinit` of yours is never read.

`make bench` times one behavioural envelope+spectrum evaluation against one Verilog-A ngspice run.

## Set-up

Python packages install from PyPI into `.venv` (numpy, scipy, PyYAML, matplotlib, klayout, pytest: see pyproject.toml). The EDA tools
(ngspice, openvaf, xschem, magic, netgen, klayout) are taken from PATH and the kit from
`$PDK_ROOT/sky130A` (`PDK`, if set, must be `sky130A`); `scripts/check_tools.sh` names any that is missing.

## Layout of the repository

```
spec/        shaper.yaml (the table), design.yaml (design choices + device data), budget.yaml (per block)
src/qushape/ spec.py (hand analysis), measure.py (one measurement module for every view),
             model/ (numpy + shaper.va), sim/ (ngspice, OpenVAF), behavioural.py, cli.py, commands.py,
             arch/ (architecture studies: one module per candidate, reports/arch/), budget.py
ngspice/     decks and control scripts      xschem/  schematics and benches
docs/        spec-review.md, architecture.md tests/   pytest (tests/cases: inputs we write)
bench/       make bench                     build/   everything generated (ignored)
```
