# Layout of real shaper blocks (SKY130)

Built with the layout flow of `docs/layout-flow.md` (Magic generators driven by Tcl from Python,
klayout.db placement and wiring, both DRC decks, Magic extraction + netgen LVS, ring check).
Code: `src/qushape/layout/blocks/` (one module per block + `common.py`, `unit_array.py`);
parameters: `layout/ctbv_line.yaml`, `layout/dac_array.yaml`, `layout/mixer_quad.yaml`;
tests: `tests/test_layout_blocks.py`. Everything generated goes to `build/layout/<cell>/`.

```python
from qushape.layout.blocks import delay_line, dac_array, mixer_quad
r = delay_line.build()                   # {'gds', 'cell', 'netlist', 'groups', 'pins', ...}
from qushape.layout import flow
flow.check(r["gds"], r["cell"], r["netlist"], sch_cell=r["cell"])
```

## Results

> `ctbv_line` history: a first hand floor plan was replaced by the netlist-driven row builder
> (`ctbv_line_rows.yaml`) when the delay cell was resized; its met2-vertical/met3-channel wiring
> (~10 fF on every node) made the extracted line 2x slower than the schematic. Since session 4 the line
> is a hand floor plan again, `blocks/delay_line.py` + `layout/ctbv_line.yaml`: identical abutted cells,
> the delay node MID and the tap OUT on short local met1/met2, PB/NB met3 rails in the row gap
> (line alone, ideal bias, 20 fF per tap: extracted/schematic tap interval 1.13, was 1.94).
> The table row below is the old block's.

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
Now built by `unit_array.build` (one wiring for every unit array; `dac_array.py` is a wrapper like
`mixer_quad.py`), channel 3.9 um: 57.08 x 87.59 um = 5000 um^2, 62 dummies; the text below
describes the map, which is unchanged.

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

## Whole blocks, second round: `ptat_ref`, `outstage`, `gilbert`

Code: `src/qushape/layout/blocks/{ptat_ref,outstage,gilbert}.py`;
parameters: `layout/{ptat_ref,outstage,gilbert}.yaml`; tests: `tests/test_layout_blocks2.py`.
All three are the **whole** schematic. `ptat_ref` and `outstage` are compared with the xschem
netlist itself; `gilbert` with the xschem netlist in which only the six generic
`res_high_po W=...` lines carry the fixed-width model name (see below).

```python
from qushape.layout.blocks import ptat_ref, outstage
r = ptat_ref.build()     # {'gds', 'cell', 'netlist', 'devices'}
```

| Block | Schematic | Devices (layout) | Area (bbox) | KLayout feol+beol+offgrid | Magic drc(full) | LVS |
|---|---|---|---|---|---|---|
| `ptat_ref` | `xschem/ptat_ref.sch` | 13 pfet + 8 nfet units, 9 pnp_05v5 (Q1 + 8 x Q8, 3x3 block, Q1 in the centre), 1 res_high_po_0p35, 1 MIM 10x10 | 95.08 x 50.20 um = 4773 um^2 (0.0048 mm^2) | 0 | 0 | Circuits match uniquely, 20 = 20 devices after merging (pnp 9->2 on both sides), 8 pins equivalent, no property errors |
| `outstage` | `xschem/outstage.sch` | 8 MIM 30x30 (XCOP 2, XCON 2, XCDEC 4) | 133.84 x 70.00 um = 9369 um^2 (0.0094 mm^2) | 0 | 0 | Circuits match uniquely, 3 = 3 devices, 6 pins equivalent, no property errors |
| `gilbert` | `xschem/gilbert.sch` (res names fixed-width, below) | quad 64 units (4 x 16, MQ1..4) + tail/bias mirror 192 units (8 x 24, MDA/MDB 24, MTA/MTB 72) as unit arrays, 3 nfet + 2 pfet, 6 res_high_po (2 x 5p73, 4 x 0p35), 3 MIM | 132.78 x 117.66 um = 15623 um^2 (0.0156 mm^2) | 0 | 0 | Circuits match uniquely, 22 = 22 devices (nfet 259->11), 9 pins equivalent, no property errors, `gilbert_quad`/`gilbert_tail` flattened (no black box) |

Run times (2 cores), gen + assembly / KLayout / Magic / extraction + netgen: ptat_ref 1.4-1.8 s /
4.0-4.6 s / 1.2-1.4 s / 1.5 s; outstage 0.6 s / 5.7 s / 1.1 s / 0.7 s; gilbert (both arrays built
too) 1.9-2.1 s / 3.9-5.3 s / 2.5-3.5 s / 7.5-9.4 s. `tests/test_layout_blocks2.py` (10 tests)
41-51 s on `taskset -c 0,1`. Device counts in the tests are read from the netlist, so size/mult
tuning of the schematics does not break them (a changed pnp count needs `pnp_block` in the YAML).

Planted faults in the tests (on a copy of the reference netlist): `XQ8` one unit short of the laid-out
pnps fails LVS ("Property errors were found"); `XCDEC` one unit short fails LVS; `XMTA` halved (the
mission's "mixer tail device halved", here as an LVS check) fails LVS.

### ptat_ref: a two-row channel router
`ptat_ref.py` is a small generic floorplan that other mixed blocks can copy: the pfet row (one
nwell, an n-tap ring = VDD) above a routing channel of met3 tracks (one per net, order in the
YAML), the nfet row (p-tap ring = VSS) below it, MIM to the right of the pfet ring, res and the pnp
block to the right of the nfet ring. Every terminal drops a via1 and runs a met2 vertical to its
net's track (via2 there); rail sources go on met1 straight to their ring; gates are brought out on
met1 to a via left of the device, so L=0.15 devices (strips 0.44 um apart) still get separate
verticals (strip vias use a 0.26 x 0.32 um pad: via1 enclosure 0.055/0.085). The bottom row is
shifted in 0.1 um steps until no met2 vertical of another net is closer than 0.62 um to a
vertical from the top row. MIM plates reach their tracks with met4 risers and via3. The pnp bases
and collectors (all VSS) get mcon rows on their li1 rings under one met1 plate with holes around
the emitters; each emitter's via is offset per pnp row so three emitters of a column have three
verticals.

Devices with m=k are generated as k single units `<dev>_<k>` from a split copy of the netlist
(`split_netlist`); netgen merges them back ("Merged 12 parallel devices").

### outstage
One generator cell per MIM (nx = m), arrays in rows (`rows` in the YAML). The bottom plates of an
array are joined by filling the met3 gaps between the units, the top plates by met4 risers to a met4
bus above the array (pin there, on met4); bottom-plate pin on met3.

### gilbert
Same floorplan as ptat_ref (`gilbert.py` reuses `ptat_ref._Router` and `split_netlist`): MPEN, MCMEN
in the n-tap ring, the three MIMs right of it; MNEN, MOFFA, MOFFB in a p-tap ring, then the quad
and the tail arrays, then the six resistors, under the channel (16 tracks). The arrays are
`unit_array.build` (the mixer_quad builder) with configs in `layout/gilbert.yaml` `arrays`, placed
as subcells; each met3 column is extended up past the array ring and drops a via2 to a met2
vertical to the track; the array's p-tap ring gets a via1 + vertical to the VSS track.
Everything else is generated by Magic from `gilbert_misc.spice` (the netlist without the array
devices, m split into units).

- **No dummies**: gilbert.sch has no dummy device, so the arrays are built with `dummy_ring: 0`
  (a layout dummy would be an extra device in LVS: tried, "Number of devices: 5 / 4"). With no
  dummy rows the outer rows' drain and gate tracks lie outside the units, so `ring_margin` is
  1.6 um (quad) / 2.6 um (tail). To have dummies, the schematic needs e.g. `MQDUM` lines.
- **Resistor model names**: gilbert.sch uses the generic `sky130_fd_pr__res_high_po W=5.73` /
  `W=0.35`; Magic generates (and extracts) `sky130_fd_pr__res_high_po_5p73` / `_0p35` (the generic
  one has no generator), and netgen treats them as different classes: against the raw xschem
  netlist LVS fails only there ("(no matching element)" for the 6 resistors). `gilbert.lvs_reference`
  writes `gilbert_lvs_ref.spice`, the xschem netlist with only those six model names replaced (W
  dropped, L kept); a test checks that nothing else differs. **The schematic owner should use the
  fixed-width symbols** (`res_high_po_5p73`, `res_high_po_0p35`, as ptat_ref.sch does); then the
  reference is the raw netlist.
- **Fix in `unit_array` (compatible)**: a net that is both a drain and a gate (diode-connected
  MDA/MDB: `SA SA VSS`) got a right (drain) column that the left (gate) column then replaced, and
  the drain tracks ran from the array's left edge to the left column: two units were left open
  ("Netlists do not match" on the tail alone). Such a net now keeps its one right column, and every
  track runs across the whole array and on to its column. mixer_quad / dac layouts are unchanged
  (their nets are never both).
- Same-net met2 verticals closer than the via2 pad merge their cuts into a non-square via2
  (KLayout `via2.1a_b`): gilbert's router keeps same-net verticals on one x or 0.62 um apart.

### dac_steer: not laid out; what stands in the way (superseded: see "RF half" at the end)
- **MDUM vs the layout's dummies.** The schematic has `XMDUM VDDA VDDA VDDA VDDA
  sky130_fd_pr__pfet_01v8_lvt L=0.5 W=10 mult=8 m=8` (and `XMSDUM ... pfet_01v8 L=0.15 W=12
  mult=2 m=2` for the switches). `dac_array` lays out 62 dummies (25 x 4 units, one dummy ring:
  27 x 6 - 100). For LVS the schematic's MDUM must be `mult=62` (with the array as it is), or the
  array must have 8 dummies. Tried (script only, not committed): the same 100 units with **one dummy
  column on each side and no dummy rows** (4 x 27 = 108) gives exactly 8 dummies, built by
  `unit_array.build` (VDDA body, `ring_margin` 3.3 um for the outer rows' tracks): KLayout 0, Magic 0,
  and "Circuits match uniquely" against MU1..MU5 + the schematic's own `MDUM mult=8` line. So 8 is
  consistent with "dummies left and right only"; "dummies on every side" needs 62.
- **`dac_array` no longer builds**: dac_steer.sch (working tree, another helper) now drives the
  units from the header node: `XMU1 X1 VBP VDDA VDDA`, while `dac_array.reference` requires
  source/body `VDD` ("MU1: not a unit device of the array (nodes ['X1','VBP','VDDA','VDDA'])").
  The 4 dac tests of `tests/test_layout_blocks.py` fail for that reason (not touched here; the
  owner of `dac_array.py` should take the source/body net from the schematic).
- Size: dac_steer is about 270 single units outside the three arrays (MHDR 100 x W10 hvt, MU 100 + 8
  dummies, MNDUMP 96): per-cell logic 12 devices x 10 units, switches 34, the WQ buffer etc., and 58
  nets. Tried in the two-row channel floorplan of gilbert (arrays via `unit_array`, the DAC with
  `dummy_ring: [0, 1]`): 887 x 154 um = 0.137 mm^2, more than the whole shaper's 0.1 mm^2, and not
  yet clean (183 KLayout m2.2 where column stubs meet verticals). Dropped (not in the tree). It
  needs a per-weight slice floorplan (switch pair + its logic under its DAC column, local nets
  ns/nd/DD/DB/GS/GD kept in the slice instead of on channel tracks).
- `common.centroid_map` now also takes `dummy_ring` as a pair [rows, columns] (an int works as
  before), for the 8-dummy map above.

### Learned the hard way (second round)
- **MIM multiplicity is counted twice by `gen`.** xschem writes `MF=k m=k` for the same k devices;
  `gen.gencell_args` sets `nx = MF * m` (k^2 units). netgen drops `mf`/`mult` and counts `m`, so a
  layout with k^2 units fails as a property error. `outstage` feeds `gen` a copy without `MF`
  (`outstage_gen.spice`). The owner of `gen.py` should use `m` alone (it is harmless for MF=1,
  which is all the earlier blocks used).
- **The pnp generator ignores nx.** `nx 8` gives one kit cell (one device), silently. Generate m
  single units (split netlist) and place them yourself.
- **FET generator with m>1** stacks the units vertically in one cell, each with its own gate pad;
  single units are easier to route.
- **MIM near other met3**: Magic `capm.11` wants 1.34 um from the capm to any unrelated met3 and
  KLayout `capm.2b` flags a via3 too close to the capm: keep the MIM 2.5 um above the channel.
- **Notches between via2 pads**: via2's 0.6 um met3 pad on a 0.4 um track leaves 0.1 um steps;
  two pads 0.18 um apart on the same track give `m3.2`. Tracks as wide as the pad (0.6 um).
- **pnp mcon corners**: mcon rows on both sides of a ring corner must start 0.45 um in, or the
  corner cuts are closer than 0.19 um (`ct.2`/`mcon.2`).

## Timing half `ctbv_timing` (hierarchical) and the logic-row builder

Code: `src/qushape/layout/blocks/{logic_rows,ctbv_timing,timing_met5}.py`; parameters:
`layout/{ctrl_io,tapmux,ctbv_bias,pulse_drive,ctbv_line,ctbv_hdr,ctbv_timing}.yaml`;
tests: `tests/test_layout_timing.py` (11 tests, 78-81 s on `taskset -c 0,1`).

```python
from qushape.layout.blocks import ctbv_timing, logic_rows
r = ctbv_timing.build()          # {'gds','cell','netlist','groups','blocks','tracks','line','seconds'}
b = logic_rows.build("tapmux")   # any FET(+res/MIM) subckt from its yaml: {'gds','cell','tracks',...}
```

### logic_rows: netlist-driven placement and routing (a changed schematic costs a re-run)
`logic_rows.build(block, outdir=None, netlist=None)` lays out any subckt of kit FETs (plus
res_high_po and MIM) by rules, reading the xschem netlist each time; sub-instances (ctrl_in
in ctrl_io, delay_cell in ctbv_line) are flattened with an `<inst>_` prefix.
- pfet row (one nwell, n-tap ring = the block's VDD), met3 channel, nfet row (p-tap ring = VSS).
  Device order = netlist order. Every terminal: via1 + met2 vertical to its net's track (via2
  with a 0.28 um met2 pad, because an L=0.15 device's verticals are only 0.44 um apart); S/D
  strips on the row's rail go on met1 straight to the ring; gates on met1 to a via left of the
  device.
- nfets are placed **first fit**: leftmost x with no overlap and no met2 vertical within
  `vertical_space` of another nfet vertical; a pfet vertical of another net may come closer
  when the pfet net's track can lie *above* the nfet net's track (the two then do not overlap
  in y). These constraints form a vertical-constraint graph that is kept acyclic; the channel
  is packed left-edge, top track first, honouring it (`_pack_tracks`), and nets with disjoint
  spans share a track. (Without this, every nfet had to sit clear of all pfet verticals and
  tapmux was 195 um wide; with it 112 um.)
- `stack: k`: a device of m=n is generated as ceil(n/k) generator stacks (Magic `m=`) of
  parallel units; the units' left strips form one met2 column, the right strips another, the
  gates a third (stacks on the rail get a met2 column to a via1 on the ring). ctbv_bias (about
  400 unit pfets W=0.625) went from 443 x 39 um (single units) to 148 x 52 um (stack 16).
- `max_w: w`: a FET wider than w is generated as n parallel units of W/n; netgen merges
  parallel devices and adds W, so it still matches the schematic's single wide device (the
  delay cell's W=40 pfet as 2 x 20: lower row, P-diff within 15 um of the ring tap, Magic LU.3).
- resistors lie horizontally in a zone under the lowest track (met2 verticals pass over the
  poly); ends jog on met1 to a free x. MIMs sit right of the pfet ring with met4 risers.
- `guard_ring: {group, margin}`: the whole block in one closed, contacted p-tap ring (recorded
  for `ring.check_rings`), tied to the nfet ring by a met1 bridge (the delay line).
- `pin_span: full`: pin tracks run the whole channel (small blocks, room for the parent's via3).
- Pins are met3 labels on the tracks; a pin no device uses gets a labelled met3 stub.

### ctbv_timing top
Blocks are subcells named as their subckts (ctrl_io, ptat_ref, ctbv_bias, ctbv_line x 4,
tapmux, pulse_drive), so netgen compares each by name; MPH (hvt header, m=40) and CDS (4 MIM)
sit in a subcell `ctbv_hdr` (built by logic_rows from the top's own device lines) that netgen
flattens. Every block is rebuilt from the same fresh ctbv_timing netlist (private outdir
`build/layout/ctbv_timing/blocks/`). The delay lines use the hand floor plan
`delay_line.py` (`ctbv_line.yaml`); ring groups are named by instance, XL80 XL120 XL160 XL240.

Floor plan (`rows` in `layout/ctbv_timing.yaml`): row `above` = ptat_ref, tapmux, ctbv_bias,
pulse_drive; row `below` in two tiers, XL80 XL120 ctrl_io next to the middle and XL160 XL240 ctbv_hdr
under them (the compact lines are 95 x 30 um; four in one tier left the met5 router too few tracks). A row may be a list of tiers (each tier block_gap further out; the outer tiers'
verticals cross the inner tier, whose met4 is an obstacle). The rows abut (block_gap 0.6 um,
DRC clean): there is no routing channel.

Router `met5` (`blocks/timing_met5.py`, `placement.router: met5`): met5 is unused inside the
blocks, so every net on two or more block pins (and every top pin) is one horizontal met5 track
(1.6 um, slots at 3.2 um pitch) lying over the blocks, and every block pin (met3 segment: free
x along it; met1/met2 point: via stack) gets a met4 vertical (0.4 um, via3 at the pin, via4 with
a 1.2 um met4 pad at the track). A net takes the free slot nearest the median y of its pins
(nets whose x hulls overlap do not share a slot; a slot is refused if some pin cannot reach it
past the blocks' met4: MIM plates of ctbv_hdr, risers of ctbv_bias/ptat_ref). Verticals keep
0.3 um (m4.2) from all met4 of other nets, and from the same net's unless they share the x
(no notches, no merged via4 cuts), 0.4 um from block met4; the accesses with the fewest clear x
go first. When a pin finds no x, its net is ripped up and re-assigned first with its track near
that pin (later rounds: a seeded random y along the net), up to `route_attempts` rounds. Each top
pin is a met4 riser from its track to the top edge with a met4 pin there (docs/layout-top.md pin
contract; the shaper top reaches it from above). `router: channel` keeps the older floor plan
(two rows around a met3 channel, the met4/met3 constraint router above).

| Item (schematics of 05:55 UTC) | Result |
|---|---|
| Area (bbox) | 304.4 x 137.5 um = 41849 um^2 (0.0418 mm^2; was 430.0 x 146.1 um = 0.063 mm^2); 40 met5 tracks; blocks: 4 x ctbv_line 75.6 x 56.2, ctbv_bias 101.7 x 49.5, tapmux 85.0 x 38.3, ptat_ref 95.1 x 50.2, ctrl_io 83.7 x 24.8, ctbv_hdr 116.8 x 29.9, pulse_drive 17.2 x 24.5 (sum 36.0k um^2, 86 % of the bbox) |
| KLayout sky130A_mr.drc feol+beol+offgrid | 0 |
| Magic drc(full) | 0 |
| LVS (netgen, hierarchical) | Circuits match uniquely; each block compared as its subckt; no property errors; pins matched; only ctbv_hdr (and the schematic's ctrl_in, delay_cell) flattened |
| Ring check | XL80, XL120, XL160, XL240: closed and contacted |
| Planted: met3 track of tap T2 of XL120 cut (instance flattened in a copy) | LVS "Netlists do not match" |
| Planted: met5 track of a two-pin net cut between its via4s (copy) | LVS "Netlists do not match" |
| Planted: gap through tap/li1/met1/licon/mcon of XL160's ring (copy) | ring check fails, names XL160 only |
| Shaper top assembled with it (current shaper.yaml, other blocks as built at 05:49) | 411.6 x 353.8 um; KLayout 0, Magic 0, LVS "Circuits match uniquely" |
| Run times (2 cores) | blocks (7 Magic generations + assembly) 11-17 s, met5 routing 2-5 s, LVS 25-30 s, KLayout 5-6 s, Magic 8-11 s; `tests/test_layout_timing.py` (11 tests) 78-81 s |

Steps from 0.063 mm^2: the lower row in two tiers to a width <= 340 um (0.058); met3 track
pitch 1.0 -> 0.9 um (0.6 track + 0.3 m3.2) in the top and the blocks, device gap 0.8 -> 0.7 um
in the logic blocks (pulse_drive keeps 1.3), block gap 2.0 -> 1.5 (0.055); the met5 router
instead of the channel, block gap 0.6 (0.0418).

**Margin.** 0.0418 against the 0.042 target leaves 150 um^2: a schematic change that makes a
line or ptat_ref taller fails `test_timing_area` (it asserts <= 0.042 mm^2 and <= 340 um wide).
The bbox is set by the four lines side by side (width) and ptat_ref + line + ctbv_hdr (height);
the next room is in the blocks (ctbv_hdr's MIM could go over a block with no met3 in the way;
the W=40 line pfets). The `ctbv_line.py` hand layout and its tests in `test_layout_blocks.py`
follow the old delay_cell sizes.

## RF half: `dac_steer` and `gilbert_rf` (issue 4)

Code: `src/qushape/layout/blocks/dac_steer.py`, `blocks/gilbert_rf.py`; parameters
`layout/dac_steer.yaml`, `layout/gilbert_rf.yaml`; tests `tests/test_layout_rf.py` (7 tests,
100-136 s on `taskset -c 0,1`, in their own folder `build/layout/test_rf/`: the shaper's top level
builds the same blocks). `gilbert_rf.build(outdir)` builds its blocks under `outdir/<block>/`.

```python
from qushape.layout.blocks import dac_steer, gilbert_rf
ds = dac_steer.build()                       # {'gds','cell','netlist','devices','arrays','tracks',
                                             #  'channel_height','track_of','routes','verticals'}
rf = gilbert_rf.build(blocks={"dac_steer": ds})   # {'gds','cell','netlist','blocks','offsets'}
```

| Block | Schematic | Layout | Area (bbox) | KLayout feol+beol+offgrid | Magic drc(full) | LVS |
|---|---|---|---|---|---|---|
| `dac_steer` | `xschem/dac_steer.sch` as it is (T-DRIVE's driver with D6, MOS caps) | 3 unit arrays (DAC 100 + 8 dummies = MDUM, MHDR 100, MNDUMP 96) + about 190 single-finger units in 4 rows + 2 MIM 30x30 | 275.27 x 94.03 um = 25884 um^2 (0.0259 mm^2) | 0 | 0 | Circuits match uniquely, 117 = 117 devices after merging, pins equivalent, no property errors |
| `gilbert_rf` | `xschem/gilbert_rf.sch` | subcells `dac_steer`, `gilbert`, `outstage` | 280.47 x 213.69 um = 59934 um^2 (0.0599 mm^2) | 0 | 0 | Circuits match uniquely, each of `dac_steer`, `gilbert`, `outstage` compared as its own class ("Netlists match uniquely" per cell, no black box, nothing of ours flattened into the top) |

Run times (2 cores): dac_steer build (xschem + 3 arrays + Magic generation + assembly) 12-16 s,
KLayout 8-9 s, Magic 14-15 s, extraction + netgen 30-38 s; gilbert_rf assembly with dac_steer given 5 s
(gilbert 2.4 s, outstage 0.6 s), KLayout 13 s, Magic 22 s, extraction + netgen 46-50 s.

### dac_steer: netlist-driven channel floorplan
One met3 channel; everything else sits on its two sides (YAML `top`, `bottom`, left to right):

    top:    [ VDDA pfet row (MIMs CVA, CBP over it) ] [ MHDR array ] [ steer row ]
    ======== channel: 35 met3 tracks at 0.7 um ========
    bottom: [ VSS nfet row ] [ MNDUMP array ] [ VDD row (MPEN) ] [ DAC array, X1..X5 columns ]

- No device list in the YAML: every device of the xschem netlist that is not in an array goes to
  a row (pfets by body net, nfets to the VSS row, or a named row whose regex matches the schematic
  name, `rows: steer`). A device of m=k is written as the fewest single-finger units of equal
  width <= `w_max` (24 um) that add up to k x W (`units_netlist`); netgen adds parallel widths
  (`parallel {w add}` in the kit setup), so LVS compares against the schematic as drawn.
  Rows are ordered by the trailing digit of the name (the DAC cell), so a cell's driver gates
  sit together. T-DRIVE changed the driver twice during this work (D6, new gates, MOS caps, new
  sizes); each time the layout followed with no edit and LVS matched.
- Arrays are `unit_array.build` subcells (`arrays` in the YAML, 2 rows each so the sides stay
  low); MDUM (m=8) is the DAC array's 8 dummies (`dummy_ring: [0, 2]`, checked against the
  schematic's m).
- Routing: every terminal drops a via1 and a met2 vertical to its net's track (narrow via2 pad,
  0.28 x 0.37 um, so verticals 0.44 um apart clear met2 spacing). Rail terminals (sources, both
  strips of a MOS cap) strap on met1 to their ring. Two verticals of one side and different nets
  are never closer than 0.44 um; a top and a bottom vertical may be, if the top net's track lies
  above the bottom net's: such pairs become edges of a constraint graph (refused if they close a
  cycle), and `pack_tracks` is a constrained left-edge packer (nets with disjoint spans share a
  track). This took the block from 705 x 117 um (global spacing, one track per net) to
  275 x 93 um.
- `edge_pins: all`: every pin's track runs to the channel's left end, where gilbert_rf joins
  VDD VSS EN SA SB to gilbert and extends the rest to its own left edge (with a list, the
  other pins sit at the left end of their own track: 2 tracks less).
- MIMs sit over the VDDA row (rows use met1/met2 only); met4 risers + a track-wide via3 reach the
  tracks. The MIM cell keeps 2.5 um from the channel (Magic capm.11).
- Steering outputs: the switches (MS*, MD*, MSPA/B, MSBL, MSDUM, MPA/B) are the `steer` row,
  right across the channel from the DAC array's X columns. The bottom side (DAC array) is
  placed first (`first_side: bottom`) and X1..X5 are `matched_tracks`: their verticals keep
  0.44 um from every other net (no ordering edge can push them down the channel) and their met3
  tracks are drawn equally long. Measured (`routes`): tracks 20.46 um each (top rows of the
  channel), met2 verticals 32.0 / 33.4 / 45.3 / 34.8 / 35.5 um, i.e. 52.5 / 53.9 / 65.7 / 55.3 /
  56.0 um of wire; 3 verticals each (2 switch units + the array column), X3 5 (its switches are
  W=48 > w_max: two units each). Every switch unit has the same via1 + via2 path.
  `min_units: {"M(S|D)[0-9]+": 2}` gives every X net the same 5 verticals (62-71 um of wire)
  but 18 um more width (0.0272 vs 0.0255 mm^2, both measured with 5 edge pins); it is off to
  keep the RF half under 0.06 mm^2.
  Without matching the tracks were 47-70 um long, each X a different length.

### gilbert_rf
`dac_steer` at the bottom, `gilbert` and `outstage` above it (cells keep their schematic subckt
names, so netgen compares them hierarchically). With `outstage:` in `layout/gilbert_rf.yaml`
(the default now) outstage is built by gilbert_rf (`_outstage_over`): its coupling caps COP, CON
(one row, 134 x 30 um) lie over dac_steer's VSS device row (met1/met2 only): the lowest, then
leftmost spot in dac_steer's bbox where the row's box grown by 1.5 um touches no met3, via2, via3,
met4, capm, via4 or met5 of dac_steer (capm.11). Their top plates go by met4 risers down to a thin met4
bus under the array that ends right of it in a via4 + met5 pad (`outstage.build(top_plate:
met5)`). Not possible: a via4 on the plates (Magic refuses it over their via3 contacts), a met4
bar across the units (the generator's bottom-plate met4 strips at each unit's side: LVS found
top and bottom plates shorted), a bus above (it would cross dac_steer's MIM risers). XN's gap
column lands on CON's pad; XP's met5 runs over CON, then down to COP's pad. The
decoupling MIM CDEC is drawn 2 x 2 (`ny`) right of gilbert, over dac_steer's top. gilbert_rf keeps
312 x 188 um, but right of CDEC 96 x 94 um over dac_steer stay free: the shaper puts dbuf and
trig_win there (docs/layout-top.md, `tuck`). Left of the blocks one met4 column per net shared
by dac_steer and gilbert (VDD VSS EN SA SB): each block's pin track is extended left on met3 to
it, via3 there. In the gap between gilbert and outstage one met4 column per net (XN XP VDD VSS)
from gilbert's track right ends: VSS goes on met3 to the decap's bottom plate, VDD reaches its
met4 bus with a met5 bridge (via4), XP/XN go down beside gilbert to the caps over dac_steer
(before: XP's bridge at its bus, XN's over the outstage top, outstage 134 x 70 um right of gilbert). Top-level
pins: VDD/VSS/EN on the left met4 columns; the other met3 pins of dac_steer and gilbert (WIN,
IREF_DAC, D1..D6, LOP, LON) run on met3 to the left edge (for the shaper's `edge_escape`);
OUTP/OUTN are labels on the outstage's bottom plates, inside the block (not at an edge).
If a block passed in was built from another version of its schematic than the gilbert_rf netlist
holds, it is built again (the test once caught T-DRIVE's edit between two fixtures).

### gilbert.sch: fixed-width resistors
RLP/RLN use `res_high_po_5p73`, RBP/RBN/RT/RB `res_high_po_0p35` (the symbols' L only), so LVS
runs against the real schematic; `gilbert.lvs_reference` now changes nothing. Netlist-equivalent:
ngspice op of tb_mixer (tt, DC window, D3 on) gives identical XP/XN (1.074765 V), VCM
(1.259885 V), SA/SB and supply current with the old and new gilbert.sch.

### Tests (`tests/test_layout_rf.py`)
`_split_width` and `pack_tracks` (order constraints, sharing, cycle refused); every schematic
device laid out with the schematic's m x W (MDUM = the array's dummies); X1..X5 tracks short
(< 1/4 of the block width) and equally long; planted on a copy: one X3 met2 vertical to a steering switch cut
open -> dac_steer LVS fails; gilbert_rf DRC 0 on both decks; gilbert_rf LVS match with each block
compared as its own cell, area <= 0.1 mm^2 (the whole shaper's limit).

### What falls short (RF half)
- **Area.** dac_steer 0.0259 mm^2, RF half 0.0599 mm^2: under 0.06 but not "well under". The
  three blocks alone are 0.0509 mm^2 (gilbert 0.0156 + outstage 0.0094 fixed); the bbox loses
  134 x 48 um above outstage (shorter than gilbert) and 5.2 + 8.2 um of routing columns. Next:
  reshape outstage to gilbert's height (one column of arrays) or put CDEC elsewhere; a
  narrower dac_steer (the VDDA row is the longest part).
- **X routes equal in track length only.** The wire per X differs by up to 13 um (X3, two units
  per switch); with `min_units` on, 62-71 um (see above).
- OUTP/OUTN are interior pins (outstage bottom plates); the shaper's top level must reach them
  from above/below or outstage must bring them to an edge.
- The SA output runs the whole channel to the left edge pin (SA is an edge pin for gilbert).
- No PEX of the RF half yet; `verify.pex.pex` should run on it unchanged.
