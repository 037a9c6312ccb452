# Extracted view (`qushape pex`, `--view extracted`, reports/extracted.md)

## What is extracted

Magic extracts the flattened top with coupling C, C to substrate and, through `extresist`,
resistor networks for the nets whose RC delay it finds significant (tolerance 10): the ten
port nets. Of the 64 924 resistors of a full extraction, 64 875 belong to VDD (12 302) and VSS
(52 573): the metal grids plus the substrate and well tap paths (segments from 0.01 ohm to
263 kohm). The signal ports carry 49 resistors between 0.02 and 250 ohm (EN, SEL, TRIG
distribution, 5-7 ohm on the LO inputs, 0.05 ohm on the outputs).

| mode | `qushape pex` | R | C | devices | extraction | 10 ns pulse transient (tt) |
|---|---|---|---|---|---|---|
| signal (default) | `qushape pex` | 49 | 6034 | 1572 | 21 s | 219 s (schematic: 45 s) |
| full | `qushape pex --full-rc` | 64 924 | 6034 | 1572 | 21 s | not finished in 8 min (operating point alone 98 s) |

Why the signal mode keeps what matters:

- Every capacitor is kept. Supply-side C is kept on the collapsed VDD/VSS nodes, so the
  loading of each signal net (its C to the supply and substrate and its coupling to other
  signal nets) is the same as in the full extraction.
- The supply R is dropped. The operating point of the full extraction agreed with the
  schematic within 4 % on the supply current (564 vs 541 uA) and 1.8 mV on IREF_DAC
  (docs/layout-top.md), so the supply grid's IR drop does not move the bias; the shaper's
  dynamic supply current is supplied by the on-chip MIM decoupling (shaper_cdec), whose C is kept.
  What this does not capture: supply bounce between blocks through the grid resistance. Run
  `--full-rc` with an operating point or an AC analysis when that is the question.
- Magic's own `extresist ignore VDD` did not skip the nets in Magic 8.3 (same 64 924 R), so the
  collapse is done on the netlist (`qushape.verify.pex.collapse_nets`: every `VDD.*`/`VSS.*`
  node becomes `VDD`/`VSS`, resistors and capacitors left between a node and itself go).
- Raising a resistance threshold instead would not help: 43 900 of the supply resistors are
  above 10 ohm (substrate paths), so a threshold that removes the mesh also removes every
  signal resistor.

## Where the envelope is measured

The schematic pulse bench reads the envelope as the difference of the mixer tail device
currents, device names that a flat extraction does not keep. The extracted view is measured at
the outputs instead, and so is the schematic when the two are compared
(`ngspice/tb_shaper_pulse_out.control`: v(outp)-v(outn), the supply current and the top-level
drive nets D1/D5, which keep their names):

- two runs per point, LO phase 0 and 90 degrees; I + jQ is brought to baseband with the
  bench's own LO (times exp(+j 2 pi f_lo t)), the offset of each run and the LO leakage (a
  constant phasor after that) are removed, and the envelope is the magnitude
  (`qushape.measure.iq_envelope`). Unit-tested on synthetic Gaussians (sigma 88-263 ps,
  1 GHz, with leakage and offsets): exact on a sine carrier; on a hard-switching carrier
  -7 % at sigma 88 ps, within 1 % from 175 ps (4 f_lo ripple under a pulse shorter than an
  LO period).
- A one-run demodulation (multiply by the LO, low-pass) was tried first and does not work here:
  at 1 GHz LO the envelope (sigma 88-263 ps, spectral sigma 0.6-1.8 GHz) is as wide as the
  carrier, so the 2 f_lo image cannot be filtered off; on stored schematic runs it missed the
  tail-current sigma by 30-45 %.
- Output I/Q against the tail-current probe on the schematic (same netlist, same runs): tt
  setting 1 124.3 ps vs 133.3 ps (-6.7 %); setting 0 over the stored corner runs -11 % to
  +27 %, and +140 % at ss -40 C (tail 95-98 ps, output 226-244 ps). So the brief's hope of
  "the same sigma within a few %" is not met: the outputs see the envelope through the mixer
  switching and the output network, and with a pulse shorter than an LO period the two
  probes are different quantities. The I/Q figure is the one the user receives; the
  schematic <-> extracted comparison therefore uses the I/Q probe on both views, and the
  schematic report's tail-probe figures are not to be mixed with these.

## Findings (reports/extracted.md holds every point)

Three corners (tt 27 C 1.8 V; ss/hh -40 C 1.62 V; ff/ll 125 C 1.98 V) x settings 1 and 2,
both views with the same output probe. The extracted shaper is much slower than its schematic:

| corner | setting | tap delay sch -> ext | sigma sch -> ext | TRIG -> D1 sch -> ext |
|---|---|---|---|---|
| tt | 1 | 113 -> 272 ps | 124 -> 347 ps | 1.7 -> 4.5 ns |
| tt | 2 | 150 -> 362 ps | 154 -> 397 ps | |
| ss/hh | 1 | 148 -> 372 ps | 210 -> 184 ps (pulse malformed, peak 86 mV) | 2.4 -> 6.8 ns |
| ss/hh | 2 | 195 -> 519 ps | 198 -> 173 ps (peak 56 mV) | |
| ff/ll | 1 | 93 -> 229 ps | 106 -> 342 ps | |
| ff/ll | 2 | 126 -> 303 ps | 206 -> 387 ps | |

The static figures do not move: EN-low current 0.008 / 0.035 / 0.251 uA (schematic 0.008 /
0.040 / 0.251), idle supply current within 4 %. LVS matches with no property errors and the
bias node IREF_DAC agrees within 2 mV, so the slowdown is the extracted capacitance: ~55 fF
on each delay-line tap node (T0..T5 of every ctbv_line, routed to the tap mux) and 120-190 fF
on the drive nets D1..D5, against the few fF of device load the current-starved cells were
sized for. The delay line needs sizing against its extracted load (bias current or a buffer
per tap before the long routes); until then the extracted view fails tap delay, envelope
sigma, RMS deviation and (at ss) output peak.

## Where the delay-line slow-down comes from (session 3, measured)

The first guess above (the ~50 fF routes from each tap to the mux) was tested and is wrong:

- A two-inverter buffer per tap inside `ctbv_line` (INV 1/2 + INV 2/6, so the route hangs on
  the buffer, not on the starved stage) left the extracted whole shaper as slow as before:
  tt setting 1 tap delay 279 ps extracted (272 ps without buffers), schematic 117 ps. The
  buffers were taken out again: in the floorplan they widened ctbv_timing from 304 to 355 um
  (top 0.1305 -> 0.151 mm2). In the schematic they did help setting 0 (tt: sigma/tau 1.27
  instead of 1.38, peak 162 instead of 136 mV at LO phase 0: the mux's NOR4 inputs slow the
  starved stage's edge), worth keeping in mind once the area is found.
- Three-stage D drivers in `pulse_drive` (1.5/3, 2/4, 5/10, for the 120-200 fF D routes) were
  tried too: no change in the schematic (set0 sigma/tau 1.373 vs 1.384), +26 um of timing width;
  taken out.
- The extracted timing half alone (`ctbv_timing` extracted by itself, ideal TRIG/SEL/EN,
  150 fF on each D) shows it too: D1..D5 at 293/302/296/285 ps intervals against 120 ps in
  the schematic, with the line bias within 4 mV (NB 0.928 vs 0.932 V) and 15 mV (PB) of the
  schematic. So the bias is right and the time is lost inside the delay cells.
- Extracted `ctbv_line` alone (Magic, signal mode): every internal tap node carries about
  25 fF of wiring capacitance (met2 verticals + met3 channel tracks of the row builder, 3 fF of
  it coupling to the next cell's MID node, which swings the other way), every MID node 12.5-15 fF,
  and the node between the stage-2 pfet starve device (2 x W 20) and MP1 15 fF. The cell was
  sized for C_MID of about 10 fF of device capacitance, and its delay is C dV / I: twice the
  capacitance, twice the delay.

Scaling the cell does not cure it with this layout style. Scratch experiment: `ctbv_line`
alone, ideal bias (NB 0.93 V, PB 0.32 V, line120 at tt), 50 fF on each tap for the route, stage 1
and the stage-2 pull-up (MN0, MNS0, MP1, MPS1) scaled by k, laid out by the same row builder
and extracted:

| k | schematic tap interval | extracted tap intervals | ratio |
|---|---|---|---|
| 1 | 193 ps | 320 / 335 / 320 / 362 / 343 ps | 1.66-1.87 |
| 2.5 | 127 ps | 198 / 209 / 216 / 237 / 204 ps | 1.56-1.86 |
| 4 | 109 ps | 167 / 176 / 198 / 196 / 201 ps | 1.53-1.84 |

The wiring grows with the devices (wider diffusions, longer met2 verticals to the met3 channel),
so its share stays near 40 %, and the intervals differ by up to 20 % from cell to cell (the
channel tracks are not the same length for every cell), which the envelope would see.
(The schematic figures here carry the 50 fF route load; in the shaper bench the schematic line
sees only the mux gates, hence 117 ps there.)

What will fix it (session 3's plan): a hand-drawn delay cell (MID and the tap as short
met1/poly inside the cell, every cell identical, abutted), so that wiring is a small and equal
share; then re-centre the line unit counts.

## The line rebuilt (session 4, measured)

Harness: `ctbv_line` alone, ideal edge, NB 0.932 V / PB 0.314 V (setting-1 bias at tt), 20 fF on
every tap in both views (`qushape.sim.line_alone`, `tests/test_delay_line.py`). Same harness for
every row:

| layout | delay cell | schematic interval | extracted | ratio | cell-to-cell spread |
|---|---|---|---|---|---|
| row builder | session-3 cell | 149 ps | 273-316 ps | 1.94 | 15 % |
| row builder, nfets aligned under their cell's pfets | session-3 cell | 149 ps | 248 ps | 1.66 | 0.2 % |
| row builder, aligned | MOS cap on MID + 4x starve | 147 ps | 206-210 ps | 1.42 | 2 % |
| row builder, aligned | 3-inverter buffered cell (tried) | 196 ps | 285 ps | 1.46 | 0.2 % |
| **hand floor plan** `delay_line.py` | MOS cap + 8x starve, MP1 8 | 148 ps | 167 ps | 1.13 | 0 % |
| **hand floor plan** (final) | + MP1 16, MPS1 L 0.15, MN0 8, MPS0 8/0.15, MP0 4, MN1 1 | 97 ps | 121 ps | 1.24 | 0 % |

Where the rest goes (final cell, stripping extracted C by class): the tap nodes' wiring
(~15 fF: drain-to-source strip coupling of MP1, the met2 gap line to the next cell) costs 16 ps,
the MID wiring (~6 fF) 8 ps. Why the cell was resized: the tap node's delay sensitivity was
1.7 ps/fF with MP1 8 (a slow MID ramp drives the stage-2 pfet); MP1 16 with MPS1 at L 0.15 gives
0.8 ps/fF and a floor of ~75 ps instead of ~127 ps (setting 0 needs 80 ps). The MOS cap (MC) and
the 8x starve device make the delay a matter of device C, and the per-cell jitter noise voltage
fell from 17.9 to 6.8 nV/rtHz (ngspice/timing_noise.spice).

Costs found on the way:
- The reset side must scale with the cell (IN low: MID rises through MPS0/MP0, OUT falls
  through MN1/MNS1): at the 8x cell with the old reset devices the line did not reset inside the
  jitter bench's 5 ns period. MP0 8 together with MPS0 16/0.15 made the schematic transient fail at
  ss/hh -40 C 1.62 V (timestep too small on the trigger-window node, from t = 65 ps; bisected
  device by device); MP0 4 with MPS0 8/0.15 runs.
- Corner spread of the tap delay is larger than with the session-3 cell (set3, schematic,
  tb_tapdelay). Final bias (line 3: PTAT 5 / CTAT 18 units on a x4 diode): tt 214 ps, ss/hh -40 C
  1.62 V 311 ps (+30 %). With the slow lines on PTAT 1 unit (tried): tt 209, tt -40 C 232, tt 125 C
  187, ff/ll 125 C 1.98 V 148 ps (-38 % of 240). The schematic tap-delay row, which passed at 51
  corners (+3.9 points) with the session-3 cell, now fails at the fast-hot corner; the full corner run
  was not repeated. The cell's own delay falls with temperature (|Vtp|) even on nearly pure CTAT
  current, so a bias current that falls with temperature faster than VBE/R is what the line needs.

In the shaper (both views, output I/Q probe, reports/extracted.md): with an interim cell (reset side
MP0 8, MPS0 16/0.15; line bias 16/31 units on line 1) tt setting 1 measured extracted tap 122 vs 113 ps,
sigma 127 vs 113 ps, sigma/tau 1.05, peak 186 mV, and both extracted sigma checks passed. That cell
stopped the ss/hh -40 C transient (above) and was dropped. With the final cell (MP0 4, MPS0 8/0.15):

| corner | set | tap sch / ext | sigma sch / ext | fit % sch / ext | peak mV sch / ext |
|---|---|---|---|---|---|
| tt | 1 | 112 / 123 ps | 116 / 183 ps | 5.9 / 20.1 | 205 / 179 |
| tt | 2 | 151 / 187 | 173 / 301 | 13.2 / 11.0 | 209 / 171 |
| ss/hh -40 C 1.62 V | 1 | transient stops / 157 | - / 284 | - / 11.2 | 0 / 90 |
| ss/hh -40 C 1.62 V | 2 | 203 / 243 | 183 / 130 | 14.3 / 15.3 | 142 / 133 |
| ff/ll 125 C 1.98 V | 1 | 86 / 94 | 95 / 128 | 10.2 / 18.1 | 293 / 233 |
| ff/ll 125 C 1.98 V | 2 | 112 / 141 | 177 / 271 | 11.8 / 13.1 | 289 / 227 |

So the tap delay now follows the schematic within 10-30 % (it was 2.4x), and the peak holds, but
the extracted envelope is wider and less Gaussian than the tap spacing explains (tt setting 1: sigma
1.48 tau); the interim cell did not show this. Not diagnosed this session; candidates are the reset
edges (slower with the final reset devices) and the D1..D5 routes (their edges rise in ~180 ps
extracted against ~85 ps in the schematic, session-3 measurement).

Open problems this session found and left:
- ss/hh -40 C 1.62 V: the whole-shaper transient stopped at 65-80 ps (timestep too small) for settings 1
  and 3; the operating point had NB3 at -376 V. Resolved in session 5 (docs/design-timing.md 4.8): a spurious
  DC solution of the res_xhigh_po model (negative resistance past ~60 V) fed by the off pull-up's DIBL at 377 V;
  source stepping and a supply ramp give NB3 = 0.797 V. The line filter resistors are res_high_po now; the
  pulse bench runs at that corner for settings 0..3 (setting 3 passes).
- Reset: at the line-3 bias the cells do not reset inside the jitter bench's low time (5 ns, also at
  a 10 ns period): the noisy-minus-noiseless jitter came out 0.56 ps, but the raw edge times scatter by
  59 ns (missed triggers), so that figure is not a valid jitter measurement. MNS1 (W 10, NB-starved,
  pulls OUT down on reset) was not scaled with the 8x cell: the first thing to try.
  Session 5: the 59 ns was the standard deviation of the absolute edge times (a 10 ns grid over 20 edges:
  10 ns x std(0..19) = 59.2 ns), not missed triggers; see docs/design-timing.md 4.9 for the reset time and the
  jitter figure.

## Why the extracted envelope was misshapen (session 5, measured)

Probe runs of the whole shaper, tt 27 C 1.8 V, setting 1, LO phase 0, both views, every net of the
drive chain saved (line-1 taps T1_k -> tapmux NOR4 outputs TBk -> pulse_drive outputs DIk -> dbuf
outputs Dk -> the DAC's DDk/DBk and switch gates GSk/GDk). Intervals are 50 % crossings of
successive rising (TB: falling) edges, in ps:

| net | schematic | extracted (session-4 layout) | 10-90 % edge sch / ext |
|---|---|---|---|
| line taps T1_0..T1_5 | 111 111 111 111 111 | 147 149 146 152 155 | 69-73 / 108-123 |
| mux outputs TB0..TB5 | 111 x 5 | 121 144 146 160 207 | 82 / 331-390 |
| pulse_drive DI1..DI6 | 112 112 111 111 111 | 86 149 134 163 206 | 118 / 294-336 |
| drive nets D1..D6 | 114 110 113 112 113 | **37** 150 131 175 255 | 83-114 / 135-289 |

So the tap delay of 123 ps that the report quoted ((D5 - D1)/4) was a coincidence of a late D1
(~50 ps) on a line that runs at 148-155 ps in place: the D spacing itself ran from 37 to 255 ps.
With D1 -> D2 at 37 ps the weight-1 cell never switched to SA (GS1 stayed above 1.17 V) and the
weight-4 cell's dump gate GD3 never released during the pulse: the envelope was not the 1:2:4:2:1
staircase at all. (TRIG -> D1 is 4.1 ns extracted against 1.7 ns: TRIGD's edge is 1.0 ns 10-90 %
against 0.15 ns, which delays the pulse but does not shape it.)

Cause: weak gates on long, coupled routes, and a dbuf sized for the schematic's loads. Extracted C
(wiring, total incl. coupling): D1..D6 119/137/171/190/157/129 fF, of which 20-35 fF is coupling to the
neighbouring D track (D1-D2 35 fF, D2-D3 26, D3-D4 27, D4-D5 28, D4-D6 20); TB0..TB5 61-67 fF (13 fF to
each neighbouring TB) on a 0.84 um NOR pull-down; DI 34-51 fF on a 1.5/3 inverter. dbuf drove D1/D6 with
one 4/12 unit (m 1/3/6/6/3/1, scaled to the DAC gate load of each weight): with ~150 fF of route plus
gates on every D, the weight-1 drives carried twice the load per unit of the others, so D1 and D6 came
~50 ps late. Rising edges that follow each other on coupled tracks at less than an edge time also pull on
each other (the first and last of each bus get no help from one side), which compresses the first
interval and stretches the last.

Bisection on the extracted netlist (same geometry, devices or capacitors edited in the flat netlist):

| variant | D1..D6 intervals | note |
|---|---|---|
| as extracted | 37 150 131 175 255 | |
| TB/DI/D coupling capacitors moved to ground (same total C) | 90 169 123 144 197 | coupling is a part of it |
| tapmux NOR pull-downs and pulse_drive x3 | 78 159 142 167 212 | D1/D6 still late |
| dbuf D stage m 3/4/6/6/4/3 only | 72 154 131 170 211 | D edges 88-154 ps, TB/DI still skewed |
| both | 126 161 142 160 170 | I/Q: sigma 189 ps, RMS dev 14.2 % |

Swap (extracted RF half, schematic timing): the extracted netlist with the dbuf outputs cut and
D1..D6 driven by the schematic's D waveforms gives sigma 98 ps at tau 112 ps (sigma/tau 0.875),
RMS deviation 7.8 %, peak 171 mV. The extracted dac_steer/gilbert/outstage pass the fit with clean
timing; they give a narrower envelope than the schematic RF half (116 ps, sigma/tau 1.03 on the same
probe), a figure for the mixer's owner, not changed here.

Fix (schematic, layout rebuilt by the same builders, same area 0.1176 mm2, DRC 0 on both decks, rings
ok, LVS match): dbuf D stage m 3/4/6/6/4/3 (balance dummies 3/2/0/0/2/3, so every first-stage node still
sees 6 units and the block did not grow), pulse_drive inverters 4.5/9 (were 1.5/3), tapmux NOR4
pull-downs 2.52 um (were 0.84). Re-extracted, same probe:

| net | extracted after the fix | 10-90 % |
|---|---|---|
| line taps T1_0..T1_5 | 150 154 158 155 158 | 112-128 |
| TB0..TB5 | 151 140 159 156 174 | 151-183 |
| DI1..DI6 | 144 141 158 154 170 | 118-135 |
| D1..D6 | 146 143 162 152 161 | 97-148 |

I/Q pair (output probe), tt setting 1: extracted sigma 174 ps at tau 151 ps, sigma/tau 1.154
(+0.2 % from the hand figure; limit 7 %), RMS deviation 14.4 % (was 20.1 %; limit 10 %), peak 197 mV.
tests/test_extracted.py (tt setting 1): 6 passed, 2 strict xfails (RMS fit 14.4 %; sigma agreement 29 %);
the sigma-in-spec check now passes. `python -m qushape.sim.extracted 1 2` (3 corners) was not re-run this
session: reports/extracted.md still holds the session-4 figures.
A further x2 on the NOR pull-downs (netlist edit, not adopted) gave D 152/152/164/155/157 and 3 ps more
per tap on the line.

Schematic view with the new sizes (`tests/test_shaper_schematic.py`, tail-current probe,
reports/schematic-short.md): tt setting 1 tau 117.6 ps (was 112.3), sigma/tau 1.199 / 1.189 at LO 0 / 90 degrees (was 1.135 / 1.244, the 90-degree case now
passes); tt setting 0 1.198 (was 1.405), ff/ll 125 C settings 0 / 3 1.173 / 1.226 (were 1.281 / 1.253)
now pass; ss/hh -40 C setting 3 now runs (tau 321 ps, 1.155). Worse: tt setting 2 sigma/tau 1.062
(was 1.092; 7.7 % under the hand figure, limit 7 %), and ss/hh -40 C setting 0 now stops at 65 ps
(timestep too small), the operating-point problem listed under session 4 that stopped setting 3
before: it moved with this netlist change, so setting 3 running now is not a fix of it.

What is still open:
- The extracted line runs at 150-158 ps in place against 111 ps in the schematic (+37 %); the
  line-alone harness gives 121 vs 97 ps with 20 fF taps, the in-place taps carry 24-35 fF of route to
  the mux. That is the delay-cell owner's; it is why the extracted and schematic sigma no longer agree
  (174 vs 135 ps on the I/Q probe, 29 %, limit 15 %; schematic tau 118 ps, sigma/tau 1.147, RMS 7.9 %)
  even though the extracted sigma/tau (1.154) now matches the hand figure.
- RMS deviation 14.4 %: the D spacing still spreads by +-6 % (143-162 ps), TB4 -> TB5 is still the
  longest interval (the last of a coupled bus), and the D edges are slower than in the schematic
  (97-148 against 83-114 ps). Next steps in order: space or shield the D and TB routes (20-35 fF and
  13 fF of neighbour coupling, above; where on the floor plan that coupling sits was not traced), then a
  local inverter pair at the DAC end of each D route.
- The interim-cell oddity (sigma 127 vs 113 ps with the reset-side-only change) was not re-measured;
  with the D spacing as measured above, (D5 - D1)/4 is not a safe tap figure: any cell or bias change that
  moves D1 relative to the rest changes it.

## The merged session-5 design, extracted (reports/extracted.md, measured 2026-12-16 19:15)

The drive-chain sizing above was measured with the mixer mirrors at L 0.15. The merged design also carries the
L 0.35 mirrors (LO leakage, docs/design-rf.md "Session 5") and the res_high_po line filter. Same harness, both
views with the I/Q output probe:

| corner | set | tap sch / ext ps | sigma sch / ext ps | sigma/tau ext | fit % sch / ext | peak mV ext |
|---|---|---|---|---|---|---|
| tt | 1 | 118 / 152 | 124 / 218 | 1.431 | 5.9 / 13.9 | 179 |
| tt | 2 | 157 / 220 | 169 / 309 | 1.406 | 12.7 / 11.1 | 220 |
| ss/hh -40 C 1.62 V | 1 | 154 / 203 | 203 / 331 | 1.635 | 11.1 / 14.8 | 112 |
| ss/hh -40 C 1.62 V | 2 | 210 / 293 | 179 / 299 | 1.022 | 14.2 / 11.8 | 134 |
| ff/ll 125 C 1.98 V | 1 | 91 / 119 | 110 / 179 | 1.506 | 11.6 / 13.4 | 214 |
| ff/ll 125 C 1.98 V | 2 | 119 / 170 | 193 / 261 | 1.533 | 11.3 / 12.2 | 264 |

- The line in place is 29-39 % slower extracted than in the schematic (it was 1.24x alone, session 4). The tapmux
  NOR4 pull-downs were tripled in session 5 (0.84 -> 2.52 um) so the taps now see more gate load; the line bias
  was centred for the old load. Re-centring the line units for the in-place load is the next step for the tap row.
- The extracted sigma/tau (1.41-1.64 at the settings' own tap) is wider than with the L 0.15 mirror (1.154 at tt s1):
  the L 0.35 tail node is slower. The schematic tail-probe check shows the same at setting 0 (tests/test_shaper_schematic.py).
- Rows that pass on the extracted view: out_peak (111.8 mV worst, settings 1-2), supply_avg (1.53 mA, 30 ns bench),
  disabled (0.20 uA), floating selects (0.81 mA), DAC weight error (1.96 %), LO leakage (-36.0 dB against the
  extracted view's own smallest tt peak of settings 1-2, 164.9 mV; the schematic row's reference is setting 0's
  worst LO phase, 90.5 mV, so the two are not the same figure).

## Commands

- `qushape pex [--full-rc]` writes build/pex/shaper.spice (mode printed).
- `qushape sim envelope --view extracted --setting N --corner C` prints the schematic view's
  figures for the extracted netlist, then the schematic measured with the same output probe
  and the shift.
- `qushape agree --view extracted` uses the I/Q pair for the transistor side.
- `python -m qushape.sim.extracted 1 2` writes reports/extracted.md and reports/extracted.json
  (tt, ss/hh -40 C 1.62 V, ff/ll 125 C 1.98 V; both views; EN-low current).
- CI: tests/test_extracted.py (tt, setting 1).
