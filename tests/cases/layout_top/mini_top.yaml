# Floorplan of the reduced test top (same format as layout/shaper.yaml).
cell: mini_top
schematic: tests/cases/layout_top/mini_top.spice
include_schematics: [xschem/trig_win.sch, xschem/ctbv_line.sch, xschem/dbuf.sch]
blocks:
  xwin: {cell: trig_win, builder: "qushape.layout.blocks.logic_rows:build", args: [trig_win]}
  xline: {cell: ctbv_line, builder: "qushape.layout.blocks.delay_line:build"}
  xdb: {cell: dbuf, builder: "qushape.layout.blocks.logic_rows:build", args: [dbuf]}
  xcdec: {cell: mini_top_cdec, prims: [CDEC]}
ring_groups: [xline/line]   # the delay line must keep its guard ring in the top
rows:
  top: [xcdec, xline]   # line on the right: with the line on the left the riser router left two met4 risers 0.29 um apart (m4.2; router bug, session 4, not fixed)
  bottom: [[xdb, xwin]]   # a column: trig_win's risers pass over dbuf (as in the shaper)
track_order: [VDD, VSS]
track_width: {VDD: 2.0, VSS: 2.0}
# CDEC's two caps drawn as 2 rows of 1 (the shaper's CDEC: 2 x 2)
prims: {ny: 2, stub: 3.0, bus: below, bus_offset: 1.2, bus_width: 2.0, riser_width: 2.0, gap: 4.0}
placement:
  channel_gap: 1.5     # block edge to the outermost track edge
  track_width: 0.4     # signal tracks (via3 pads on them no wider), as in the shaper
  track_space: 0.3     # between track edges
  block_gap: 4.0       # between blocks in a row
  riser_width: 0.4     # met4 riser from a block pin to its track
  jog: 6.0             # furthest sideways met4 jog tried at a pin
  riser_pitch: 1.0     # riser slots of one block: 0.4 riser + 0.6 (via3 pad 0.6 + m4 space 0.3)
