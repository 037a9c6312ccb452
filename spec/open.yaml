# The open-figures list: every figure not yet met, and only those.  The one
# place where a failing figure is written (no xfail, no skip anywhere else).
#
# An entry names the spec row, the view (schematic | extracted | layout), the
# exact point (corner as `qushape.sim.corners.Corner` prints it, setting, LO
# phase, case), the measured figure with a band, the limit as the gate states
# it, and why.  CI (tests/test_gate.py, tests/test_extracted.py,
# tests/test_cli_layout.py) measures every gated figure and fails when a failing
# figure is not listed here, when a listed figure passes, when a listed figure
# leaves its band (worse or better) and when a listed figure is not measured.
# `qushape open` prints this list; .ci/run prints it on every run.
open:
- row: tap_delay
  view: schematic
  point:
    corner: ss/hh -40C 1.62V
    setting: 3
  figure: 316.4
  band: [306.9, 325.9]
  limit: 240 ps +-30 %
  why: 'slow-cold 316 ps, +31.8 %: open-loop starved line over PVT: every open-loop line measured has a 1.4-2x max/min
    floor (docs/design-timing.md, recipes: 63 points); the timing core is decided in issue 12'
- row: tap_delay
  view: schematic
  point:
    corner: ff/ll 125C 1.98V
    setting: 3
  figure: 150.7
  band: [146.2, 155.3]
  limit: 240 ps +-30 %
  why: 'fast-hot 151 ps, -37.2 % (max/min 2.1 with the slow-cold point): open-loop starved line over PVT: every
    open-loop line measured has a 1.4-2x max/min floor (docs/design-timing.md, recipes: 63 points); the timing core
    is decided in issue 12'
- row: envelope_rms_dev
  view: schematic
  point:
    corner: tt 27C 1.80V
    setting: 0
    lo_phase: worst
  figure: 11.64
  band: [11.29, 11.99]
  limit: <= 10 %
  why: 'fit with sigma held at 1.151 x the run''s 74 ps tap (the definition since issue 14): the envelope is 31 % wider
    than hand (sigma/tau 1.51, the mixer-tail pole), so a hand-width Gaussian misses it (the free fit reads 8.5 %);
    the envelope chain is decided in issue 13'
- row: envelope_rms_dev
  view: schematic
  point:
    corner: ff/ll 125C 1.98V
    setting: 0
    lo_phase: worst
  figure: 10.84
  band: [10.51, 11.16]
  limit: <= 10 %
  why: 'fit with sigma held at 1.151 x the run''s 62 ps tap: the envelope is 30 % wider than hand (sigma/tau 1.49, the
    tail-node pole against the shortest tap; the free fit reads 6.7 %); the envelope chain is decided in issue 13'
- row: envelope_rms_dev
  view: schematic
  point:
    corner: ss/hh -40C 1.62V
    setting: 0
    lo_phase: worst
  figure: 11.76
  band: [11.35, 12.05]
  limit: <= 10 %
  why: 'slow-cold, 101 ps tap: the DAC drive rests on narrow pulses (cell charge ss/hh s0 1.78:3.01:4.54:0.58:0.10
    against 1:2:4:2:1, issue 13) and the mixer-tail settling; worst LO phase; the envelope chain is decided in issue
    13'
- row: envelope_rms_dev
  view: schematic
  point:
    corner: ss/hh -40C 1.62V
    setting: 3
    lo_phase: worst
  figure: 10.45
  band: [10.22, 10.85]
  limit: <= 10 %
  why: 'slow-cold, 321 ps tap: 10.5 % with sigma held (free 10.3 %), shape of the drive-pulse charge at the worst LO
    phase; the envelope chain is decided in issue 13'
- row: envelope_sigma
  view: schematic
  point:
    corner: tt 27C 1.80V
    setting: 0
    lo_phase: worst
  figure: 31.37
  band: [30.43, 32.31]
  limit: '|dev| <= 7 %'
  why: 'sigma/tau 1.51: the mixer-tail node (x3 mirror at L 0.35, taken for LO leakage) settles with a time constant
    that adds to a 74 ps-tau envelope (DAC staircase alone 1.07-1.10); the envelope chain is decided in issue 13'
- row: envelope_sigma
  view: schematic
  point:
    corner: tt 27C 1.80V
    setting: 1
    lo_phase: worst
  figure: 10.12
  band: [9.821, 10.43]
  limit: '|dev| <= 7 %'
  why: 'sigma/tau 1.27 at the worst LO phase (about 1.20 at phase 0): same tail-node pole; the envelope chain is
    decided in issue 13'
- row: envelope_sigma
  view: schematic
  point:
    corner: ss/hh -40C 1.62V
    setting: 0
    lo_phase: worst
  figure: 24.9
  band: [24.15, 25.64]
  limit: '|dev| <= 7 %'
  why: 'sigma/tau 1.44 at a 101 ps tap: tail-node pole and narrow drive pulses; the envelope chain is decided in
    issue 13'
- row: envelope_sigma
  view: schematic
  point:
    corner: ss/hh -40C 1.62V
    setting: 3
    lo_phase: worst
  figure: -17.06
  band: [-17.57, -16.55]
  limit: '|dev| <= 7 %'
  why: 'sigma/tau 0.955 at a 321 ps tap (narrower than hand): the 2.5 ns window (WIN, sized 0.7 ns + 5 tau_max +
    0.6 ns) against the slow line, not yet confirmed by a bench; the envelope chain is decided in issue 13'
- row: envelope_sigma
  view: schematic
  point:
    corner: ff/ll 125C 1.98V
    setting: 0
    lo_phase: worst
  figure: 29.59
  band: [28.7, 30.48]
  limit: '|dev| <= 7 %'
  why: 'sigma/tau 1.49 at a 62 ps tap: the tail-node pole is most of the width; the envelope chain is decided in
    issue 13'
- row: envelope_sigma
  view: schematic
  point:
    corner: ff/ll 125C 1.98V
    setting: 3
    lo_phase: worst
  figure: 8.487
  band: [8.233, 8.742]
  limit: '|dev| <= 7 %'
  why: sigma/tau 1.25 at a 155 ps tap; the envelope chain is decided in issue 13
- row: out_peak
  view: schematic
  point:
    corner: tt 27C 1.80V
    setting: 0
    lo_phase: worst
  figure: 75.27
  band: [73.01, 77.53]
  limit: '>= 100 mV'
  why: 'worst LO phase found by search (+70 deg from the LO zero at the tail-current envelope centre, crest-aligned
    97.1 mV; the old two-phase check read 120.7 mV at phase 0): a ~75 ps-tau pulse carries too little charge past
    the output coupling; the output-peak condition (a trigger synchronous with the LO) is decided with the
    envelope chain in issue 13'
- row: out_peak
  view: schematic
  point:
    corner: ss/hh -40C 1.62V
    setting: 0
    lo_phase: worst
  figure: 43.84
  band: [42.52, 45.15]
  limit: '>= 100 mV'
  why: 'slow-cold worst LO phase (crest-aligned 70.2 mV): short pulse, less DAC charge; the envelope chain is decided
    in issue 13'
- row: lo_leakage
  view: schematic
  point:
    corner: ss/hh -40C 1.62V
    case: MC 40 runs seed 7
  figure: -27.7
  band: [-28.53, -26.87]
  limit: <= -30 dB
  why: 'largest LO leak of 40 runs 1.81 mV over the worst-phase peak at the same corner, 43.8 mV (setting 0): the
    reference peak is the failing out_peak figure; the leak itself is as at tt'
- row: agreement
  view: schematic
  point:
    corner: tt 27C 1.80V
    setting: 0
    case: sigma, LO 1 GHz
  figure: 19.39
  band: [18.81, 19.97]
  limit: <= 15 %
  why: the transistor envelope is wider than the model's (the mixer-tail pole is not in the behavioural model);
    the view agreement follows the envelope chain of issue 13
- row: agreement
  view: schematic
  point:
    corner: ff/ll 125C 1.98V
    setting: 0
    case: sigma, LO 1 GHz
  figure: 21.42
  band: [20.77, 22.06]
  limit: <= 15 %
  why: 'model given the measured 62 ps tap: same tail-node pole, not modelled'
- row: agreement
  view: schematic
  point:
    corner: ff/ll 125C 1.98V
    setting: 3
    case: BW, LO 1 GHz
  figure: 38.61
  band: [37.45, 39.76]
  limit: <= 15 %
  why: 'model given the measured 155 ps tap: the -10 dB bandwidth of the wider transistor pulse; the tail-node pole
    is not modelled'
- row: agreement
  view: schematic
  point:
    corner: tt 27C 1.80V
    setting: 1
    case: BW, LO 0.5 GHz
  figure: 19.57
  band: [18.99, 20.16]
  limit: <= 15 %
  why: at 0.5 GHz the -10 dB band of a 150 ps-sigma pulse reaches DC; the transistor's wider envelope narrows it
    more than the model's
- row: envelope_sigma
  view: extracted
  point:
    corner: tt 27C 1.80V
    setting: 1
    lo_phase: I/Q
  figure: 24.3
  band: [23.57, 25.03]
  limit: '|dev| <= 7 %'
  why: 'extracted sigma/tau 1.43 at tt s1 (I/Q envelope): the line runs slower in place (152 vs 118 ps) and the
    L 0.35 tail mirror widens the envelope (docs/extraction.md); the envelope chain is decided in issue 13'
- row: envelope_rms_dev
  view: extracted
  point:
    corner: tt 27C 1.80V
    setting: 1
    lo_phase: I/Q
  figure: 14.49
  band: [14.05, 14.92]
  limit: <= 10 %
  why: fit with sigma held at 1.151 x the run's 152 ps tap (the spec's definition since issue 14; the free fit read 13.9 % on 2026-12-17);
    extracted D1..D6 still spread 143-162 ps with slower edges; with the schematic's D waveforms on the extracted
    RF half the free fit was 7.8 % (docs/extraction.md); the envelope chain is decided in issue 13
- row: agreement
  view: extracted
  point:
    corner: tt 27C 1.80V
    setting: 1
    case: sigma, LO 1 GHz
  figure: 56.4
  band: [54.71, 58.09]
  limit: <= 15 %
  why: 'extracted sigma against the design-tau model: slow line in place (152 ps tap against 120) and the tail-node
    pole'
- row: agreement
  view: extracted
  point:
    corner: tt 27C 1.80V
    setting: 1
    case: BW, LO 1 GHz
  figure: 47.56
  band: [46.13, 48.99]
  limit: <= 15 %
  why: the bandwidth of the wider extracted pulse; as sigma
- row: area
  view: layout
  point: {}
  figure: 0.1165
  band: [0.113, 0.12]
  limit: <= 0.1 mm2
  why: '0.1165 mm2 (346.4 x 336.4 um); the blocks'' own bboxes sum to 0.1069 mm2, so no floor plan of these blocks
    meets 0.1: the architecture issues (12, 13) must free area'
