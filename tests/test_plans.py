"""Every bench's plan and every gate's limit against spec/shaper.yaml, value by value (fast: no simulation).

The spec is the one place for corners, R/C pairs, temperatures, supplies, LO frequencies, pulse rate,
Monte Carlo runs and seeds, CLI ranges and limits; these tests build what each bench, command and report
would run and compare it with the spec's own words.  The limits are also compared with the user's table
as the mission writes it (typed here from the mission, not read from the spec): a moved limit fails.
"""
import math
import re

import pytest

from qushape import cli, gates, project_root
from qushape.sim import corners as plans, sweep
from qushape.sim.corners import Corner
from qushape.tables import load_design, load_spec, spec_row

SPEC = load_spec()
COND = SPEC["conditions"]
NOM = SPEC["plan"]["nominal"]


def _c(d: dict, vdd=None, mm=False) -> Corner:
    return Corner(d["process"], d["rc"], float(d["temp_c"]), float(d["vdd_v"] if vdd is None else vdd), mm)


def _gate(vdd=None) -> list:
    return [_c(g, vdd) for g in SPEC["gate"]["corners"]]


# ---------------------------------------------------------------- limits
# the user's table (../shared/mission.md) and the milestone review: these numbers do not move
USER_LIMITS = {
    "tap_delay": {"target": [80, 120, 160, 240], "tol_frac": 0.30, "monotonic": True},
    "dac_weight_error": {"max": 2.0}, "envelope_rms_dev": {"max": 10.0}, "envelope_sigma": {"max_abs": 7.0},
    "out_peak": {"min": 100.0}, "lo_leakage": {"max": -30.0}, "supply_avg": {"max": 2.0},
    "float_select_current": {"max": 2.0}, "disabled_current": {"max": 1.0}, "jitter": {"max": 2.0},
    "area": {"max": 0.1}, "agreement": {"max": 15.0},
}


def test_every_limit_is_the_users():
    assert {r["name"] for r in SPEC["rows"]} == set(USER_LIMITS)
    for name, lim in USER_LIMITS.items():
        assert gates.limits(name) == lim, name


@pytest.mark.parametrize("row", [r for r in USER_LIMITS if r != "tap_delay"])
def test_each_gate_turns_exactly_at_the_spec_limit(row):
    """judge's boundary is the spec's number: the figure at the limit has zero margin."""
    lim = USER_LIMITS[row]
    x = next(lim[k] for k in ("max", "min", "max_abs") if k in lim)
    v = gates.judge(row, x)
    assert v.ok and v.margin == pytest.approx(0.0, abs=1e-9)


def test_no_module_reads_a_limit_but_the_gates():
    """One gate: outside qushape.gates (and the hand table in qushape.spec) no module reads a spec limit."""
    src = project_root() / "src" / "qushape"
    allowed = {src / "gates.py", src / "spec.py"}
    readers = [str(p.relative_to(src)) for p in src.rglob("*.py")
               if p not in allowed and re.search(r"""spec_row\([^)]*\)\s*\[["']limit|\[["']limit["']\]\s*\[""",
                                                 p.read_text())]
    assert readers == []


# ---------------------------------------------------------------- corners and R/C pairs
def test_nominal_and_gate_corners_are_the_specs():
    assert plans.nominal() == _c(NOM)
    assert plans.nominal(mm=True) == _c(NOM, mm=True)
    assert plans.gate_corners() == _gate()
    assert plans.gate_corners(1.98) == _gate(1.98)
    typical = [g for g in SPEC["gate"]["corners"] if g["name"] == "typical"][0]
    assert _c(typical) == _c(NOM)                       # the gate's typical corner is the nominal


def test_condition_extremes():
    assert plans.temps() == (float(min(COND["temp_c"])), float(max(COND["temp_c"])))
    assert plans.supplies() == (float(min(COND["vdd_v"])), float(max(COND["vdd_v"])))
    assert plans.pulse_period() == pytest.approx(1e-6 / spec_row("supply_avg")["conditions"]["rate_mhz"])


def test_full_plan_is_fets_by_temperatures_by_supplies_and_the_rc_extremes():
    p = SPEC["plan"]
    ts = sorted({*COND["temp_c"], NOM["temp_c"]})
    vs = sorted({*COND["vdd_v"], NOM["vdd_v"]})
    want = {Corner(f, NOM["rc"], float(t), float(v)) for f in COND["process"] for t in ts for v in vs}
    want |= {Corner(f, rc, float(t), float(v)) for f in COND["process"] for rc in p["rc_extremes"]
             for t in COND["temp_c"] for v in COND["vdd_v"]}
    got = plans.full_plan()
    assert len(got) == len(set(got)) and set(got) == want


def test_pair_corners_are_the_specs_slow_and_fast_pairs():
    p = SPEC["plan"]
    lo, hi = min(COND["vdd_v"]), max(COND["vdd_v"])
    want = [Corner(f, rc, float(t), float(v)) for pairs, v in ((p["slow_pairs"], lo), (p["fast_pairs"], hi))
            for f, rc in pairs for t in COND["temp_c"]]
    assert plans.pair_corners() == want
    assert {c.vdd for c in plans.pair_corners(1.98)} == {1.98}


# ---------------------------------------------------------------- every row's plan (the CI gate and the full sweep)
def _pts(row, short):
    return sweep.ROWS[row].plan(short)


def test_pulse_rows_run_the_gate_corners_settings_and_lo():
    f_lo = 1e9 * spec_row("out_peak")["conditions"]["lo_ghz"]
    ext = set(SPEC["gate"]["extreme_settings"])
    n = len(USER_LIMITS["tap_delay"]["target"])
    for row in ("out_peak", "envelope_rms_dev", "envelope_sigma"):
        pts = _pts(row, True)
        assert {p.corner for p in pts} == set(_gate())
        assert {p.f_lo for p in pts} == {f_lo}
        assert {p.setting for p in pts if p.corner == _c(NOM)} == set(range(n))
        assert all(p.setting in ext for p in pts if p.corner != _c(NOM))
        full = _pts(row, False)
        assert {p.corner for p in full} == {_c(NOM), *plans.pair_corners()} and {p.f_lo for p in full} == {f_lo}


@pytest.mark.parametrize("row, bench", [("dac_weight_error", "dac_mc"), ("lo_leakage", "leak_mc")])
def test_monte_carlo_rows_run_the_specs_runs_seed_and_corners(row, bench):
    cond = spec_row(row)["conditions"]
    assert cond["process"] == ["tt_mm"]
    by = {g["name"]: g for g in SPEC["gate"]["corners"]}
    want = [_c(by[n], mm=True) for n in SPEC["gate"]["mc_corners"]]
    assert want[0] == _c(NOM, mm=True)                  # the row's own condition, tt_mm, is run
    for short in (True, False):
        mc = [p for p in _pts(row, short) if p.bench == bench]
        assert [p.corner for p in mc] == want
        assert {(p.runs, p.seed) for p in mc} == {(cond["runs"], cond["seed"])}
        if row == "lo_leakage":
            assert {p.f_lo for p in mc} == {1e9 * cond["lo_ghz"]}
    assert plans.mc_plan(row) == (cond["runs"], cond["seed"])


@pytest.mark.parametrize("row", ["supply_avg", "float_select_current", "disabled_current"])
def test_current_rows_keep_their_supply_and_temperatures(row):
    cond = spec_row(row)["conditions"]
    (v,) = cond["vdd_v"]
    assert plans.row_vdd(row) == v
    for short in (True, False):
        pts = _pts(row, short)
        assert {p.corner.vdd for p in pts} == {v}
        assert {p.corner.fet for p in pts} == set(cond["process"])
        assert {p.corner.temp for p in pts} <= {float(t) for t in (*cond["temp_c"], NOM["temp_c"])}
    assert {p.corner for p in _pts(row, True)} == set(_gate(v))
    if row == "supply_avg":
        assert {p.f_lo for p in _pts(row, True)} == {1e9 * cond["lo_ghz"]}


def test_jitter_runs_the_specs_one_condition():
    cond = spec_row("jitter")["conditions"]
    for short in (True, False):
        pts = _pts("jitter", short)
        assert {(p.corner.fet, p.corner.rc, p.corner.temp, p.corner.vdd) for p in pts} == {
            (cond["process"][0], NOM["rc"], float(cond["temp_c"][0]), float(cond["vdd_v"][0]))}
        assert {p.edges for p in pts} == {SPEC["gate"]["jitter_edges"] if short else 0}


def test_agreement_runs_every_spec_lo():
    los = {1e9 * f for f in spec_row("agreement")["conditions"]["lo_ghz"]}
    for short in (True, False):
        assert {p.f_lo for p in _pts("agreement", short)} == los


def test_tap_delay_runs_the_gate_corners_and_the_full_plan():
    assert [p.corner for p in _pts("tap_delay", True)] == _gate()
    assert [p.corner for p in _pts("tap_delay", False)] == plans.full_plan()


# ---------------------------------------------------------------- commands, reports, the exploration benches
def test_extracted_report_and_datasheet_plans():
    from qushape.sim import extracted
    from qushape.views import datasheet
    import inspect
    assert inspect.signature(extracted.run).parameters["plan"].default is None   # None: the gate corners
    for short in (False, True):
        p = datasheet.plan(short)
        assert p["lo_ghz"] == spec_row("out_peak")["conditions"]["lo_ghz"]
        assert p["seed"] == spec_row("dac_weight_error")["conditions"]["seed"]
        assert p["corner"] == _c(NOM)
    assert datasheet.plan(False)["mc_runs"] == spec_row("dac_weight_error")["conditions"]["runs"]
    assert datasheet.plan(False)["tap_corners"] == _gate()
    assert datasheet.plan(True)["mc_runs"] == SPEC["plan"]["short_mc_runs"]


def test_extracted_monte_carlo_rows_use_the_specs_runs_and_seed(monkeypatch, tmp_path):
    from qushape.sim import dac, extracted, rf, tapdelay
    seen = []

    def cells(c, runs=0, seed=None, fault=None, view="schematic"):
        seen.append(("dac", c, runs, seed))
        return [[1.0, 2.0, 4.0, 2.0, 1.0]] * max(runs, 1)

    def leak(c, d, runs, seed, extra=""):
        seen.append(("leak", c, runs, seed))
        return [1e-3] * runs

    monkeypatch.setattr(dac, "cell_currents", cells)
    monkeypatch.setattr(rf, "leak_mc", leak)
    monkeypatch.setattr(rf, "extracted_leak_dir", lambda: tmp_path)
    monkeypatch.setattr(tapdelay, "netlist", lambda cell: tmp_path / "x.spice")
    monkeypatch.setattr(extracted, "atomic_write", lambda *a, **k: None)
    extracted.dac_row()
    extracted.leak_row({(str(plans.nominal()), 1): {v: {"peak_mv": 80.0} for v in ("schematic", "extracted")}})
    for kind, c, runs, seed in seen:
        row = {"dac": "dac_weight_error", "leak": "lo_leakage"}[kind]
        cond = spec_row(row)["conditions"]
        assert (c, runs, seed) == (_c(NOM), cond["runs"], cond["seed"]), kind


def test_cli_ranges_and_defaults_are_the_specs():
    r = plans.cli_ranges()
    assert r["temp_c"] == (min(COND["temp_c"]), max(COND["temp_c"]))
    assert r["vdd_v"] == (min(COND["vdd_v"]), max(COND["vdd_v"]))
    assert r["settings"] == len(USER_LIMITS["tap_delay"]["target"])
    los = spec_row("agreement")["conditions"]["lo_ghz"]
    assert r["lo_ghz"] == (min(los), max(los))
    ap = cli.build_parser()
    env = ap.parse_args(["sim", "envelope"])
    assert (env.corner, env.temp, env.vdd) == (NOM["process"], NOM["temp_c"], NOM["vdd_v"])
    mc = ap.parse_args(["sim", "mc"])
    cond = spec_row("dac_weight_error")["conditions"]
    assert (mc.runs, mc.seed) == (cond["runs"], cond["seed"])
    for arg, ok in (("--temp", [-40, 125]), ("--vdd", [1.62, 1.98])):   # the extremes themselves are accepted
        for v in ok:
            assert getattr(ap.parse_args(["sim", "envelope", arg, str(v)]), arg[2:]) == v


def test_rf_exploration_corners_and_defaults_are_the_specs():
    from qushape.sim import rf
    assert rf._pvt("short") == _gate()
    assert all(c.rc == NOM["rc"] for c in rf._pvt("full")) and rf._pvt("full")
    assert {c.rc for c in rf._pvt("rc")} == set(SPEC["plan"]["rc_extremes"])
    assert rf.FLO == 1e9 * spec_row("out_peak")["conditions"]["lo_ghz"]
    assert rf.PERIOD == plans.pulse_period()


def test_design_yaml_holds_no_conditions():
    d = load_design()
    assert not {"supply", "corners", "pulse"} & set(d)
    assert "freqs_ghz" not in d["mixer"]["lo"] and "float_r_ohm" not in d["bias"]
    assert "vdd" not in d["device"]["spread"]
    text = "\n".join(ln.split("#")[0] for ln in (project_root() / "spec" / "design.yaml").read_text().splitlines())
    assert not re.search(r"\b1\.62\b|\b1\.98\b|runs:|seed:|temp", text)


def test_hand_figures_read_the_specs_conditions():
    from qushape import spec
    d = load_design()
    lo, hi = min(COND["vdd_v"]), max(COND["vdd_v"])
    assert spec.delay_spread_ratio(d) == pytest.approx(
        math.prod((1 + s * x) / (1 - s * x) for s, x in
                  ((1.0, (hi - lo) / (hi + lo)), (1.0, d["device"]["spread"]["r_poly"]),
                   (1.0, d["device"]["spread"]["c_gate"]))))
    r_mid = spec_row("float_select_current")["conditions"]["r_mid_ohm"]
    v = spec.hand_float_select(d)["v_pin"]
    assert v == pytest.approx(0.5 * hi * d["bias"]["pulldown_ohm"] / (d["bias"]["pulldown_ohm"] + r_mid))
