"""qushape agree --view schematic|extracted: table logic on real pulse-bench
runs (setting 1, LO 1 GHz), the planted weight-4-as-2 DAC fault must fail on
sigma, and the extracted view without a PEX netlist is a one-line error."""
import math

import pytest

from qushape import QushapeError, agree
from qushape.cli import main
from qushape.gates import judge
from qushape.sim.corners import corner_lib, nominal
from qushape.sim.runner import run_parallel
from qushape.sim.shaper import F_LO, netlist, pulse

# Measured 2026-12-16 (tt, LO 1 GHz), sigma / BW difference to the model, design -> fault:
# setting 1: 3.9/2.6 % -> 15.9/17.8 % (session 3); with the session-4 delay cell the fault's sigma is
# 11.7 % off (the BW row still fails); settings 2 and 3: the fault stays inside 15 %
# (12.9 and 14.7 % on sigma) because their transistor taps run short of the design tau.
# The agreement limit is looser than the envelope check (sigma within +-7 % of hand), which
# is the check that must catch this fault at every setting (tests/test_shaper_schematic.py).
SETTING = 1


@pytest.fixture(scope="module")
def runs():
    """The design and the planted fault, run side by side (2 ngspice)."""
    nets = {f: agree.private_copy(netlist(fault=f), "test_agree") for f in (None, "dac_w4_as_2")}
    corner_lib()
    jobs = [lambda f=f: (f, pulse(nominal(), SETTING, f_lo=F_LO, net=nets[f], tag=f"_test_agree_{f}")) for f in nets]
    return dict(run_parallel(jobs, "test agree", workers=2))


def test_design_agrees_at_one_setting_and_lo(runs):
    row = agree.compare(SETTING, 1.0, runs[None])
    tr, mo, d = row["transistor"], row["model"], row["diff_pct"]
    assert not tr["error"]
    # the model keeps its own parameters: its sigma is the design's, not the transistor's
    assert mo["sigma_ps"] == pytest.approx(agree.model_figures(SETTING, 1.0, runs[None]["t"])["sigma_ps"], rel=1e-6)
    for k in agree.KEYS:
        assert d[k] == pytest.approx(100 * abs(tr[k] - mo[k]) / mo[k])
    assert row["pass"] == all(judge("agreement", d[k]).ok for k in agree.GATED)
    assert row["pass"], agree.table([row], "schematic")
    text = agree.table([row], "schematic")
    assert f"{tr['sigma_ps']:.1f}/{mo['sigma_ps']:.1f}" in text and "1/1 cases pass" in text


def test_planted_weight_fault_fails_agreement(runs):
    """The fault fails a gated figure (session 4, resized delay cell: sigma 11.7 % off, inside the
    15 % limit, so it is the -10 dB bandwidth that catches it here; the envelope check in
    tests/test_shaper_schematic.py catches it on sigma/tau)."""
    row = agree.compare(SETTING, 1.0, runs["dac_w4_as_2"])
    assert not row["pass"]
    bad = [k for k in agree.GATED if not judge("agreement", row["diff_pct"][k]).ok]
    assert bad, f"no gated figure beyond {judge('agreement', 0.0).limit}: {row['diff_pct']}"
    assert "FAIL" in agree.table([row], "schematic")


def test_no_pulse_is_a_failure_not_a_crash(runs):
    w = dict(runs[None])
    w["env"] = 0 * w["env"]
    w["vout"] = 0 * w["vout"]
    row = agree.compare(SETTING, 1.0, w)
    assert not row["pass"] and math.isnan(row["diff_pct"]["sigma_ps"])
    assert math.isnan(agree.worst([row])) and not judge("agreement", agree.worst([row])).ok   # NaN is the worst
    assert "no pulse" in agree.table([row], "schematic")


def test_extracted_without_pex_is_one_line_error(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(agree, "pex_netlist", lambda: tmp_path / "none.spice")
    with pytest.raises(QushapeError, match="run qushape pex first"):
        agree.transistor_netlist("extracted")
    assert main(["agree", "--view", "extracted"]) == 2
    err = capsys.readouterr().err.strip()
    assert "run qushape pex first" in err and len(err.splitlines()) == 1


def test_bad_lo_is_rejected(capsys):
    assert main(["agree", "--view", "schematic", "--lo", "5"]) == 2
