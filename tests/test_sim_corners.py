"""`qushape sim corners` on a tiny real plan (one tb_tapdelay point, one
disabled-current point): the report rows, resume, failing figures, bad input."""
import io
import json
import math

import pytest

from qushape import cli
from qushape.sim import sweep
from qushape.sim.corners import Corner, nominal
from qushape.tables import spec_row

from .conftest import need

TINY = {"tap_delay": [sweep.Point("tapdelay", nominal())],
        "disabled_current": [sweep.Point("disabled", Corner("ff", "typ", 125.0, 1.98))]}


@pytest.fixture()
def tiny(monkeypatch):
    """Shrink the two rows' plans to one point each."""
    for name, pts in TINY.items():
        monkeypatch.setitem(sweep.ROWS, name, sweep.Row(lambda s, pts=pts: pts, sweep.ROWS[name].figures))


@pytest.fixture(scope="module")
def real(tmp_path_factory):
    need("xschem")
    need("ngspice")
    mp = pytest.MonkeyPatch()
    for name, pts in TINY.items():
        mp.setitem(sweep.ROWS, name, sweep.Row(lambda s, pts=pts: pts, sweep.ROWS[name].figures))
    stem = tmp_path_factory.mktemp("corners") / "schematic"
    log = io.StringIO()
    out = sweep.run(list(TINY), jobs=2, report=stem, out=log)
    mp.undo()
    return out, stem, log.getvalue()


def test_report_rows_from_a_real_run(real):
    out, stem, log = real
    data = json.loads(stem.with_suffix(".json").read_text())
    md = stem.with_suffix(".md").read_text()
    assert "[2/2]" in log and "tb_tapdelay" in log
    for name in TINY:
        r = data[name]
        assert r["n_points"] == 1 and r["source"] == "schematic"
        assert isinstance(r["pass"], bool) and math.isfinite(r["worst"])
        assert set(r) >= {"worst", "corner", "margin_pct", "pass", "unit", "user", "limit", "hand", "n_points"}
        assert f"| {name} |" in md
    # tap delay: one figure per setting (ps) and one monotonic step; the worst is the least margin
    pt = json.loads(sweep.point_file(TINY["tap_delay"][0]).read_text())
    taps = pt["figures"]["tap_ps"]
    tgt = spec_row("tap_delay")["limit"]["target"]
    devs = [100 * abs(t / g - 1) for t, g in zip(taps, tgt)]
    r = data["tap_delay"]
    assert r["n_figures"] == len(taps) + 1
    k = max(range(len(taps)), key=lambda s: devs[s])
    step = min(b - a for a, b in zip(taps, taps[1:]))
    if step > 30.0 - devs[k]:     # the least margin is a setting's deviation, not the monotonic step
        assert r["worst"] == pytest.approx(taps[k]) and r["margin_pct"] == pytest.approx(30.0 - devs[k])
        assert f"set{k}" in r["corner"]
    assert r["pass"] == (max(devs) <= 30.0 and step > 0)
    # rows measured elsewhere stay in the table, without data
    assert data["area"]["source"] == "from layout" and data["area"]["worst"] is None
    # disabled current at ff 125 C 1.98 V: leakage only, far below the 1 uA limit and not zero
    d = data["disabled_current"]
    assert d["unit"] == "uA" and 0.001 < d["worst"] < 1.0 and d["pass"], d


def test_resume_reuses_points_and_a_failing_figure_fails_the_row(real, tiny, tmp_path, capsys):
    _, stem, _ = real
    p = TINY["disabled_current"][0]
    f = sweep.point_file(p)
    d = json.loads(f.read_text())
    assert d["error"] is None
    limit = spec_row("disabled_current")["limit"]["max"]
    d["figures"]["i_sel1_ua"] = 5 * limit        # over the limit at one corner
    f.write_text(json.dumps(d))
    rep = tmp_path / "rep"
    rc = cli.main(["sim", "corners", "--rows", "disabled_current", "--resume", "--report", str(rep), "--jobs", "1"])
    err = capsys.readouterr().err
    assert "reused 1 points" in err
    assert rc == 1
    r = json.loads(rep.with_suffix(".json").read_text())["disabled_current"]
    assert r["pass"] is False and r["worst"] == pytest.approx(5 * limit) and "SEL high" in r["corner"]
    f.unlink()   # the doctored point must not be reused by anything else


def test_failed_bench_point_fails_its_row():
    p = TINY["disabled_current"][0]
    done = {p: {"figures": None, "error": "ngspice failed on x.spice: error", "label": p.label}}
    v = sweep.verdict("disabled_current", [p], done)
    assert v["pass"] is False and v["worst"] is None and "ngspice failed" in v["problems"][0]


def test_interrupted_run_writes_no_report(tiny, tmp_path, monkeypatch):
    def boom(p, n):
        raise KeyboardInterrupt
    b = sweep.BENCHES["disabled"]
    monkeypatch.setitem(sweep.BENCHES, "disabled", sweep.Bench(b.name, b.cells, b.files, boom, b.cost))
    monkeypatch.setattr(sweep, "prepare", lambda pts: ({}, {"disabled": "x"}))
    with pytest.raises(KeyboardInterrupt):
        sweep.run(["disabled_current"], jobs=1, report=tmp_path / "rep", out=io.StringIO())
    assert not (tmp_path / "rep.json").exists() and not (tmp_path / "rep.md").exists()


@pytest.mark.parametrize("rows", ["bogus", "area", "tap_delay,nope", ","])
def test_unknown_row_is_exit_2(rows, capsys):
    assert cli.main(["sim", "corners", "--rows", rows]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "unknown row" in err[0]


def test_plans_cover_the_spec_conditions():
    full = sweep.ROWS["tap_delay"].plan(False)
    assert len(full) == 27 + 24
    env = sweep.pulse_points(False)
    assert {p.setting for p in env} == {0, 1, 2, 3} and all(p.phase is None for p in env)  # phase: searched
    for name in ("supply_avg", "float_select_current", "disabled_current"):
        assert {p.corner.vdd for p in sweep.ROWS[name].plan(False)} == {1.98}
        assert {p.corner.temp for p in sweep.ROWS[name].plan(False)} >= {-40.0, 125.0}
        assert {p.corner.vdd for p in sweep.ROWS[name].plan(True)} == {1.98}
    short = [p for r in sweep.ROWS.values() for p in r.plan(True)]
    assert {p.corner.fet for p in short} == {"tt", "ss", "ff"}
    # the gate's corners are the spec's, value by value
    from qushape.tables import load_spec
    g = load_spec()["gate"]["corners"]
    assert [(c.fet, c.rc, c.temp, c.vdd) for c in sweep.gate_corners()] == [
        (x["process"], x["rc"], float(x["temp_c"]), float(x["vdd_v"])) for x in g]
    runs, seed = spec_row("dac_weight_error")["conditions"]["runs"], spec_row("dac_weight_error")["conditions"]["seed"]
    assert {(p.runs, p.seed) for p in sweep.ROWS["dac_weight_error"].plan(True)} == {(runs, seed)}


def test_rf_deck_with_an_unset_field_is_an_error():
    from qushape import QushapeError
    from qushape.sim import rf
    with pytest.raises(QushapeError, match="unset fields"):
        rf.render("rf_leak.cir", lib="x", corner="tt_typ")
    deck = rf.render("rf_leak.cir", lib="L", corner="tt_typ_mm", net="N", temp=27, vdd=1.8, en=1, iref=2e-5,
                     per=1e-7, alo=0.5, flo=1e9, seed=7, runs=3)
    assert "@" not in deck.replace("@m.", "") and ".lib L tt_typ_mm" in deck
