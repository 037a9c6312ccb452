# qushape specification table (CACE style: the table is data).
# Each row keeps the user's figure (`user`) beside ours (`limit`).  A limit
# that differs from the user's carries `revised:` with its engineering reason
# (first milestone only, docs/spec-review.md).  `hand` names the function in
# qushape.spec that derives the hand figure; `bench` the xschem testbench;
# `measure` the function in qushape.measure that reads it.
conditions: &pvt
  process: [tt, ss, ff]
  temp_c: [-40, 125]
  vdd_v: [1.62, 1.98]
# Where the benches run.  Every corner plan, temperature, supply, R/C pair, LO
# frequency, Monte Carlo count and seed a bench or command uses is read from
# this file (qushape.sim.corners) and compared with it value by value
# (tests/test_plans.py).  The kit moves res_high_po and MIM only in its ll/hh
# (hl/lh) sections: `rc` names the section beside the FET corner (typ: kit
# nominal; hh: both high; ll: both low; docs/spec-review.md).
plan:
  nominal: &nominal {process: tt, rc: typ, temp_c: 27, vdd_v: 1.8}
  # the full sweep: each FET corner with typical R/C over every temperature and
  # supply (the extremes of `conditions` and the nominal), and with each of
  # `rc_extremes` at the temperature and supply extremes
  rc_extremes: [hh, ll]
  # FET/R-C pairs the whole-shaper benches run at both temperature ends: slow
  # pairs at the low supply, fast pairs at the high one (pulse rows), or at the
  # row's own supply (current rows)
  slow_pairs: [[ss, typ], [ss, hh]]
  fast_pairs: [[ff, typ], [ff, ll]]
  # the extracted view's report and the datasheet's corner figures run the gate corners
  # `qushape views --short` (tests only, labelled short in the sheet): Monte Carlo runs
  short_mc_runs: 8
# The CI gate (issue 11): every row is held against its limit at typical and at
# the two extreme corners (FET section, resistor/MIM pair, temperature, supply);
# a row whose conditions fix the supply (1.98 V) keeps its own supply there.
# Pulse rows run every setting at typical and the extreme settings at the extremes.
# out_peak and the envelope rows are the worst over LO phase found by search
# (qushape.sim.phase): LO zero at the measured envelope centre and a grid every
# coarse_deg from it (zero and crest on it), then +-d around the worst so far for
# each d of refine_deg (the bracket halves each time).
gate:
  corners:
    - {name: typical, <<: *nominal}
    - {name: slow, process: ss, rc: hh, temp_c: -40, vdd_v: 1.62}
    - {name: fast, process: ff, rc: ll, temp_c: 125, vdd_v: 1.98}
  extreme_settings: [0, 3]
  # the Monte Carlo rows (dac_weight_error, lo_leakage) name tt_mm with their runs and seed; the gate runs
  # the same runs and seed with mismatch at every gate corner (a block counts when it meets its spec over
  # PVT and mismatch): tt_mm is the first of them
  mc_corners: [typical, slow, fast]
  lo_phase_search: {coarse_deg: 45, refine_deg: [20, 10, 5]}
  # jitter in the short form: the first 10 of tb_jitter's 20 triggers (a 10-edge sigma is known to
  # +-24 %, 1 sigma; the full corner run keeps all 20)
  jitter_edges: 10
rows:
  - name: tap_delay
    text: "Tap delay settings 80/120/160/240 ps, each within +-30 %, monotonic"
    unit: ps
    user: {target: [80, 120, 160, 240], tol_frac: 0.30, monotonic: true}
    limit: {target: [80, 120, 160, 240], tol_frac: 0.30, monotonic: true}
    conditions: *pvt
    hand: hand_tap_delay
    bench: tb_tapdelay
    measure: tap_delays
  - name: dac_weight_error
    text: "DAC weight error at 1 sigma over 40 Monte Carlo runs"
    unit: "%"
    user: {max: 2.0}
    limit: {max: 2.0}
    conditions: {process: [tt_mm], runs: 40, seed: 7}
    hand: hand_weight_error
    bench: tb_dac
    measure: weight_error
  - name: envelope_rms_dev
    text: "Envelope RMS deviation from a Gaussian fit, % of peak"
    unit: "%"
    user: {max: 10.0}
    limit: {max: 10.0}
    conditions: *pvt
    hand: hand_envelope_fit
    bench: tb_envelope
    measure: envelope_fit
  - name: envelope_sigma
    text: "Fitted envelope sigma against the hand figure (added check, holds the 1:2:4:2:1 shape)"
    unit: "%"
    user: {note: "sigma = 1.095 tau, no tolerance"}
    limit: {max_abs: 7.0}
    added: "A free-sigma Gaussian fit alone misses a 1:2:2:2:1 DAC; holding sigma/tau to its hand figure catches it."
    conditions: *pvt
    hand: hand_envelope_sigma
    bench: tb_envelope
    measure: envelope_fit
  - name: out_peak
    text: "Differential output peak into 100 ohm at 1 GHz LO"
    unit: mV
    user: {min: 100.0}
    limit: {min: 100.0}
    conditions: {process: [tt, ss, ff], temp_c: [-40, 125], vdd_v: [1.62, 1.98], lo_ghz: 1.0, load: "100 ohm differential", lo_phase: worst}
    hand: hand_out_peak
    bench: tb_mixer
    measure: diff_peak
  - name: lo_leakage
    text: "LO leakage relative to pulse peak"
    unit: dB
    user: {max: -30.0}
    limit: {max: -30.0}
    conditions: {process: [tt_mm], runs: 40, seed: 7, lo_ghz: 1.0}
    hand: hand_lo_leakage
    bench: tb_leak
    measure: lo_leakage
  - name: supply_avg
    text: "Average supply current at 10 MHz pulse rate"
    unit: mA
    user: {max: 2.0}
    limit: {max: 2.0}
    conditions: {process: [tt, ss, ff], temp_c: [-40, 125], vdd_v: [1.98], rate_mhz: 10, lo_ghz: 2.0}
    hand: hand_supply_avg
    bench: tb_supply
    measure: avg_current
  - name: float_select_current
    text: "Supply current with select pins undriven"
    unit: mA
    user: {max: 2.0}
    limit: {max: 2.0}
    conditions: {process: [tt, ss, ff], temp_c: [-40, 125], vdd_v: [1.98], pin: "open, and 1 Mohm to mid-rail",
                 r_mid_ohm: 1.0e+6}
    # a current alone can fall while a pin floats into the logic threshold: each select pin's settled
    # voltage is held below the falling threshold VT- of its own input cell at the same corner (issue 14)
    pin_gate: "each pin below its input's VT-, open and through r_mid_ohm to mid-rail, at every corner"
    hand: hand_float_select
    bench: tb_float_sel
    measure: avg_current
  - name: disabled_current
    text: "Supply current with EN low"
    unit: uA
    user: {max: 1.0}
    limit: {max: 1.0}
    conditions: {process: [tt, ss, ff], temp_c: [-40, 125], vdd_v: [1.98]}
    hand: hand_disabled
    bench: tb_disabled
    measure: avg_current
  - name: jitter
    text: "Pulse jitter, trnoise source sized from .noise"
    unit: ps
    user: {max: 2.0}
    limit: {max: 2.0}
    conditions: {process: [tt], temp_c: [125], vdd_v: [1.62], setting: 3}
    hand: hand_jitter
    bench: tb_jitter
    measure: edge_jitter
  - name: area
    text: "Layout area (bounding box)"
    unit: mm2
    user: {max: 0.1}
    limit: {max: 0.1}
    conditions: {}
    hand: hand_area
    bench: layout
    measure: bbox_area
  - name: agreement
    text: "Transistor vs behavioural view: envelope sigma and -10 dB bandwidth"
    unit: "%"
    user: {max: 15.0}
    limit: {max: 15.0}
    conditions: {settings: [0, 1, 2, 3], lo_ghz: [0.5, 1.0, 2.0]}
    hand: hand_agreement
    bench: agree
    measure: rel_diff
