# Top assembly of the shaper (`qushape layout | drc | lvs | pex`)

Code: `src/qushape/layout/top.py` (assembly and router), `src/qushape/verify/signoff.py` (the four
commands, `build/verify/<top>_<step>.json`, `reports/layout.md`); floorplan `layout/shaper.yaml`;
reduced test top `tests/cases/layout_top/mini_top.{spice,yaml}`; tests `tests/test_layout_top.py`,
`tests/test_cli_layout.py`.

## How the top is built

1. The top's schematic netlist (xschem, `top_is_subckt`) gives the block instances and, per
   instance line, which top net each block pin takes.
2. Each block is built by its module, imported lazily (`builder: module:function` in the YAML);
   a missing module or a failing builder is one line. Top-level kit devices (CDEC) become one
   subcell (`shaper_cdec`): MIM array, bottom plates on met3 with a stub out to the left, top
   plates on a met4 bus on the channel side.
3. Blocks are copied into one layout as cells named as their schematic subckts (hierarchical
   LVS: netgen compares `trig_win`, `dbuf`, `ctbv_timing`, `gilbert_rf`, ... by name; device
   cells and `shaper_cdec` are flattened; a black box of an own cell fails `lvs()`).
4. Two rows around one channel: the top row's blocks stand on the channel, the bottom row's
   hang from it. A row entry that is a list is a column of small blocks stacked away from the
   channel (first entry on it): their risers pass over the blocks nearer the channel on met4,
   which the router checks like any other geometry (trig_win and dbuf have no met4). A block may
   be turned (`rot: 0/90/180/270`) or flipped (`mirror: true`, about x) in its `blocks:` entry,
   e.g. to face a top-row ctbv_timing's pins down. `prims.ny` draws each top-level MIM array as
   ny rows of the same caps (CDEC 4 x 30x30 as 2 x 2: no schematic change). Signal tracks are
   0.4 um met3 at 0.7 um pitch; the via3 pads where risers land on them are no wider than the
   narrowest track (0.4 encloses via3 by 0.1). Every net on two or more block pins is a met3 track in the channel (VDD/VSS
   2 um wide next to the top row); a top pin on one block only gets its pin text on that
   block's pin shape (with a small patch of the same metal inside the shape), no track.
5. Router: for each block pin a met4 riser from the pin to its track. Candidates: points on the
   pin's shape (0.4 um via3 pads, so they fit the blocks' 0.4 um met3 tracks), then any met3/met4
   shape of the same net inside the block (joined through via3), nearest the channel first, with
   met4 jogs sideways. Every candidate is checked against all geometry on each layer it touches
   (spacing to other nets' shapes and to the net's own shapes it does not overlap; no met4 near
   capm) and against the risers already drawn. Riser x slots per block are dealt earliest-
   deadline-first (pitch 1 um) so a block's risers do not box each other in. Blocks listed under
   `edge_escape` (gilbert_rf) send their left-edge met3 pins sideways to columns left of the block.
   A pin with no clean riser is a one-line error naming block, pin and what blocked it.
6. Ring groups of the blocks (`<cell>.groups.json`) are moved into top coordinates as
   `<instance>/<group>`; `qushape drc` runs the ring check on the top and fails when a group
   listed in `ring_groups` is absent or its ring is open.

## Pin contract for blocks (what the router can reach)

A block pin is a text on a `/16` pin layer (met3 or met4 preferred) on a shape of that net. The
router reaches it when some met3/met4 shape of the net (the pin's own or one joined to it by
via3) has a clear straight met4 path (0.4 wide, 0.3 spacing) to the block side facing the
channel: bottom-row blocks upward, top-row blocks downward; or, for `edge_escape` blocks, when
the pin's met3 shape starts within `edge_reach` of the left edge.

## Floorplan

```
 y
 ^   +--+-----------------+------------------------+
 |   |ec|  gilbert        | CDEC(o) | trig_w  |    |    top row: gilbert_rf stands on the channel;
 |   |  |                 | 2x2     | dbuf    |    |    dbuf/trig_win tucked on its shelf
 |   |  +-----------------+---------+---------+----+    ({tuck: [xdb, xwin]}), risers over dac_steer
 |   |  | dac_steer  (COP/CON over its VSS row)      |
 |   +--+--------------------------------------------+
 |   ======== channel: VDD, VSS (2 um), 16 signal tracks 0.4 um at 0.7 um pitch (met3) ========
 |   +-------------------------------+ +----+
 |   |  ctbv_timing (outputs on top) | |CDEC|     bottom row: hangs from the channel
 |   |  XL80/120/160/240 in rings    | |1x4 |     (shaper's MIM array, met4 bus up)
 |   +-------------------------------+ +----+
 ec = edge_room: columns where gilbert_rf's left-edge met3 pins rise to the channel (8 pins)
 CDEC(o) = outstage's decoupling MIM (inside gilbert_rf)
```

A row entry `{tuck: [blocks]}` (`top.place_rows` / `_tuck`) is a column of small blocks placed
on a shelf of the blocks already in that row: at each x its channel-side edge goes block_gap
above the highest drawn shape (any layer) of the row's blocks under it, and the x kept is the
one with the smallest overall bbox (then the leftmost). Its risers pass over the block below on
met4 and are checked by the router like any other. Here the shelf is dac_steer's right part,
right of outstage's CDEC: dbuf (70 x 46) and trig_win sit there, so the bottom row is only
ctbv_timing + the shaper's CDEC (one column of 4, 35 x 130).

Width = ctbv_timing + 4 + 35 (CDEC); height = ctbv_timing + 18.5 um channel + gilbert_rf.
Tried and dropped: dbuf with `stack: 3` (50.6 x 63.5 um) fails Magic LU.3 (36 um pfet stacks);
`max_w` variants are no narrower than 70 um; dbuf turned 90/270 degrees does not route (DI1/D3
risers blocked); trig_win tucked under ctbv_timing does not route (its VDD riser).

Area budget (why 0.092 mm2 is out of reach by floorplan alone): ctbv_timing 304 x 138 (0.042)
and gilbert_rf 312 x 188 (0.059) are set by their contents; gilbert_rf's height is gilbert
(133 x 100, fixed here) on dac_steer (307 x 95), already nested 7.5 um; gilbert cannot stand beside
dac_steer unless dac_steer is about 180 um wide, and at the same density that makes it about
160 um tall (no gain). The non-overlapping contents alone (timing, dac_steer, gilbert, dbuf,
trig_win, channel) add to about 0.094 mm2 even with every MIM over device rows. Going below
needs denser blocks: dac_steer is 60 % empty (156 single devices 4.3k um2 + arrays 7.2k um2 in
29.3k um2; its channel of 35 tracks is 27 um tall over 307 um), gilbert about half empty.

## Measured after the area floorplan (16 Dec, 08:10-08:40 UTC, branch `area`)

| Step | Result |
|---|---|
| `qushape layout` | 343.26 x 345.07 um = 0.1185 mm2 (was 378.15 x 345.07 = 0.1305), still OVER the 0.1 mm2 row by 0.0185: exit 1. Blocks: ctbv_timing 304.4 x 138.3, gilbert_rf 312.5 x 188.3 (outstage's COP/CON now over dac_steer, its CDEC 2 x 2 right of gilbert), dbuf 69.8 x 45.9 and trig_win 29.2 x 28.3 on gilbert_rf's shelf, CDEC 34.9 x 129.6 beside ctbv_timing. 76 s |
| `qushape drc` | KLayout 0 (33 s), Magic 0 (79 s); rings XL80/120/160/240 closed and contacted |
| `qushape lvs` | Circuits match uniquely, no property errors, pins equivalent, no own black box (236 s) |
| tests | `tests/test_cli_layout.py tests/test_layout_top.py tests/test_layout_rf.py` + the three outstage tests of `test_layout_blocks2.py`: 36 passed, 2 xfailed (shaper area over 0.1; RF 0.045 target), 15 min 53 s on 3 cores (machine shared) |

Steps: dbuf/trig_win on the shelf instead of beside ctbv_timing: 365.3 x 345.1 = 0.1260;
outstage's coupling caps over dac_steer (shelf 166 um instead of 32 um wide): 0.1185.

**ctbv_timing growth.** The timing block as built from /work/main at 08:09 (tap buffers, bigger
D drivers) is 354.8 x 144.6 um (+17 % wide, +23 % area, more than the 5-10 % expected). In
this floorplan the width would then be 354.8 + 4 + 35 (CDEC) = 394 um and the bbox about
394 x 351 = 0.138 mm2; with the CDEC moved to the top row (`top: [xrf, {tuck: [xdb, xwin]},
{tuck: [xcdec]}]` and `prims.bus: below`, so it stands on the channel right of gilbert_rf with its bus facing the channel) about 362 x 351 = 0.127.
Not built here (the timing change is not on this branch).

## Measured (this machine, 16 Dec, block GDS as their helpers had them then)

Whole shaper (`layout/shaper.yaml` above; 18 routed nets, 42 risers, 8 top pins direct on block
pins), 05:58 UTC builds:

| Step | Result | Time |
|---|---|---|
| `qushape layout` | 411.6 x 344.3 um = 0.1417 mm2, OVER the 0.1 mm2 row by 0.0417 mm2: exit 1. Block bboxes: ctbv_timing 304 x 137, gilbert_rf 312 x 188, dbuf 103 x 30, trig_win 29 x 28, CDEC 68 x 66 (sum 0.1092 mm2). Before this floorplan (05:35, older blocks 429 x 146 and 280 x 214): 569.4 x 386.9 = 0.2203 mm2; the same older blocks in this floorplan: 429 x 379 = 0.162 mm2 | 31-40 s (xtim 14-16 s, xrf 8-11 s, xwin 1 s, xdb 2-3 s, cdec 0.3 s, assembly 4-8 s) |
| `qushape drc` | KLayout 0, Magic 0; rings xtim/XL80, XL120, XL160, XL240 closed and contacted | 40-70 s + 1-2 s |
| `qushape lvs` | "Circuits match uniquely", no property errors, pins equivalent, no own black box; every block cell compared by name | 55-97 s |
| `qushape pex` | 1599 devices, 45 R, 6394 C (mode signal) into build/pex/shaper.spice | 19-28 s |

Channel: 26.5 um (0.6 um tracks at 1.2 um pitch) -> 19.3 um (0.4 um at 0.7 um). channel_gap
stays 1.5 um: at 0.8 um the VDD track came 1.0 um from a ctbv_timing MIM at its top edge (capm.11
wants 1.34 um to unrelated met3); the router now checks every track against block met3 (0.3) and
capm (1.4) and names the track instead of leaving it to DRC.

`tests/test_cli_layout.py` runs this chain (area strict-xfail while the blocks are too large;
a block cell failing LVS becomes a strict xfail naming it, the `shaper` cell itself must match):
whole file + `tests/test_layout_top.py`: 3 min 03 s on 2 cores (`taskset -c 2,3`, 06:00 UTC), 22
passed, 1 xfailed (area: the reason carries the measured bbox, then 412 x 345 um = 0.1420 mm2).

Extracted view: `verify.pex.bench_netlist` rewrites the PEX subckt line in the schematic's pin
order; the extracted shaper loads in ngspice and its operating point agrees with the schematic
(tt, EN high, inputs low: supply 564 uA vs 541 uA, IREF_DAC 0.7745 V vs 0.7763 V; net names such as
D1 and IREF_DAC are kept by labels on the top tracks). The full pulse transient of the flat PEX
(70k R) did not finish in 8 min (OP alone 98 s vs 5 s), and `ngspice/tb_shaper_pulse.control`
measures the envelope on the device currents `@m.x1.xrf.xmix.xmta...`, which a flat extraction
does not have: the extracted pulse needs an envelope measured at the outputs and a lighter
extraction. Both are now in place (default `qushape pex` collapses the supply meshes, the
envelope is read at the outputs): see docs/extraction.md and reports/extracted.md.

Reduced top (`mini_top`: trig_win + ctbv_line (logic-row builder, guard ring) + dbuf + 2 x 10x10
MIM): 110 x 121 um; build 6 s; KLayout 0 / Magic 0 (11 s); ring `xline/line` ok; LVS "Circuits
match uniquely" with trig_win/dbuf/ctbv_line compared as cells (11 s); PEX 102 devices (3 s).
Planted faults, each on a copy: the T2 tap's riser cut open fails LVS; a gap in the ctbv_line ring
(cut in the subcell) makes the ring check name `xline/line`; a riser moved to 0.1 um from its
neighbour fails KLayout m4.2.
