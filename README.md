# qushape

```
make run     # installs .venv; spec table with hand figures, behavioural view (numpy + Verilog-A), whole-shaper short check
make test    # installs .venv and runs the checks (what CI runs)
```

qushape holds two views of one UWB Gaussian pulse shaper on SKY130 1.8 V and keeps them in agreement:

- a **behavioural view**: a numpy model (`src/qushape/model/behav.py`) and its Verilog-A twin
  (`src/qushape/model/shaper.va`, compiled by OpenVAF into `build/va/` and run in ngspice on
  `ngspice/tb_va_shaper.spice`);
- a **transistor view** (in progress): CTBV delay lines with four tap-delay settings, a 1:2:4:2:1
  current-steering DAC, a double-balanced Gilbert mixer, a pnp_05v5 PTAT reference, drawn in `xschem/`
  (top cell `shaper.sch`; block notes in `docs/design-timing.md`, `docs/design-rf.md`). Its present
  status against the table is `reports/schematic-short.md`: settings 2 and 3 pass at typical, setting 0
  and the slow corner fail (see the issue notes).
- **layouts** of blocks (`src/qushape/layout/blocks/`): ctbv_line in its guard ring, the DAC unit array
  (common centroid), the mixer quad, gilbert, ptat_ref and outstage are DRC-clean on both decks and
  LVS-clean; the whole shaper is not assembled yet (`docs/layout-blocks.md`).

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
| `qushape sim mc --runs N --seed S [--view behavioural\|schematic]` | DAC weight-error Monte Carlo (schematic: kit `_mm` models, `setseed` + `mc_source`, repeatable) |
| `qushape agree --view va` | numpy model against the Verilog-A twin: sigma, centre frequency, -10 dB bandwidth |
| `qushape sim check` | whole shaper (`xschem/shaper.sch`), pulse bench at tt and two extreme corners, 4 settings, plus the planted mixer-tail fault; writes `reports/schematic-short.md` |
| `qushape layout / drc / lvs / pex / views`, `--view extracted` | whole-shaper layout: not assembled yet; they say so and exit 2 (block layouts run in the tests) |

Bad input (unknown command or corner, setting out of 0..3, zero runs, temperature or supply out
of range, a missing EDA tool or PDK) prints one line and exits 2. Reports are written atomically.

`make bench` times one behavioural envelope+spectrum evaluation against one Verilog-A ngspice run.

## Set-up

Python packages install from PyPI into `.venv` (numpy, scipy, PyYAML, pytest). The EDA tools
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
