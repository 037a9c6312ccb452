"""The architecture studies' common parts: the LO band quantisation (qushape.arch.bands) against the
issue's worked numbers, and every study's command line refusing bad input in one line, exit 2."""
import importlib

import pytest

from qushape.arch import bands

STUDIES = ("dll", "calhold", "cml", "lofront", "budget_today")


@pytest.mark.parametrize("bits,err", [(0, 0.600), (1, 0.3333), (2, 0.1716), (3, 0.0864), (4, 0.0433)])
def test_band_quantisation_is_the_issues_figure(bits, err):
    """+-(r-1)/(r+1) for 2**bits equal-ratio bands of 0.5-2 GHz: two bits +-17 %, three +-8.6 %."""
    assert bands.band_error(bits) == pytest.approx(err, abs=5e-4)
    assert bands.band_ratio(bits) ** (2 ** bits) == pytest.approx(4.0)


def test_band_range_is_the_agreement_rows_lo():
    assert bands.lo_range() == (0.5e9, 2.0e9)
    with pytest.raises(ValueError):
        bands.band_ratio(-1)


@pytest.mark.parametrize("study", STUDIES)
@pytest.mark.parametrize("bad", [["--jobs", "0"], ["--jobs", "two"], ["--nokit"]])
def test_a_study_refuses_bad_input_in_one_line(study, bad, capsys):
    mod = importlib.import_module(f"qushape.arch.{study}")
    assert mod.main(bad) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("qushape: error:"), err
