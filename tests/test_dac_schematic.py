"""Transistor DAC: weight error by Monte Carlo (short, fixed seed), the planted weight-4-as-2
fault, and the reference: IREF_DAC comes from the real ptat_ref, on xschem/tb_dac.sch."""
import math
import re
from pathlib import Path

import numpy as np
import pytest

from qushape import gates
from qushape.gates import judge
from qushape.sim.corners import gate_corners, mc_plan, nominal
from qushape.sim.dac import bench_netlist, cell_currents, dac_currents, weight_error
from qushape.sim.shaper import netlist

from .conftest import need

SEED = mc_plan("dac_weight_error")[1]


@pytest.fixture(scope="module", autouse=True)
def tools():
    need("xschem")
    need("ngspice")


def test_mc_weight_error_within_limit_and_repeatable():
    a = cell_currents(nominal(), runs=8, seed=SEED)
    b = cell_currents(nominal(), runs=8, seed=SEED)
    assert a.shape == (8, 5)
    assert (a == b).all()
    assert judge("dac_weight_error", weight_error(a).max()).ok


@pytest.mark.parametrize("corner", gate_corners()[1:], ids=str)   # the extremes
def test_nominal_weights_at_extremes(corner):
    assert judge("dac_weight_error", weight_error(cell_currents(corner)).max()).ok


def test_fault_weight4_as_2_fails_weight_error():
    err = weight_error(cell_currents(nominal(), fault="dac_w4_as_2"))
    assert not judge("dac_weight_error", err.max()).ok


def _lines(text: str) -> dict:
    """Instance lines of a netlist by name (continuation lines joined)."""
    return {ln.split()[0]: ln for ln in re.sub(r"\n\+", " ", text).splitlines() if ln.strip()}


def test_bench_reference_is_ptat_ref_wired_as_in_the_shaper():
    """No current source in tb_dac: IREF_DAC is fed by ptat_ref with the pins and hvt supply header of
    the timing block (ctbv_timing XP, MPH: the shaper's wiring); the only addition is the 0 V meter VIREF."""
    bench = _lines((Path(bench_netlist()) / "tb_dac.spice").read_text())
    timing = _lines(netlist("ctbv_timing").read_text())
    assert not [n for n in bench if n[0] in "Ii"], "an ideal current source is left in tb_dac"
    assert bench["XP"] == timing["XP"].replace(" IREF_DAC ", " IREF_PTAT ")
    assert bench["XMPH"] == timing["XMPH"]
    assert bench["VIREF"].split() == ["VIREF", "IREF_PTAT", "IREF_DAC", "0"]
    assert bench["xdac"].split()[3:6] == ["EN_I", "WIN", "IREF_DAC"]


def test_cell_currents_follow_the_ptat_reference():
    """A planted ptat_ref fault (Q8 of the 1:8 pnp pair built with 4 devices) scales the reference by the
    hand figure ln4/ln8 = 2/3 (I = VT ln N / R1), and every cell current with it, the weights held.
    The cells move by the reference ratio to within the DAC mirror's own compression (nominal: 0.665 ->
    0.701, a 5 % difference; a fault that did not reach the DAC would leave them at 1)."""
    nom = dac_currents(nominal())
    bad = dac_currents(nominal(), fault="ptat_q8_as_4")
    assert 15e-6 < nom.iref[0] < 25e-6          # the block's ~20 uA, flowing into IREF_DAC
    ref = bad.iref[0] / nom.iref[0]
    assert abs(ref / (math.log(4) / math.log(8)) - 1) < 0.02
    cells = bad.cells[0] / nom.cells[0]
    assert np.ptp(cells) < 1e-4 * cells.mean()   # all five by the same factor
    assert abs(cells.mean() / ref - 1) < 0.08
    assert weight_error(bad.cells).max() < 0.05 * gates.limits("dac_weight_error")["max"]
