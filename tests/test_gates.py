"""qushape.gates: each row's gate just past and just inside its limit, and the open-figures list
held true (fast: no simulation)."""
import math

import pytest
import yaml

from qushape import QushapeError, gates, project_root
from qushape.cli import main
from qushape.gates import Figure, judge, point, reconcile
from qushape.tables import spec_row


def _lim(row):
    return spec_row(row)["limit"]


@pytest.mark.parametrize("row", ["dac_weight_error", "envelope_rms_dev", "supply_avg", "float_select_current",
                                 "disabled_current", "jitter", "area", "agreement", "lo_leakage"])
def test_max_rows_fail_just_above_and_pass_just_below(row):
    m = _lim(row)["max"]
    eps = 1e-3 * abs(m)
    assert not judge(row, m + eps).ok and judge(row, m - eps).ok
    assert judge(row, m - eps).margin > 0 > judge(row, m + eps).margin


def test_min_row_fails_just_below():
    m = _lim("out_peak")["min"]
    assert not judge("out_peak", m - 0.1).ok and judge("out_peak", m + 0.1).ok
    assert judge("out_peak", 99.9).margin < 0


def test_abs_row_fails_on_both_sides():
    m = _lim("envelope_sigma")["max_abs"]
    for sign in (1, -1):
        assert not judge("envelope_sigma", sign * (m + 0.01)).ok
        assert judge("envelope_sigma", sign * (m - 0.01)).ok


@pytest.mark.parametrize("setting", [0, 1, 2, 3])
def test_tap_delay_fails_just_outside_each_side_of_each_target(setting):
    lim = _lim("tap_delay")
    tgt, tol = lim["target"][setting], lim["tol_frac"]
    for f in (1 + tol + 0.005, 1 - tol - 0.005):
        assert not judge("tap_delay", tgt * f, setting).ok
    for f in (1 + tol - 0.005, 1 - tol + 0.005):
        assert judge("tap_delay", tgt * f, setting).ok
    with pytest.raises(QushapeError):
        judge("tap_delay", tgt)          # a tap-delay figure without its setting


def test_monotonic_step_and_non_numbers_fail():
    assert not judge("tap_delay", -1.0, case="monotonic").ok
    assert not judge("tap_delay", 0.0, case="monotonic").ok
    assert judge("tap_delay", 5.0, case="monotonic").ok
    for row, s in (("out_peak", None), ("supply_avg", None), ("tap_delay", 1), ("envelope_sigma", None)):
        assert not judge(row, math.nan, s).ok


# ---------------------------------------------------------------- the open list
P = point(corner="tt 27C 1.80V", setting=0, lo_phase="worst")


def entry(figure=70.0, band=(65.0, 75.0), row="out_peak", view="schematic", pt=P, limit=">= 100 mV"):
    return {"row": row, "view": view, "point": pt, "figure": figure, "band": list(band), "limit": limit,
            "why": "test"}


def test_failing_figure_must_be_listed():
    problems = reconcile([Figure("out_peak", "schematic", P, 70.0)], entries=())
    assert len(problems) == 1 and "not in spec/open.yaml" in problems[0]
    assert reconcile([Figure("out_peak", "schematic", P, 70.0)], entries=(entry(),)) == []


def test_listed_figure_that_passes_fails_the_run():
    problems = reconcile([Figure("out_peak", "schematic", P, 100.1)], entries=(entry(),))
    assert len(problems) == 1 and "now PASSES" in problems[0]


@pytest.mark.parametrize("value", [64.9, 75.1])
def test_listed_figure_out_of_its_band_either_way_fails(value):
    problems = reconcile([Figure("out_peak", "schematic", P, value)], entries=(entry(),))
    assert len(problems) == 1 and "left its band" in problems[0]


def test_listed_figure_not_measured_fails_but_other_views_are_out_of_scope():
    other = point(corner="ss/hh -40C 1.62V", setting=0, lo_phase="worst")
    problems = reconcile([Figure("out_peak", "schematic", other, 120.0)], entries=(entry(),))
    assert len(problems) == 1 and "not measured" in problems[0]
    assert reconcile([Figure("out_peak", "extracted", P, 120.0)], entries=(entry(),)) == []


def test_limit_text_must_be_the_spec_gate():
    problems = reconcile([Figure("out_peak", "schematic", P, 70.0)], entries=(entry(limit=">= 90 mV"),))
    assert any("the spec" in p for p in problems)


def test_the_committed_list_is_well_formed_and_prints():
    entries = gates.load_open()
    text = gates.format_open()
    for e in entries:
        assert e["row"] in text and f"{e['figure']:.4g}" in text
        v = judge(e["row"], e["figure"], dict(e["point"]).get("setting"), dict(e["point"]).get("case"))
        assert not v.ok, f"{e['row']} {e['point']}: a listed figure that meets its limit"
        assert e["limit"] == v.limit


@pytest.mark.parametrize("bad, msg", [
    ({"figure": 80.0}, "outside its own band"),
    ({"why": " "}, "says no why"),
    ({"view": "nokit"}, "unknown view"),
])
def test_malformed_list_is_an_error(tmp_path, monkeypatch, bad, msg):
    e = {**entry(), "point": dict(P), **bad}
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "open.yaml").write_text(yaml.safe_dump({"open": [e]}))
    monkeypatch.setattr(gates, "project_root", lambda: tmp_path)
    gates.load_open.cache_clear()
    try:
        with pytest.raises(QushapeError, match=msg):
            gates.load_open()
    finally:
        gates.load_open.cache_clear()


def test_qushape_open_prints_the_list(capsys):
    assert main(["open"]) == 0
    out = capsys.readouterr().out
    assert "open figures (spec/open.yaml)" in out
    assert (project_root() / "spec" / "open.yaml").is_file()


def test_propose_drafts_entries_for_failing_figures_only(tmp_path, capsys):
    import json
    rep = {"out_peak": {"figures": [
        {"point": {"corner": "tt 27C 1.80V", "setting": 0, "lo_phase": "worst"}, "value": 75.0, "note": "n"},
        {"point": {"corner": "tt 27C 1.80V", "setting": 1, "lo_phase": "worst"}, "value": 130.0, "note": ""}]},
        "area": {"figures": []}}
    path = tmp_path / "rep.json"
    path.write_text(json.dumps(rep))
    assert main(["open", "--propose", str(path)]) == 0
    out = yaml.safe_load(capsys.readouterr().out)["open"]
    assert len(out) == 1 and out[0]["figure"] == 75.0 and out[0]["band"][0] < 75.0 < out[0]["band"][1]
    assert out[0]["limit"] == ">= 100 mV" and out[0]["point"]["setting"] == 0
    assert main(["open", "--propose", str(tmp_path / "none.json")]) == 2


# ---------------------------------------------------------------- issue 14: each gate just past its limit
# (row, just past the limit: must fail, just inside: must pass); the numbers are the issue's
EDGE = [("dac_weight_error", 2.01, 1.99), ("envelope_rms_dev", 10.01, 9.99), ("out_peak", 99.9, 100.1),
        ("lo_leakage", -29.9, -30.1), ("supply_avg", 2.001, 1.999), ("float_select_current", 2.001, 1.999),
        ("disabled_current", 1.001, 0.999), ("jitter", 2.001, 1.999), ("area", 0.1001, 0.0999),
        ("agreement", 15.01, 14.99), ("envelope_sigma", 7.01, 6.99), ("envelope_sigma", -7.01, -6.99)]


@pytest.mark.parametrize("row, past, inside", EDGE, ids=[f"{r}{'+' if p > 0 else ''}{p}" for r, p, _ in EDGE])
def test_each_gate_fails_just_past_and_passes_just_inside(row, past, inside):
    assert not judge(row, past).ok and judge(row, past).margin < 0
    assert judge(row, inside).ok and judge(row, inside).margin > 0


@pytest.mark.parametrize("setting, target", list(enumerate([80, 120, 160, 240])))
def test_tap_delay_fails_at_30p5_percent_either_side(setting, target):
    for f in (1.305, 0.695):
        assert not judge("tap_delay", target * f, setting).ok
    for f in (1.295, 0.705):
        assert judge("tap_delay", target * f, setting).ok


def test_a_non_monotonic_step_fails():
    from qushape.sim.sweep import Point, fig_tap, TT
    figs = fig_tap([(Point("tapdelay", TT), {"tap_ps": [80.0, 120.0, 119.0, 240.0]})])["figures"]
    (mono,) = [f for f in figs if dict(f.point).get("case") == "monotonic"]
    assert mono.value == pytest.approx(-1.0) and not mono.verdict().ok
    figs = fig_tap([(Point("tapdelay", TT), {"tap_ps": [80.0, 120.0, 160.0, 240.0]})])["figures"]
    assert all(f.verdict().ok for f in figs)


@pytest.mark.parametrize("key, case", [("sigma_pct", "sigma"), ("bw_pct", "BW")])
def test_agreement_gated_on_sigma_and_on_bw_separately(key, case):
    from qushape.sim.sweep import Point, fig_agree, TT
    for value, ok in ((15.01, False), (14.99, True)):
        a = {"sigma_pct": 0.0, "bw_pct": 0.0, "model_tau_ps": None, key: value}
        figs = fig_agree([(Point("agree", TT, 1, f_lo=2e9), {"agree": a})])["figures"]
        by = {dict(f.point)["case"].split(",")[0]: f.verdict().ok for f in figs}
        assert by == {"sigma": True, "BW": True, case: ok}


def test_a_select_pin_at_or_above_its_threshold_fails():
    from qushape.sim.benches import float_select_gated
    for headroom, ok in ((-0.1, False), (0.0, False), (0.1, True), (math.nan, False)):
        v = judge("float_select_current", headroom, case="pin SEL0 open")
        assert v.ok is ok and v.margin_unit == "mV"
    f = {"open_avg_ma": 0.8, "open_peak_ma": 0.9, "mid1meg_ma": 0.5, "vt_fall_v": 0.40,
         "open_vsel0_v": 0.0, "open_vsel1_v": 0.0, "mid_vsel0_v": 0.39, "mid_vsel1_v": 0.401}
    got = {case: judge("float_select_current", v, case=case).ok for v, case, _ in float_select_gated(f)}
    assert got == {"open": True, "1 Mohm to mid-rail": True, "pin SEL0 open": True, "pin SEL1 open": True,
                   "pin SEL0 1 Mohm to mid-rail": True, "pin SEL1 1 Mohm to mid-rail": False}


# ---------------------------------------------------------------- the worst-case reduction
WORST = [("out_peak", None, {"a": 120.0, "b": 80.0, "c": 150.0}, "b"),           # a minimum: the lowest
         ("envelope_rms_dev", None, {"a": 5.0, "b": 12.0, "c": 3.0}, "b"),       # a maximum: the highest
         ("envelope_sigma", None, {"a": 3.0, "b": -9.0, "c": 8.0}, "b"),         # a +-limit: the largest |x|
         ("lo_leakage", None, {"a": -35.0, "b": -28.0, "c": -40.0}, "b"),        # dB maximum: the highest
         ("tap_delay", 1, {"a": 120.0, "b": 80.0, "c": 150.0}, "b"),            # farthest from the target
         ("out_peak", None, {"a": 120.0, "b": math.nan, "c": 90.0}, "b")]        # a non-number is the worst


@pytest.mark.parametrize("row, setting, cands, want", WORST)
def test_worst_is_the_least_margin_and_a_swapped_min_max_is_caught(row, setting, cands, want):
    assert gates.worst(row, cands, setting) == want
    swapped = max(cands, key=lambda k: judge(row, cands[k], setting).margin)   # min and max swapped
    assert swapped != want, "this case cannot tell a swapped reduction"


def test_every_reducer_goes_through_the_one_worst(monkeypatch):
    """Swap min and max in gates.worst: the phase search, the leakage row and the run verdict all report a
    different (wrong) figure, so the tests above guard every reduction."""
    from qushape.sim import phase, sweep
    from qushape.sim.sweep import Point, fig_leak, TT, verdict

    def run():
        peaks = {0.0: 120.0, 45.0: 80.0, 90.0: 150.0, 135.0: 100.0}
        s = phase.search(lambda phs: {p: peaks.get(p, 130.0) for p in phs}, 0.0, 1e9, done={}, refine=False)
        pulse = [(Point("pulse", TT, s_, f_lo=1e9), {"peak_mv": pk}) for s_, pk in ((0, 70.0), (1, 95.0))]
        leak = (Point("leak_mc", TT, runs=3, seed=7, f_lo=1e9), {"leak_mv": [1.0, 3.0, 2.0]})
        lk = fig_leak(pulse + [leak])["figures"][0].value
        v = verdict("out_peak", [p for p, _ in pulse], {p: {"figures": {"peak_mv": f["peak_mv"], "worst_offset_deg": 0,
                                                                       "runs": 1, "peak_crest_mv": 0},
                                                            "error": None, "label": str(p)} for p, f in pulse})
        return s["peak_worst"], lk, v["worst"]

    assert run() == (80.0, pytest.approx(20 * math.log10(3.0 / 70.0)), 70.0)
    real = gates.worst
    swapped = lambda row, c, setting=None: max(c, key=lambda k: judge(row, c[k], setting).margin)
    for mod in (gates, phase, sweep):
        monkeypatch.setattr(mod, "worst", swapped, raising=False)
    monkeypatch.setattr(gates, "least_margin", lambda figs: max(((f, f.verdict()) for f in figs),
                                                                key=lambda fv: fv[1].margin))
    monkeypatch.setattr(sweep, "least_margin", gates.least_margin)
    bad = run()
    assert bad[0] != 80.0 and bad[1] != pytest.approx(20 * math.log10(3.0 / 70.0)) and bad[2] != 70.0
    assert real is not swapped


def test_the_worst_of_a_row_fails_first_and_compares_like_with_like():
    """A passing pin headroom (mV) never hides the row's current figures (% of limit), nor a failing one."""
    cur = Figure("float_select_current", "schematic", point(corner="tt", case="open"), 1.5)
    pin = Figure("float_select_current", "schematic", point(corner="tt", case="pin SEL0 open"), 20.0)
    f, v = gates.least_margin([pin, cur])
    assert f is cur and v.unit == "mA"
    bad_pin = Figure("float_select_current", "schematic", point(corner="tt", case="pin SEL1 open"), -1.0)
    f, v = gates.least_margin([cur, pin, bad_pin])
    assert f is bad_pin and not v.ok and v.unit == "mV"
