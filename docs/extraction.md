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

What will fix it (not done in this session): a hand-drawn delay cell (MID and the tap as
short met1/poly inside the cell, every cell identical, abutted), so that wiring is a small and
equal share; then re-centre the line unit counts on the extracted view, with the route load
of each tap kept equal (buffer per tap only once the cell itself is compact).

## Commands

- `qushape pex [--full-rc]` writes build/pex/shaper.spice (mode printed).
- `qushape sim envelope --view extracted --setting N --corner C` prints the schematic view's
  figures for the extracted netlist, then the schematic measured with the same output probe
  and the shift.
- `qushape agree --view extracted` uses the I/Q pair for the transistor side.
- `python -m qushape.sim.extracted 1 2` writes reports/extracted.md and reports/extracted.json
  (tt, ss/hh -40 C 1.62 V, ff/ll 125 C 1.98 V; both views; EN-low current).
- CI: tests/test_extracted.py (tt, setting 1).
