"""Command line: bad input gives one line and exit code 2; good input runs; a printed
figure past its spec limit says FAIL and makes the exit code 1."""
import dataclasses
import json
import os
import subprocess
import sys

import numpy as np
import pytest

from qushape import cli
from qushape.tables import load_design
from qushape.sim.corners import row_lo


def run(*args):
    return subprocess.run([sys.executable, "-m", "qushape.cli", *args], capture_output=True, text=True)


@pytest.mark.parametrize("args", [
    ["frobnicate"],
    ["sim", "envelope", "--setting", "5"],
    ["sim", "envelope", "--setting", "4"],
    ["sim", "envelope", "--setting", "-1"],
    ["sim", "envelope", "--corner", "xx"],
    ["sim", "envelope", "--corner", "hh"],       # an R/C corner given as the FET corner
    ["sim", "envelope", "--corner", "ll"],
    ["sim", "envelope", "--rc", "xx"],
    ["sim", "envelope", "--rc", "ss"],           # a FET corner given as the R/C pair
    ["sim", "mc", "--runs", "0"],
    ["sim", "envelope", "--temp", "200"],
    ["sim", "envelope", "--temp", "125.01"],     # just past the spec's temperature and supply extremes
    ["sim", "envelope", "--temp", "-40.01"],
    ["sim", "envelope", "--vdd", "1.981"],
    ["sim", "envelope", "--vdd", "1.619"],
    ["agree", "--view", "schematic", "--lo", "2.01"],
    ["agree", "--view", "schematic", "--lo", "0.49"],
])
def test_bad_input_one_line_exit_2(args):
    r = run(*args)
    assert r.returncode == 2
    assert r.stdout == ""
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("qushape: error:")


def test_rc_name_as_corner_points_to_rc(capsys):
    assert cli.main(["sim", "envelope", "--corner", "hh"]) == 2
    err = capsys.readouterr().err
    assert "--rc hh" in err and "FET corner" in err


def test_spec_json_has_rows_and_user_figures():
    r = run("spec", "--json")
    assert r.returncode == 0
    rows = json.loads(r.stdout)["rows"]
    assert len(rows) >= 11
    assert all(row["user"] for row in rows)


def test_spec_text_prints_user_and_hand():
    r = run("spec")
    assert r.returncode == 0
    assert "user figure" in r.stdout and "tap_delay" in r.stdout and "axial" in r.stdout


# ---------------------------------------------------------------- sim envelope, behavioural view
def test_sim_envelope_behavioural_passes_with_margins():
    r = run("sim", "envelope", "--view", "behavioural", "--setting", "2")
    assert r.returncode == 0, r.stdout + r.stderr
    lines = [l for l in r.stdout.splitlines() if " margin " in l]
    # 5 tap intervals, 5 DAC cells, sigma, RMS deviation: each with its margin and verdict
    assert len(lines) == 12, r.stdout
    assert all(l.rstrip().endswith("PASS") for l in lines), r.stdout
    assert "envelope sigma" in r.stdout and "DAC cell 3" in r.stdout


def test_sim_envelope_behavioural_fails_a_bad_cell(monkeypatch, capsys):
    """A model DAC cell 5 % high (2.9 % off its share of the total) prints FAIL on that cell and exits 1."""
    from qushape.model import behav
    good = behav.params_from_design
    monkeypatch.setattr(behav, "params_from_design",
                        lambda s: dataclasses.replace(good(s), cell_err=(0.0, 0.0, 0.05, 0.0, 0.0)))
    assert cli.main(["sim", "envelope", "--view", "behavioural", "--setting", "1"]) == 1
    out = capsys.readouterr().out
    (cell3,) = [l for l in out.splitlines() if "DAC cell 3" in l]
    assert cell3.rstrip().endswith("FAIL")


# ---------------------------------------------------------------- sim envelope, transistor view (benches faked)
WEIGHTS = np.array(load_design()["dac"]["weights"], dtype=float)
TARGET = load_design()["delay"]["settings_ps"]


def _figures(setting, **over):
    f = {"peak_mv": 150.0, "peak_crest_mv": 190.0, "worst_offset_deg": -45.0, "rms_dev_pct": 5.0,
         "rms_free_pct": 4.9, "sigma_dev_pct": 1.0, "sigma_over_tau": 1.106, "sigma_ps": 1.106 * TARGET[setting],
         "tau_ps": float(TARGET[setting]), "runs": 8, "per_phase": {}}
    f.update(over)
    return f


def _cell_scale(k: int, err: float) -> np.ndarray:
    """Cell currents where cell k is `err` (fraction) off its share of the total; the others
    move the other way by the renormalisation, less than cell k."""
    W, w = WEIGHTS.sum(), WEIGHTS[k]
    d = err * W / (W - w - w * err)
    s = np.ones_like(WEIGHTS)
    s[k] += d
    return s


@pytest.fixture
def fake_benches(monkeypatch):
    """shaper_search, netlists and dac_currents replaced; records what the command asked for."""
    from qushape.sim import benches, dac
    seen = {}
    state = {"figures": None, "cells": np.ones_like(WEIGHTS)}

    def search(c, setting, nets, f_lo=1e9, fault=None, workers=1, model_tau=False, tag="_corners"):
        seen.update(corner=c, setting=setting, nets=nets, workers=workers, fault=fault, f_lo=f_lo, tag=tag)
        return state["figures"] or _figures(setting)

    def cells(c, runs=0, seed=7, fault=None, view="schematic"):
        seen["dac_corner"] = c
        return dac.DacCurrents((470e-6 * WEIGHTS * state["cells"])[None, :], np.array([20e-6]))

    monkeypatch.setattr(benches, "netlists", lambda cells=("shaper",): {"shaper": "fake.spice"})
    monkeypatch.setattr(benches, "shaper_search", search)
    monkeypatch.setattr(dac, "dac_currents", cells)
    return seen, state


def _line(out: str, label: str) -> str:
    (l,) = [x for x in out.splitlines() if x.strip().startswith(label)]
    return l


def test_envelope_default_is_the_transistor_view(fake_benches, capsys):
    seen, _ = fake_benches
    assert cli.main(["sim", "envelope", "--corner", "tt", "--setting", "1"]) == 0
    out = capsys.readouterr().out
    assert seen["setting"] == 1 and seen["fault"] is None and seen["f_lo"] == row_lo("out_peak")
    assert seen["workers"] == min(4, len(os.sched_getaffinity(0)))
    assert seen["corner"] == seen["dac_corner"]
    assert out.startswith("schematic view (transistors")
    labels = ["tap delay", *(f"DAC cell {k}" for k in range(1, 6)), "envelope sigma", "RMS dev", "output peak"]
    for lab in labels:
        assert _line(out, lab).rstrip().endswith("PASS")
    assert "crest 190.0" in _line(out, "output peak")
    ref = _line(out, "DAC reference")          # beside the cells, not gated
    assert "20.00 uA from ptat_ref" in ref and "unit cell 470.0 uA = 23.50 x IREF" in ref and " margin " not in ref


def test_mc_schematic_prints_the_reference_beside_the_cells(monkeypatch, capsys):
    """`sim mc --view schematic`: each cell's mean current with its weight error, then the ptat_ref current
    the runs had (mean, unit cell per IREF, spread); exit 0 within the limit."""
    from qushape.sim import dac
    cells = 470e-6 * WEIGHTS * np.array([[1.0], [1.01], [0.99]])
    monkeypatch.setattr(dac, "dac_currents", lambda c, runs=0, seed=7, fault=None, view="schematic":
                        dac.DacCurrents(cells, np.array([19e-6, 20e-6, 21e-6])))
    assert cli.main(["sim", "mc", "--view", "schematic", "--runs", "3"]) == 0
    out = capsys.readouterr().out
    assert "1880.0 uA mean, weight error 0.00 %" in _line(out, "cell 3") and _line(out, "cell 3").endswith("PASS")
    assert "reference: 20.00 uA from ptat_ref into IREF_DAC; unit cell 470.0 uA = 23.50 x IREF; IREF sd 1.00 uA" in out


@pytest.mark.parametrize("fet, rc, want", [("tt", None, "typ"), ("ss", None, "hh"), ("ff", None, "ll"),
                                           ("sf", None, "typ"), ("fs", None, "typ"), ("ss", "lh", "lh")])
def test_envelope_rc_pair(fake_benches, capsys, fet, rc, want):
    seen, _ = fake_benches
    argv = ["sim", "envelope", "--corner", fet] + (["--rc", rc] if rc else [])
    assert cli.main(argv) == 0
    assert seen["corner"].fet == fet and seen["corner"].rc == want
    assert f"R/C pair {want} (" in capsys.readouterr().out


# (label, figures over the passing design, cell (index, error) or None), just past and just inside the limit
PAST = [("tap delay", {"tau_ps": 120 * 1.305}, None),           # setting 1: 30.5 % off 120 ps
        ("tap delay", {"tau_ps": 120 * 0.695}, None),
        ("envelope sigma", {"sigma_dev_pct": -7.1}, None),
        ("RMS dev", {"rms_dev_pct": 10.05}, None),
        ("output peak", {"peak_mv": 99.9}, None),
        ("DAC cell 3", {}, (2, 0.0201)),
        ("DAC cell 1", {}, (0, -0.0201))]
INSIDE = [("tap delay", {"tau_ps": 120 * 1.295}, None),
          ("tap delay", {"tau_ps": 120 * 0.705}, None),
          ("envelope sigma", {"sigma_dev_pct": 6.9}, None),
          ("RMS dev", {"rms_dev_pct": 9.95}, None),
          ("output peak", {"peak_mv": 100.1}, None),
          ("DAC cell 3", {}, (2, 0.0199)),
          ("DAC cell 1", {}, (0, -0.0199))]


def _run_with(fake_benches, over, cell):
    _, state = fake_benches
    state["figures"] = _figures(1, **over)
    if cell:
        state["cells"] = _cell_scale(*cell)
    return cli.main(["sim", "envelope", "--setting", "1"])


@pytest.mark.parametrize("label, over, cell", PAST)
def test_envelope_figure_past_its_limit_fails(fake_benches, capsys, label, over, cell):
    assert _run_with(fake_benches, over, cell) == 1
    out = capsys.readouterr().out
    assert _line(out, label).rstrip().endswith("FAIL"), out
    assert sum(" margin " in l and l.rstrip().endswith("FAIL") for l in out.splitlines()) == 1, out   # only that one
    assert "1 of 9 figures FAIL" in out


@pytest.mark.parametrize("label, over, cell", INSIDE)
def test_envelope_figure_inside_its_limit_passes(fake_benches, capsys, label, over, cell):
    assert _run_with(fake_benches, over, cell) == 0
    out = capsys.readouterr().out
    assert _line(out, label).rstrip().endswith("PASS")
    assert "FAIL" not in out and "all 9 figures pass" in out


# ---------------------------------------------------------------- pex, views
def test_pex_failure_exits_nonzero(monkeypatch, capsys):
    from qushape.verify import signoff
    monkeypatch.setattr(signoff, "pex", lambda floorplan=None, mode="signal": {
        "ok": False, "netlist": None, "mode": mode, "seconds": 1.0,
        "error": "magic PEX wrote no netlist (log build/pex/shaper/pex.log)"})
    assert cli.main(["pex"]) == 1
    out = capsys.readouterr().out
    assert "PEX FAILED" in out and "wrote no netlist" in out


@pytest.fixture
def fake_signoff(monkeypatch, tmp_path):
    """signoff.pex on a stand-in top: no layout, no Magic; the saved result is captured."""
    from qushape.verify import pex as pex_mod
    from qushape.verify import signoff
    gds = tmp_path / "t.gds"
    gds.write_bytes(b"")
    dst = tmp_path / "t.spice"
    dst.write_text(".subckt t a\n.ends\n")      # a previous run's netlist
    saved = {}
    monkeypatch.setattr(signoff, "_cfg", lambda fp: {"cell": "t"})
    monkeypatch.setattr(signoff, "_need_gds", lambda cfg: gds)
    monkeypatch.setattr(signoff, "paths", lambda cfg: {"pex": dst})
    monkeypatch.setattr(signoff, "build_dir", lambda *a: tmp_path / "work")
    monkeypatch.setattr(signoff, "_save", lambda cfg, step, res: saved.update({step: res}))
    return signoff, pex_mod, dst, saved, tmp_path


def test_signoff_pex_reports_magic_failure(fake_signoff, monkeypatch):
    from qushape import QushapeError
    signoff, pex_mod, dst, saved, _ = fake_signoff

    def boom(*a, **k):
        raise QushapeError("magic PEX wrote no netlist (log x/pex.log)")
    monkeypatch.setattr(pex_mod, "pex", boom)
    r = signoff.pex()
    assert r["ok"] is False and "wrote no netlist" in r["error"]
    assert saved["pex"] is r
    assert not dst.exists()          # the old netlist does not pass for this run's
    assert signoff.format_pex(r).startswith("PEX FAILED")


def _fake_pex_netlist(pex_mod, monkeypatch, tmp, body: str, devices: int):
    net = tmp / "t_pex.spice"
    net.write_text(body)
    monkeypatch.setattr(pex_mod, "pex", lambda *a, **k: {"netlist": str(net), "devices": devices, "resistors": 0,
                                                         "capacitors": 0, "seconds": 0.1, "mode": "signal"})
    return net


def test_signoff_pex_refuses_an_empty_netlist(fake_signoff, monkeypatch):
    signoff, pex_mod, dst, _, tmp = fake_signoff
    _fake_pex_netlist(pex_mod, monkeypatch, tmp, ".subckt t a\n.ends\n", 0)
    r = signoff.pex()
    assert r["ok"] is False and "no devices" in r["error"]


def test_signoff_pex_ok_copies_the_netlist(fake_signoff, monkeypatch):
    signoff, pex_mod, dst, _, tmp = fake_signoff
    net = _fake_pex_netlist(pex_mod, monkeypatch, tmp, ".subckt t a\nX1 a b sky130_fd_pr__nfet_01v8\n.ends\n", 1)
    r = signoff.pex()
    assert r["ok"] is True and r["netlist"] == str(dst) and dst.read_text() == net.read_text()


def test_views_with_a_missing_datasheet_section_exits_1(monkeypatch, capsys):
    from qushape.views import write
    monkeypatch.setattr(write, "write_views", lambda **k: {
        "written": [], "skipped": {}, "datasheet": {"notes": {"pulse": "ngspice failed"}}})
    assert cli.main(["views"]) == 1
    assert "pulse not included" in capsys.readouterr().out


# ---------------------------------------------------------------- the one real run (ngspice, transistors)
@pytest.mark.parametrize("peak, rc", [(99.9, 1), (100.1, 0)])
def test_envelope_extracted_view_is_gated_too(fake_benches, monkeypatch, capsys, peak, rc):
    """--view extracted: the worst-LO-phase search on the PEX netlist (faked here), the DAC cells of the extracted
    dac_steer, the same nine gated lines and the same exit code."""
    from qushape.sim import extracted
    seen, _ = fake_benches
    got = {}

    def search_point(c, setting, net, tag, jobs=2, f_lo=1e9):
        got.update(corner=c, setting=setting, tag=tag)
        return {**_figures(setting, peak_mv=peak), "lo_runs": 11}
    monkeypatch.setattr(extracted, "search_point", search_point)
    monkeypatch.setattr(extracted, "pex_bench_net", lambda: "pex.spice")
    assert cli.main(["sim", "envelope", "--view", "extracted", "--corner", "ss", "--setting", "2"]) == rc
    out = capsys.readouterr().out
    assert out.startswith("extracted view (PEX netlist, ngspice), setting 2") and "R/C pair hh" in out
    assert got["corner"].rc == "hh" and got["setting"] == 2 and seen["dac_corner"].rc == "hh"
    gated = [l for l in out.splitlines() if " margin " in l]
    assert len(gated) == 9 and _line(out, "output peak").rstrip().endswith("FAIL" if rc else "PASS")


def test_envelope_real_schematic_run():
    """`qushape sim envelope` with no --view runs the transistor netlist (worst-LO-phase search
    and tb_dac): nine gated lines, and the exit code is 1 exactly when one of them fails."""
    from .conftest import need
    need("xschem")
    need("ngspice")
    r = run("sim", "envelope", "--corner", "tt", "--setting", "0")
    assert r.returncode in (0, 1), r.stderr
    out = r.stdout
    assert out.startswith("schematic view (transistors, ngspice), setting 0") and "R/C pair typ (" in out
    gated = [l for l in out.splitlines() if " margin " in l]
    assert len(gated) == 9, out
    fails = [l for l in gated if l.rstrip().endswith("FAIL")]
    assert all(l.rstrip().endswith(("PASS", "FAIL")) for l in gated)
    assert r.returncode == (1 if fails else 0), out
