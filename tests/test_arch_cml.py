"""Candidate C (qushape.arch.cml): hand figures on worked numbers, the report's reductions on a
committed fixture, and one short run of the drawn line (tt, setting 0: a few seconds)."""
import json
import math
from pathlib import Path

import pytest

from qushape import QushapeError
from qushape.arch import cml
from qushape.sim.corners import nominal

from .conftest import need

CASES = Path(__file__).parent / "cases"
P0 = {"RL": 8.0, "WP": 2.0, "CW": 1.0, "CL": 1.0}


def rows():
    return json.loads((CASES / "arch_cml_rows.json").read_text())


def test_r_load_worked():
    # 319 ohm/sq x 20/0.35 sq + 2 x 1340 ohm of contact ends
    assert cml.r_load(20.0) == pytest.approx(18228.6 + 2680.0, rel=1e-4)
    with pytest.raises(QushapeError):
        cml.r_load(0.0)


def test_hand_delay_and_extraction_factor():
    c = 8.07e-15 + 5.0e-15                       # MOS cap W 1 L 1 + fixed device C
    assert cml.c_node(P0) == pytest.approx(c)
    assert cml.hand_delay(P0) == pytest.approx(math.log(2) * cml.r_load(8.0) * c)
    assert cml.extracted_factor(P0, 5e-15) == pytest.approx((c + 5e-15) / c)


def test_hand_r_spread_worked():
    # +-14 % and x1.0823 over temperature: 1.14/0.86 x 1.0823 = 1.4347
    assert cml.hand_r_spread(0.14, 1.71 / 1.58) == pytest.approx(1.4347, abs=1e-3)
    with pytest.raises(QushapeError):
        cml.hand_r_spread(1.2)


def test_hand_jitter_worked():
    # sqrt(2kT/C) tau/swing sqrt(n): C 13.07 fF, tau = 9971 x 13.07 fF = 130.3 ps, 398.15 K, 0.36 V, 6 cells
    c, tau = 13.07e-15, cml.r_load(8.0) * 13.07e-15
    want = math.sqrt(2 * 1.380649e-23 * 398.15 / c) * tau / 0.36 * math.sqrt(6)
    assert cml.hand_jitter(P0, 0.36, 125.0, 6) == pytest.approx(want, rel=1e-3)
    assert 0.7e-12 < want < 0.9e-12
    with pytest.raises(QushapeError):
        cml.hand_jitter(P0, 0.36, 125.0, 0)


def test_spread_on_fixture():
    s = cml.spread(rows(), 0, 23, "tt_typ_27C_1p80V")
    assert s["ratio"] == pytest.approx(62.0 / 40.0)
    assert s["min_corner"].startswith("ss/ll") and s["max_corner"].startswith("ff/hh")
    assert s["margin_lo_pct"] == pytest.approx(100 * (40 / 50 - 0.7))
    assert s["margin_hi_pct"] == pytest.approx(100 * (1.3 - 62 / 50))
    assert s["worst_interval_pct"] == pytest.approx(2.5)


def test_monotonic_on_fixture():
    r = rows()
    assert not cml.monotonic(r)                 # tt: setting 1 (45 ps) below setting 0 (50 ps)
    assert cml.monotonic([x for x in r if x["tag"] == "ff_hh_125C_1p98V"])


def test_mc_figures():
    m = cml.mc_figures([[100, 100, 100, 100, 104], [96, 96, 96, 96, 96]])
    assert m["worst_int_pct"] == pytest.approx(100 * (104 / 100.8 - 1))
    assert m["mean_tap_ps"] == pytest.approx(1e12 * 98.4)
    with pytest.raises(QushapeError):
        cml.mc_figures([[1, 2, 3]])


def test_line_params_from_netlist(tmp_path):
    net = tmp_path / "core.spice"
    net.write_text("XB EN ENB L0 cml_bias RL=8 WP=2 LD1=20 LD2=70\n"
                   + "".join(f"XL{k} A B cml_line RL=8 WP=2 CW={k + 1} CL=1\n" for k in range(4)))
    p = cml.line_params(net)
    assert p[3]["CW"] == 4.0 and p[0]["RL"] == 8.0
    assert cml.swing_fraction(net) == pytest.approx(cml.r_load(20) / (cml.r_load(20) + cml.r_load(70)))
    net.write_text("XL0 A B cml_line RL=8\n")
    with pytest.raises(QushapeError):
        cml.line_params(net)


def test_drawn_line_setting0_tt():
    """The drawn core at tt, setting 0: taps within 20 % of the hand R C ln2 and evenly spaced (1 run, ~4 s)."""
    for t in ("ngspice", "xschem"):
        need(t)
    r = cml.run_taps(nominal(), cml.LOADS_F[0], 0, tag="_test")[0]
    hand = cml.hand_delay(cml.line_params()[0])
    assert r["tap"] == pytest.approx(hand, rel=0.20)
    assert max(abs(x / r["tap"] - 1) for x in r["int"]) < 0.03
    assert -r["idd"] < 1e-3                     # the core's static current at tt below 1 mA


def test_hand_area_resistors_worked():
    # 4 lines x 14 loads x (8 + 3) um x 1.35 um pitch = 831.6; bias: 2 x 11 + 23 + 73 + 63 (OTA tail) um x 1.35
    a = cml.hand_area({k: P0 for k in range(4)}, {"RL": 8.0, "LD1": 20.0, "LD2": 70.0})
    assert a["res_um2"] == pytest.approx(831.6 + (22 + 23 + 73 + 63) * 1.35)
    assert a["total_um2"] == pytest.approx(2.5 * a["core_um2"])
