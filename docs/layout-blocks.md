# Layout of real shaper blocks (SKY130)

Built with the layout flow of `docs/layout-flow.md` (Magic generators driven by Tcl from Python,
klayout.db placement and wiring, both DRC decks, Magic extraction + netgen LVS, ring check).
Code: `src/qushape/layout/blocks/` (one module per block + `common.py`, `unit_array.py`);
parameters: `layout/ctbv_line.yaml`, `layout/dac_array.yaml`, `layout/mixer_quad.yaml`;
tests: `tests/test_layout_blocks.py`. Everything generated goes to `build/layout/<cell>/`.

```python
from qushape.layout.blocks import ctbv_line, dac_array, mixer_quad
r = ctbv_line.build()          # {'gds', 'cell', 'netlist', 'groups', 'taps', ...}
from qushape.layout import flow
flow.check(r["gds"], r["cell"], r["netlist"], sch_cell=r["cell"])
```

## Results

| Block | Schematic | Devices (layout) | Area (bbox) | KLayout feol+beol+offgrid | Magic drc(full) | LVS | Ring |
|---|---|---|---|---|---|---|---|
| `ctbv_line` | `xschem/ctbv_line.sch` (7 x `delay_cell`, flattened) | 56 FETs | 77.46 x 39.08 um = 3027 um^2 (0.0030 mm^2) | 0 | 0 | Circuits match uniquely, pins equivalent, no property errors, `delay_cell` flattened (no black box) | `line`: closed, contacted p-tap ring |
| `dac_array` | MU1..MU5 of `xschem/dac_steer.sch` + dummies | 100 units + 62 dummies (pfet_01v8_lvt 10/0.5) | 57.08 x 83.59 um = 4771 um^2 (0.0048 mm^2) | 0 | 0 | match uniquely (array subcircuit, see below) | n-tap ring (well contact), not a delay line |
| `mixer_quad` | MQ1..MQ4 of `xschem/gilbert.sch` + dummies | 64 units + 44 dummies (nfet_01v8 5/0.15) | 34.84 x 51.19 um = 1783 um^2 (0.0018 mm^2) | 0 | 0 | match uniquely (quad subcircuit) | `quad`: p-tap ring passes |

Run times on this machine (2 cores, `taskset -c 0,1`):

| Step | ctbv_line | dac_array | mixer_quad |
|---|---|---|---|
| xschem netlist + Magic generation + klayout.db assembly | 0.7 s | 0.6 s | 0.5 s |
| KLayout `sky130A_mr.drc` (thr=2) | 3.3 s | 3.7 s | 3.1 s |
| Magic `drc(full)` | 1.6 s | 2.2 s | 1.4 s |
| Magic extraction + netgen LVS | 3.0 s | 7.6 s | 3.7 s |

`tests/test_layout_blocks.py` (12 tests): about 41 s on 2 cores; together with
`tests/test_layout_flow.py` 53 s.

## What each test proves

- ctbv_line: DRC 0 on both decks; LVS "Circuits match uniquely." against the hierarchical xschem
  netlist (the report says `Flattening unmatched subcell delay_cell ... (7 instances)`, 56 devices
  on both sides); the ring check passes for `line`; planted faults on copies of the GDS:
  a guard-ring gap (tap/li1/met1/licon/mcon cut on the left side) makes the ring check fail and
  name `line`; the T2 tap cut open on met2 makes LVS fail.
- dac_array: map has dummies on every side, 10/20/40/20/10 units, every cell's centroid exactly at
  the array centre; DRC 0 / LVS match; planted fault: the weight-4 cell (MU3) resized to weight 2
  in a copy of the reference netlist makes LVS fail.
- mixer_quad: map (16 units each, dummies on every side, centroids at the centre), DRC 0,
  LVS match, p-tap ring check passes.

## How the blocks are built

### ctbv_line (delay line in its own guard ring)
The devices of one `delay_cell` are generated once from the `delay_cell` subckt of the xschem
netlist and placed per instance, flat. Each delay cell is four columns: pfet row
`MPS0 MP0 MPS1 MP1` over a routing channel over the nfet row `MNS0 MN0 MNS1 MN1`
(`layout/ctbv_line.yaml` `columns`). The starve-to-switch nodes (xp, xn) are met1 bridges between
neighbouring strips; the two inverter outputs (MID and OUT = T<k>) are met2 verticals across the
channel; the switch gates are met1 bars from the nfet to the pfet gate pad with a met1 stub to a
via1; IN and MID run on met2 at two levels of the channel; NB and PB are met3 buses through via
stacks on the starve gates; VDD is a met1 rail over the pfet wells (one nwell over the whole
pfet row), VSS goes down from the starve sources to the guard ring. The ring is drawn by
`Assembly.guard_ring` and recorded as group `line` for `ring.check_rings`.
Pins (IN, T0..T5 on met2, NB/PB on met3, VDD met1, VSS on the ring's met1) sit inside the
ring; NB/PB overhang the ring on met3. The dummy load cell XDUM and its output DUMO are laid out
(DUMO is an internal net, as in the schematic).

### dac_array (common-centroid unit array)
`common.centroid_map(weights, units_per_weight, columns, dummy_ring)` deals units in
point-symmetric pairs (position p and its mirror through the array centre), so every cell with an
even unit count has its centroid exactly at the centre, and surrounds the active area with
dummies. For 1:2:4:2:1 x 10 on 25 columns the map is

```
...........................
.3322441353323421453333224.
.1453333224413533234214533.
.3354124323353144223333541.
.4223333541243233531442233.
...........................
```

One unit (pfet_01v8_lvt W=10 L=0.5, `guard 0`, gate pad at the bottom) is generated and placed
162 times. Each row has a VDD met2 strap across its middle (via1 on every source); gates sit on a
VBP met2 track at the gate-pad level; drains go up on met1 into the channel above the row, where all
five drain tracks X1..X5 run (the same track structure for every cell); tracks leave to met3
columns (X1..X5 right, VDD and VBP left). One nwell, one n-tap ring (VDD; the VDD straps drop a
via1 on it) and an n-tap strip in every channel (see "learned" below). Dummies: gate tied to the
source with met1, source and drain via1 on the VDD strap.

**What LVS covers:** the array subcircuit `dac_array` (pins VDD VBP X1..X5). The reference is
written by `dac_array.reference()`: the MU1..MU5 lines are copied verbatim from the xschem netlist
of `dac_steer` (sizes and mult follow the schematic; the build refuses a cell whose mult is not
weight x units_per_weight) plus one dummy line `XMDUM VDD VDD VDD VDD ... mult=62` for the layout's
dummies. The rest of dac_steer (mirror MP0, switches MS*/MD*, MPA/MPB, logic, dump, CBP) is not
laid out. The schematic's `MDUM` (mult=8) does not match the layout's 62 dummies: when the whole
dac_steer is laid out, the schematic's dummy count must follow the layout (or the dummy ring
must be sized to the schematic).

### mixer_quad (generic unit array)
`unit_array.build(block)` is the generic version: any number of drain, gate and source nets.
Per row one met2 strap per source net (plus one for the body net if there are dummies), drain
tracks in the channel above a row, gate tracks in the channel below (gate pads at the bottom,
met1 down), met3 columns per net, tap ring + tap strips (p-tap for nfets, n-tap + nwell for
pfets). It checks that the channel holds all tracks and raises otherwise. The quad: MQ1 (XP,GLP,CA),
MQ2 (XN,GLN,CA), MQ3 (XN,GLP,CB), MQ4 (XP,GLN,CB), 16 units each on a 4 x 16 map. LVS covers the
quad only (MQ1..MQ4 lines copied from the gilbert netlist + 44 dummies at VSS); the tail, loads,
LO coupling caps and bias resistors of gilbert are not laid out. The same builder also gives a
clean DAC array when its channel is widened to 3.9 um (5000 um^2 instead of 4771 um^2), so
`dac_array.py` keeps its own tighter wiring.

### Shared helpers (`blocks/common.py`)
`config`, `subckts` / `inst_nodes` (read hierarchical xschem netlists), `place_at` / `place_row`
(place by bbox anchor, rows at a column pitch aligned top or bottom), `centroid_map` /
`centroid_error`, `ring_box` (ring inner box on a 0.01 um grid), `tap_ring` (p- or n-tap ring).

## Learned the hard way

- **Ring cuts off grid.** `Assembly.guard_ring` centres its licon/mcon rows on the ring box; when
  the box width is an odd multiple of 5 nm the centre is on 2.5 nm and `snap` rounds the two cut
  edges differently: 0.165 um cuts (KLayout `ct.1_a`/`licon.3`, Magic licon.1/mcon.1). Snap the
  ring box to 0.01 um (`common.ring_box`).
- **Latch-up distance in Magic only.** Magic `drc(full)` flags `P-diff distance to N-tap must be
  < 15.0um (LU.3)` for the inner units of a 57 um wide array with only an outer ring; the KLayout
  deck (feol/beol/offgrid) does not. Fixed with a tap strip (tap + implant + licon + li1, joined
  to the ring's tap and li1 at both ends) in every routing channel.
- **Implant spacing between bare units.** nfet units made with `guard 0` carry nsdm to their bbox;
  0.35 um between units gives nsdm spacing below 0.38 um (KLayout `nsdm.1`/`nsdm.2`). Column gap
  0.40 um.
- **Dummy ties at L=0.15.** The strips of a 0.15 um device are 0.44 um apart: two via1 pads side by
  side (0.32 um) are 0.12 um apart (met1.2), and an L-shaped gate-to-source tie passes too close
  to the drain strip. Tie drain to source with a met1 bar over the top of the strips (one via1),
  and the gate to the source with a bar below the strips plus a short vertical on the source strip.
- **netgen merges multiplier devices**: 10 separate W=10 units in layout against one `mult=10`
  schematic line match ("Merged 156 parallel devices"), also for dummies with all pins on one net.
- **A hierarchical schematic is fine**: netgen flattens the schematic's `delay_cell` because the
  layout (flat) has no such cell; no black box, device counts equal.
- **A weight error may not show as a property error.** With MU3 at mult=20 in the reference,
  netgen "resolved symmetries by property value", swapped X2/X3 and ended with
  `Top level cell failed pin matching.` after `Netlists match uniquely with property errors.`
  `verify.lvs.parse_report` fails it (pins), but its `property_errors` flag looks only for
  "Property errors were found" and stays False here: the owner of `verify/lvs.py` should also
  match "with property errors".
- `xschem_netlist(..., outdir)` needs an absolute outdir (xschem runs in the schematic's folder).

## What falls short

- Only `ctbv_line` is a whole schematic. The DAC array and mixer quad are laid out as their own
  subcircuits (LVS covers MU1..MU5 / MQ1..MQ4 + dummies only); the rest of dac_steer and gilbert,
  and ptat_ref, are not laid out.
- No post-layout simulation of the blocks yet. `verify.pex.pex` runs on them unchanged
  (ctbv_line: 56 devices, 14074 R, 547 C in 1.5 s; mixer_quad: 108 devices, 12069 R, 2603 C in
  1.2 s), but no bench drives the extracted line with real NB/PB bias, and PEX is not in the tests.
- Pins are labels inside the blocks (met2/met3 can leave over the rings); there is no top-level
  assembly of four delay lines, DAC, mixer.
- The DAC routing is matched in structure (every row carries all five drain tracks, same track
  order) but track lengths to the met3 columns differ by up to 4 um between cells.
- The dummy count of the layout (62) is not the schematic's `MDUM mult=8`; see above.
