# Layout flow (SKY130): generators, klayout.db assembly, DRC, LVS, PEX, ring check

Proved on a sample block, `tests/cases/layout_sample/sample.sch` (drawn in xschem with the kit
symbols): two inverter taps IN -> TAP1 -> TAP2 (the delay-line stand-in, 2 nfet + 2 pfet) in their
own p-tap guard ring, then `res_high_po_0p35` (L=5, TAP2 -> ROUT) and `cap_mim_m3_1` (5x5, ROUT -> VSS).
Everything generated goes to `build/layout/<cell>/` (ignored); no GDS, .ext or extracted netlist is committed.

## API

| Step | Call | Returns |
|---|---|---|
| netlist | `qushape.verify.lvs.xschem_netlist(sch, outdir=None)` | Path of `<stem>.spice` (headless xschem, `top_is_subckt 1`) |
| devices | `qushape.layout.gen.generate(netlist, options, cell=None, outdir=None)` | `{"cell","pins","devices":{name:{"gds","magic_cell","kind","model","nodes","params"}}}`; also `devices/gen.tcl`, `devices/<inst>.gds`, `devices.json` |
| assembly | `qushape.layout.place.Assembly(name)`: `add_device(inst, gds, kind)`, `place(inst, x, y, rot=0, mirror=False)`, `bbox(inst)`, `terminals(inst)`, `rect(layer, DBox)`, `wire(layer, pts, width=None)`, `via(name, x, y)`, `stack(x, y, lower, upper)`, `pin(net, metal, x, y)`, `declare_group(name, members)`, `guard_ring(name, inner_box, members)`, `write(gds)` | `write` also writes `<cell>.groups.json` for the ring check |
| area | `qushape.layout.place.bbox_area(gds, cell=None)` | `{"width_um","height_um","area_um2","area_mm2"}` |
| sample | `qushape.layout.sample.build(cfg=None, outdir=None)` | `{"gds","cell","netlist","groups","devices"}` |
| DRC gate | `qushape.verify.drc.drc(gds, cell, workdir=None, threads=2)` (the one `qushape drc`, `layout.flow.check` and the tests call); also `klayout_drc(...)`, `magic_drc(...)`, `format_counts(res)` | `{"ok","klayout":{"total","rules":{rule:n},"report","seconds"},"magic":{...},"failures":["klayout: 1 error (m1.7: 1)", ...]}` |
| LVS gate | `qushape.verify.lvs.lvs(gds, cell, schematic, workdir=None, sch_cell=None)` (schematic `.sch` or `.spice`; the one `qushape lvs`, `layout.flow.check` and the tests call); its verdict is `parse_report(report, netgen_output)` | `{"ok","match","final","property_errors":[one line per parameter],"pin_mismatch","black_boxes":[own cells],"unmatched_nets":[{"cell","side","net"}],"cells":{cell:{"devices":[lay,sch],"nets":[lay,sch],"result"}},"failures":[...],"report",...}`; writes `lvs_verdict.json` (netgen's own JSON stays `lvs.json`); never raises on a mismatch |
| PEX | `qushape.verify.pex.pex(gds, cell, workdir=None, rthresh=1.0, cthresh=0.01, mode="full")` (mode "signal": supply meshes collapsed, docs/extraction.md); `simulate(netlist, cell, bench, workdir, corner="tt")`; `subckt_pins(netlist, cell)` | `{"netlist","resistors","capacitors","devices","seconds"}`; `simulate` -> `{"ok","meas","log"}` |
| ring gate | `qushape.layout.ring.check_rings(gds, cell=None, groups=None)`; `format_result(res)` | `{"ok","groups":{name:{"ok","closed","contacted","own","shared_with","reason"}},"missing":[names]}`; two groups in one ring hole (their innermost closed tap ring) both fail |
| picture | `qushape.layout.picture.picture(gds, png=None, width=1600, height=900)` | Path of the PNG (klayout `-zz`, `pya.LayoutView`, kit `.lyp`) |
| all checks | `qushape.layout.flow.check(gds, cell, schematic, sch_cell=None, groups=None, area_limit_mm2=None)` | all of the above plus seconds per step; writes `flow.json` |
| faults | `qushape.layout.faults.cut(gds, out, layers, DBox)`, `move(gds, out, layer, inside_DBox, dx, dy)`, `pin_position(gds, net)` | always on a copy |

Every tool failure (missing output, Magic Tcl error, clamped generator parameter, timeout) raises
`qushape.QushapeError` with a one-line message that names the log file.

Parameters are data: `layout/tech.yaml` (layers, via cut and pad sizes, wire widths, guard-ring
widths and cut pitch) and `layout/sample.yaml` (generator options per device class, pitches, gaps,
ring margin, groups that need a ring).

## Measured run times (this machine, sample block, 287 um^2)

| Step | Time |
|---|---|
| xschem netlist + Magic generation of 6 devices + klayout.db assembly | 0.8 s |
| KLayout `sky130A_mr.drc` feol+beol+offgrid, thr=2 | 3.8-5.8 s |
| Magic `drc(full)` | 0.3-1.3 s |
| Magic extraction + netgen LVS | 0.5 s |
| Magic PEX (flattened, extresist) | 0.4 s |
| ngspice transient of the PEX netlist (2.5 ns, load of the kit lib included) | 4-5 s |
| picture | 2.3 s |
| `tests/test_layout_flow.py`, 10 tests, pinned to 2 cores (`taskset -c 0,1`) | 13-20 s |

Results on the sample: KLayout 0 errors, Magic 0 errors, "Circuits match uniquely." with no property
errors and pins equivalent, ring check passes for `chain`, PEX netlist 6 devices + 667 R + 54 C;
tpd IN->TAP1 36 ps extracted vs 26 ps schematic, IN->TAP2 83 ps vs 45 ps.

Planted faults (each on a copy of the GDS or netlist), all caught:
- TAP1 met2 cut between the first drain and the second gate: netgen "Netlists do not match."
- gap cut through tap/li1/met1/licon/mcon on one side of the ring: ring check fails, names `chain`
  ("no closed p-tap ring around the group"); a group with no ring at all is named as well.
- TAP2's met2 drain strap moved to 0.10 um from a via1 pad: KLayout `m2.2` (Magic also: met2.2).
- M3 W=1.5 in the schematic copy: netgen "Property errors were found" -> not ok.
- generator clamp (nfet W=0.2): `QushapeError ... (clamped)`.

## The gates just past their limits (`tests/test_gate_limits_layout.py`, 24-36 s on 2 cores)

Tiny layouts built in the test, each case one step past a rule and its twin one step inside:

| Gate | Case | Verdict |
|---|---|---|
| DRC | met1 hole 0.375 x 0.375 um (0.1406 um2) and poly 0.075 um from n-diff | passes both decks |
| DRC | the hole 0.370 x 0.375 um (0.1388 um2 < 0.14) | `klayout: 1 error (m1.7: 1)`, Magic 0 (no hole rule) |
| DRC | poly 0.070 um from n-diff | `magic: 1 error (poly spacing to Diffusion < 0.075um (poly.4): 1)`, KLayout 0 (no poly.4 in the deck) |
| LVS | `lvs_top` = two of our cell `lvs_cap` (one MIM 2 x 2) in series, `tests/cases/lvs_tiny/lvs_top.spice` | match |
| LVS | cap W 2.03 in the schematic (1.5 %, netgen's kit tolerance is 1 %; 2.01 passes) | `property error: lvs_cap: sky130_fd_pr__cap_mim_m3_1:C1 w layout 2, schematic 2.03` |
| LVS | X2 on a net M2 of its own in the schematic | `lvs_top: 3 nets in the layout, 4 in the schematic`, `schematic net M2 has no match` |
| LVS | `lvs_cap` emptied in the schematic | netgen says "Circuits match uniquely." (compares the cell by its pins only); the gate: `black box: lvs_cap` |
| ring | two lines, each in its own ring; abutting rings (one tap polygon, two holes); both inside a third ring | passes |
| ring | 1 um gap through the left side of L2's ring | fails, `missing == ["L2"]`, "no closed p-tap ring around the group" |
| ring | one ring around both lines | fails, both named, "shares its ring with L2" / "... L1" |

Black boxes are read from netgen's console output ("Circuit X contains no devices.") and its
report ("are black boxes", "treated as a black box", a cell compared by its pins with no
summary of its own); the kit's device models (`sky130_fd_pr__*`) are placeholders by design.

## Rules learned the hard way

- `magic::gencell` returns 0, not the cell name, and it reuses an existing cell when the parameters are
  identical (M1 and M3 share one cell). Find the cell with `select cell X<inst>; instance list celldef`.
- Cell names get a random suffix per run (`sky130_fd_pr__nfet_01v8_P23XDU`); never key anything on them.
- A Tcl error stops Magic's script but Magic still exits 0: scan the log for `Error`.
- `sky130_fd_pr__res_high_po` (with `w=`) has no Magic generator ("No import routine"); only the fixed
  widths 0p35/0p69/1p41/2p85/5p73 do. `gen` maps w to those and refuses other widths. For LVS the
  schematic must then use the same fixed-width model name.
- The pnp generator places the kit's fixed cell `sky130_fd_pr__rf_pnp_05v5_W3p40L3p40` (read from
  libs.ref), it has no parameters to read back. It extracts as `sky130_fd_pr__pnp_05v5_W3p40L3p40`
  (Emitter met1 in the centre, base li1 ring, collector = substrate) and is DRC clean alone.
  The lead should decide whether that counts as a "kit macro" (it is what the generator does).
- FET generator options that make wiring easy: nfet `guard 0 topc 1 botc 0` (one gate pad on top),
  pfet `guard 1 topc 0 botc 1 viagt 100` (n-tap ring in its well with met1 on the top side, which is VDD).
  The met1 gate pad alone is below met1 minimum area; the gate bar between the two pads fixes it.
- The MIM cell brings both plates up on met4: the met4 over `capm` is the top plate (netgen pin 1,
  xschem `c0`), the met4 strip on the via3 column is the bottom plate (met3, `c1`). Route to both on met4
  through a met2-met3-met4 stack at least 1.5 um outside the cap.
- Via pads: via1 needs 0.32 um square met1/met2 pads (enclosure 0.085 on a side), the 0.23 um S/D strips
  of the generator are too narrow to take a via without a pad.
- Run every tool in its own work folder with absolute paths (Magic and netgen resolve relative paths
  against their cwd, and netgen then reports "No file" but still exits 0).
- Magic PEX: `ext2spice lvs` first, then `cthresh`/`rthresh`/`extresist on`, or the thresholds are reset.
  Glob `*.ext` also matches `*.res.ext`.
- netgen prints "... are black boxes" for the kit's primitive models (`cap_mim_m3_1`): that is normal.
  Our own device cells are flattened ("Flattening unmatched subcell"); `lvs()` fails on a black box of
  any cell that is not a `sky130_fd_pr__` primitive.
- Ring check: wires that reach from the ring into its inside (nfet sources to the VSS ring) make the
  merged metal's hole smaller than the group box. Test "the polygon with holes filled covers the group
  and one hole overlaps it", not "a hole contains the group".

## Pointing it at the real shaper

1. Netlist `shaper.sch` with `xschem_netlist`; it must be flat or flattened to kit devices for `gen`
   (it refuses non-kit instances with a one-line error).
2. `gen.generate(netlist, yaml["generator"])` makes every device.
3. Write a placer like `sample.py` with `Assembly`: `declare_group` + `guard_ring` for each of the
   four delay lines (names as in the YAML), rails and pins on `/16`.
4. `flow.check(gds, "shaper", "xschem/shaper.sch", area_limit_mm2=0.1)`.

## What falls short

- The placer/router is a set of helpers (rect, wire, via, stack, ring), not an automatic router; each block
  needs its placement script. There is no common-centroid DAC generator yet.
- `gen` handles `m`/`mult` by the generator's `m` (FETs), `nx` (caps, res, pnp); multi-finger FETs come
  unstrapped from the generator and must be strapped by the placer.
- PEX is checked by "simulates and is slower than the schematic", not against figures.
