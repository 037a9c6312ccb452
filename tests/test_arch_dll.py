"""DLL timing candidate (qushape.arch.dll): hand figures against worked numbers, the lock-point
interpolation and the edge finder on synthetic data.  No simulation."""
import math

import numpy as np
import pytest

from qushape import QushapeError
from qushape.arch import dll
from qushape.arch.bands import band_error


def test_best_mn_fewest_cells_within_tolerance():
    # 80 ps in the 0.5-0.707 GHz band: T_mid = (2 + 1.414)/2 ns; N 20 gives 85.4 ps (+6.7 %), N 21 81.3 (+1.6 %)
    t_mid = 0.5 * (2e-9 + 1e-9 / 0.7071067811865476)
    assert dll.best_mn(80e-12, t_mid) == (1, 21)


def test_best_mn_rejects_bad_input():
    with pytest.raises(QushapeError):
        dll.best_mn(-1e-12, 1e-9)


def test_table_error_is_band_plus_quantisation():
    for bits in (2, 3):
        rows = dll.mn_table(bits)
        assert len(rows) == 4 * 2 ** bits
        band = band_error(bits) * 100
        assert band < dll.table_worst(rows) <= band + 2.5 * (1 + band / 100) + 1e-9
        assert all(r["N"] <= dll.N_MAX and r["M"] >= 1 for r in rows)


def test_loop_gain_and_bandwidth_worked_number():
    # g = 50 uA * 10 ns/V / 5 pF = 0.1; BW = 31.25 MHz * -ln(0.9) / 2 pi = 524 kHz
    assert dll.loop_gain(50e-6, 5e-12, 10e-9) == pytest.approx(0.1)
    assert dll.loop_bandwidth(50e-6, 5e-12, 10e-9, 31.25e6) == pytest.approx(524.0e3, rel=1e-3)
    with pytest.raises(QushapeError):
        dll.loop_bandwidth(50e-6, 0.1e-12, 10e-9, 31.25e6)


def test_ripple_jitter_hand():
    # 1 mV of ripple on a tap that moves 2 ps/mV spreads T0->T5 by 5 * 2 = 10 ps
    assert dll.ripple_jitter(1e-3, -2e-9) == pytest.approx(10e-12)


def test_lock_point_interpolates_ratio_and_flags_rail():
    rows = [{"vc": 1.8, "rep": 90e-12, "main": [72e-12, 99e-12]},
            {"vc": 1.0, "rep": 110e-12, "main": [88e-12, 121e-12]},
            {"vc": 0.8, "rep": 220e-12, "main": [176e-12, 242e-12]}]
    lk = dll.lock_point(rows, 160e-12)
    assert not lk["rail"]
    assert lk["main"][0] == pytest.approx(128e-12)       # ratio 0.8 at both neighbours
    assert lk["main"][1] == pytest.approx(176e-12)
    f = math.log(160 / 110) / math.log(2)
    assert lk["vc"] == pytest.approx(1.0 - 0.2 * f)
    assert lk["dtap_dv"] == pytest.approx(-110e-12 / 0.2)
    rail = dll.lock_point(rows, 80e-12)
    assert rail["rail"] and rail["vc"] == 1.8 and rail["main"][0] == 72e-12
    with pytest.raises(QushapeError):
        dll.lock_point(rows, 300e-12)


def test_rising_edges_interpolated():
    t = np.linspace(0, 4e-9, 401)
    v = np.where((t % 2e-9) < 1e-9, 0.0, 1.8)
    edges = dll.rising(t, v, 0.9)
    assert len(edges) == 2 and edges[0] == pytest.approx(1e-9, abs=1e-11)
    assert dll.first_in(edges, 1.5e-9, 4e-9) == pytest.approx(3e-9, abs=1e-11)
    assert dll.first_in(edges, 3.5e-9, 4e-9) is None


def test_pwl_pulses_hold_last():
    text = dll.pwl_pulses([1e-9, 5e-9], 2e-9, hold_last=True)
    vals = text[4:-1].replace("\n+", " ").split()
    assert len(vals) == 2 + 4 + 4 + 4          # start, first pulse rise+fall, last pulse rise only
    assert vals[-2:] == [f"{5e-9 + dll.EDGE:.6g}", "{vdd}"]


def test_control_capacitance_counts_filter_and_gates():
    c = dll.c_control(5, 7)
    assert c == pytest.approx(dll.C_LOOP + dll.C_MCN + 16 * dll.C_GATE_CELL)
    assert 3e-12 < c < 6e-12


def test_summary_rows_from_fixture():
    # a figure set as the module writes it (reports/arch/dll.json, trimmed), read back from JSON
    import json
    from pathlib import Path
    fig = json.loads((Path(__file__).parent / "cases" / "arch_dll" / "fig.json").read_text())
    rows = dll.summary_rows(fig)
    assert all(len(r) == 6 for r in rows)
    whats = [r[0] for r in rows]
    assert sum(w.startswith("(a)") for w in whats) == 4 * (2 + 4) + 4
    assert any(w.startswith("(c) lock time") for w in whats) and any(w.startswith("(g)") for w in whats)
    # the (a) margin is the smaller distance to +-30 %
    ld = fig["a"]["3"]["loads"][1]
    row = next(r for r in rows if r[0].startswith("(a) set 3 main tap at lock, 58 fF"))
    assert row[5] == f"{min(ld['min_pct'] + 30, 30 - ld['max_pct']):+.1f} %"
