"""The phase search's replay of the timing half (qushape.sim.shaper): what the netlist edits keep and
drop, and the piecewise-linear sources' error.  The replay against the whole shaper is held in the
gate (tests/test_gate.py), on real runs."""
import re

import numpy as np
import pytest

from qushape import QushapeError
from qushape.sim import shaper

MINI = __import__("pathlib").Path(__file__).parent / "cases" / "replay" / "shaper_mini.spice"


def test_boundary_is_what_the_analog_block_takes_from_the_timing_half():
    assert shaper.boundary_nets(MINI) == ["EN_I", "WIN", "D1", "D2", "D3", "D4", "D5", "D6"]


def test_metered_copy_puts_a_zero_volt_meter_in_the_reference_current(tmp_path):
    src = tmp_path / "shaper.spice"
    src.write_text(MINI.read_text())
    text = shaper.metered(src).read_text()
    assert re.search(r"^xrf VDD VSS EN_I WIN IREF_DAC_M D1 ", text, re.M)
    assert re.search(r"^VMIREF IREF_DAC IREF_DAC_M 0$", text, re.M)
    assert shaper.boundary_nets(shaper.metered(src)) == shaper.boundary_nets(MINI)


def test_replay_netlist_drops_the_timing_half_and_drives_its_nets(tmp_path):
    src = tmp_path / "shaper.spice"
    src.write_text(MINI.read_text())
    net = shaper.metered(src)
    t = np.linspace(0, 4e-9, 4001)
    rec = {"time": t, "i(v.x1.vmiref)": np.full_like(t, 18e-6)}
    for n in shaper.boundary_nets(net):
        rec[f"v(x1.{n.lower()})"] = np.where(t > 1e-9, 1.8, 0.0)
    text = shaper.replay_netlist(net, rec, tmp_path / "replay.spice").read_text()
    body = re.search(r"^\.subckt shaper .*?^\.ends", text, re.M | re.S).group(0)
    for gone in ("xwin", "xtim", "xdb", "VMIREF"):
        assert not re.search(rf"^{gone}\b", body, re.M), gone
    assert re.search(r"^xrf .*IREF_DAC_M", body, re.M) and re.search(r"^XCDEC VDD VSS", body, re.M)
    assert re.search(r"^IR_IREF_DAC VDD IREF_DAC_M pwl\(0 1\.8e-05 4e-09 1\.8e-05\)$", body, re.M)
    assert len(re.findall(r"^VR_(\S+) \1 VSS pwl\(", body, re.M)) == 8
    assert ".subckt gilbert_rf" in text   # the rest of the netlist is kept


def test_replay_needs_the_analog_block_and_its_current_input(tmp_path):
    bad = tmp_path / "shaper.spice"
    bad.write_text(MINI.read_text().replace("xrf ", "xother "))
    with pytest.raises(QushapeError, match="no instance xrf"):
        shaper.boundary_nets(bad)
    bad.write_text(MINI.read_text().replace("WIN IREF_DAC D1", "WIN IREF_X D1"))
    with pytest.raises(QushapeError, match="takes no IREF_DAC"):
        shaper.metered(bad)


@pytest.mark.parametrize("tol", [1e-3, 1e-2])
def test_pwl_fit_stays_within_its_tolerance_and_drops_straight_runs(tol):
    t = np.linspace(0, 1e-9, 1001)
    y = 0.9 * (1 + np.tanh((t - 0.5e-9) / 30e-12))   # a 1.8 V edge on a flat line
    keep = shaper.pwl_points(t, y, tol)
    assert keep[0] == 0 and keep[-1] == len(t) - 1
    assert np.max(np.abs(np.interp(t, t[keep], y[keep]) - y)) <= tol
    assert len(keep) < 120   # flat parts are two points, the edge a few dozen
    # a tolerance ten times too loose shows as an error above the tight one
    loose = shaper.pwl_points(t, y, 10 * tol)
    assert np.max(np.abs(np.interp(t, t[loose], y[loose]) - y)) > tol
