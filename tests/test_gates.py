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
