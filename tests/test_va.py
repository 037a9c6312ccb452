"""Numpy model against its Verilog-A twin (OpenVAF + ngspice)."""
import pytest

from qushape.behavioural import sweep
from qushape.measure import rel_diff

from .conftest import need


@pytest.fixture(scope="module")
def rows():
    need("openvaf")
    need("ngspice")
    return sweep(run_va=True)


def test_twelve_cases(rows):
    assert len(rows) == 12  # 4 settings x 0.5/1/2 GHz


@pytest.mark.parametrize("key", ["sigma_ps", "fc_ghz", "bw_ghz"])
def test_model_and_va_agree_within_2pct(rows, key):
    for r in rows:
        assert rel_diff(r["va"][key], r["model"][key]) <= 2.0, (r["setting"], r["lo_ghz"], key)


def test_peak_and_leak_agree(rows):
    for r in rows:
        assert rel_diff(r["va"]["peak_mv"], r["model"]["peak_mv"]) <= 2.0
        assert abs(r["va"]["leak_db"] - r["model"]["leak_db"]) <= 0.5
