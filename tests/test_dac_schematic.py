"""Transistor DAC: weight error by Monte Carlo (short, fixed seed) and the
planted weight-4-as-2 fault, on xschem/tb_dac.sch."""
import pytest

from qushape.sim.corners import Corner, nominal
from qushape.sim.dac import cell_currents, weight_error
from qushape.tables import spec_row

from .conftest import need

LIMIT = spec_row("dac_weight_error")["limit"]["max"]


@pytest.fixture(scope="module", autouse=True)
def tools():
    need("xschem")
    need("ngspice")


def test_mc_weight_error_within_limit_and_repeatable():
    a = cell_currents(nominal(), runs=8, seed=7)
    b = cell_currents(nominal(), runs=8, seed=7)
    assert a.shape == (8, 5)
    assert (a == b).all()
    assert weight_error(a).max() <= LIMIT


@pytest.mark.parametrize("corner", [Corner("ss", "hh", -40, 1.62), Corner("ff", "ll", 125, 1.98)], ids=str)
def test_nominal_weights_at_extremes(corner):
    assert weight_error(cell_currents(corner)).max() <= LIMIT


def test_fault_weight4_as_2_fails_weight_error():
    err = weight_error(cell_currents(nominal(), fault="dac_w4_as_2"))
    assert err.max() > LIMIT
