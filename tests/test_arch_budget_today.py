"""qushape.arch.budget_today: netlist surgery, flattening, hand figures and the log/raw readers
(no simulation)."""
import math

import numpy as np
import pytest

from qushape import QushapeError, project_root
from qushape.arch import budget_today as bt
from qushape.sim import benches
from qushape.sim.corners import Corner

MINI = (project_root() / "tests" / "cases" / "budget_today_mini.spice").read_text()
M_A = bt.Meter("shaper", "xa", "VDD", "first", "top")


def test_card_nodes_skip_quoted_expressions():
    card = bt.joined_lines(MINI)[8]
    assert card.startswith("XMN") and bt.card_nodes(card) == ["Y", "A", "VSS", "VSS"]


def test_meter_renames_only_the_metered_pin():
    text = bt.meter_text(MINI, meters=(M_A,))
    lines = bt.joined_lines(text)
    assert "Vm_first VDD VDD_m_first 0" in lines
    assert "xa TRIG MID VDD_m_first VSS inv" in lines
    assert "xb MID OUTP VDD VSS inv" in lines          # the other block keeps the rail


def test_meter_on_missing_instance_or_pin_raises():
    with pytest.raises(QushapeError):
        bt.meter_text(MINI, meters=(bt.Meter("shaper", "xz", "VDD", "z", "top"),))
    with pytest.raises(QushapeError):
        bt.meter_text(MINI, meters=(bt.Meter("shaper", "xa", "VDDS", "z", "top"),))


def test_flatten_names_nets_as_ngspice_does():
    fets = bt.flatten(MINI)
    assert len(fets) == 4
    mp = next(f for f in fets if f.path == "x1.xb.xmp")
    assert (mp.kind, mp.d, mp.g, mp.s, mp.w, mp.m) == ("p", "outp", "x1.mid", "vdd", 2.0, 3)


DEV = {"n": {"cox_ff_um2": 8.0, "cov_ff_um": 0.5, "cj_ff_um": 1.0, "ion_ua_um": 500.0},
       "p": {"cox_ff_um2": 8.0, "cov_ff_um": 0.5, "cj_ff_um": 1.0, "ion_ua_um": 200.0}}


def test_net_caps_worked_number():
    caps = bt.net_caps(bt.flatten(MINI), DEV)
    # MID: gates of xb (n 1/0.15: 1.2 + 0.5; p 2/0.15 x3: 3 x (2.4 + 1.0)) + drains of xa (n 1 um, p 2 um x 3)
    assert caps["x1.mid"]["gate"] == pytest.approx(1.7 + 10.2)
    assert caps["x1.mid"]["junction"] == pytest.approx(1.0 + 6.0)
    assert "vdd" not in caps


def test_rises_counts_pulses_and_ignores_ripple():
    t = np.linspace(0, 1, 1000)
    pulses = 1.8 * (np.sin(2 * np.pi * 3 * t) > 0)
    assert bt.rises(pulses, vdd=1.8)[1] == 3
    assert bt.rises(0.05 * np.sin(2 * np.pi * 50 * t), vdd=1.8)[1] == 0


def test_switching_hand_is_c_v_f():
    fets = bt.flatten(MINI)
    act = {"x1.mid": (1.8, 1)}
    i = bt.switching_hand(fets, DEV, act, 1.8)["shaper"]["i_ma"]
    assert i == pytest.approx(1e3 * (11.9 + 7.0) * 1e-15 * 1.8 / benches.PERIOD)


def _log(values: dict) -> str:
    return "\n".join(f"{k} = {v:e}" for k, v in values.items())


def test_block_currents_average_and_closure():
    meters = (M_A, bt.Meter("shaper", "xb", "VDD", "second", "top"))
    log = _log({"i_idle": 1e-3, "i_end": 0.5e-3, "q": 1e-10,
                "i_idle_first": 0.25e-3, "i_end_first": 0.1e-3, "q_first": 0.4e-10,
                "i_idle_second": 0.75e-3, "i_end_second": 0.4e-3, "q_second": 0.6e-10})
    r = bt.block_currents(log, meters)
    assert r["rest_from"] == "i_idle"
    # (q + I_rest (T - 30 ns)) / T with T = 100 ns: 1e-10 / 1e-7 + 0.7 x 1 mA = 1.7 mA
    assert r["total"]["i_avg_ma"] == pytest.approx(1.7)
    assert sum(b["i_avg_ma"] for b in r["blocks"].values()) == pytest.approx(1.7)
    assert r["blocks"]["first"]["i_switch_ma"] == pytest.approx(0.4 + 0.175 - 0.25)


def test_reference_currents_worked_numbers():
    design = {"device": {"r_sheet_high_po": 319.0, "spread": {"r_poly": 0.14}}}
    # VT ln 8 / (319 x 5 / 0.35) at 300.15 K = 53.77 mV / 4557 ohm = 11.80 uA; ll: R x 0.86
    assert bt.ptat_current(design, Corner("tt", "typ", 27.0, 1.8)) == pytest.approx(11.80e-6, rel=2e-3)
    assert bt.ptat_current(design, Corner("tt", "ll", 27.0, 1.8)) == pytest.approx(11.80e-6 / 0.86, rel=2e-3)
    # VBE 0.65 V / (319 x 60 / 0.35) = 11.89 uA
    assert bt.ctat_current(design, Corner("tt", "typ", 27.0, 1.8)) == pytest.approx(11.89e-6, rel=2e-3)


def test_mirror_ratio():
    mp = next(f for f in bt.flatten(MINI) if f.path == "x1.xa.xmp")
    assert bt.ratio(mp) == pytest.approx(2 * 3 / 0.15)


def test_stage_jitter_worked_number():
    fets = bt.flatten(MINI)
    caps = {"x1.mid": {"gate": 10.0, "junction": 0.0}}
    s = bt.stage_jitter("x1.mid", fets, DEV, caps, 27.0, 1.8, 1.0, 0.45)
    kt = bt.K_B * 300.15
    var = lambda i: 2 * kt * 10e-15 * 1.8 / (1.35 * i * i)
    assert s == pytest.approx(math.sqrt((var(500e-6) + var(200e-6 * 6)) / 2))


def test_read_raw_binary(tmp_path):
    data = np.array([[0.0, 1.0], [1e-9, 2.0], [2e-9, 3.0]])
    head = ("Title: t\nDate: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 3\n"
            "Variables:\n\t0\ttime\ttime\n\t1\tx1.mid\tvoltage\nBinary:\n").encode()
    (tmp_path / "a.raw").write_bytes(head + data.astype("<f8").tobytes())
    raw = bt.read_raw(tmp_path / "a.raw")
    assert list(raw) == ["time", "x1.mid"] and raw["x1.mid"][2] == 3.0


def test_lines_are_timing_less_its_metered_parts():
    meters = (bt.Meter("shaper", "xtim", "VDD", "ctbv_timing", "top"),
              bt.Meter("ctbv_timing", "XP", "VDDS", "ptat_ref", "timing"))
    log = _log({"i_idle": 1e-3, "i_end": 1e-3, "q": 3e-11,
                "i_idle_ctbv_timing": 1e-3, "i_end_ctbv_timing": 1e-3, "q_ctbv_timing": 3e-11,
                "i_idle_ptat_ref": 0.1e-3, "i_end_ptat_ref": 0.1e-3, "q_ptat_ref": 0.3e-11})
    lines = bt.block_currents(log, meters)["blocks"]["lines"]
    assert lines["derived"] and lines["i_idle_ma"] == pytest.approx(0.9)
    assert lines["i_avg_ma"] == pytest.approx(0.9)


def test_cap_value_suffixes():
    assert bt.cap_value("0.40225f") == pytest.approx(0.40225e-15)
    assert bt.cap_value("1.5e-15") == pytest.approx(1.5e-15)
    with pytest.raises(QushapeError):
        bt.cap_value("abc")


def test_net_aliases_follow_magic_names():
    alias = bt.net_aliases(MINI)
    mid = alias["x1.mid"]   # MID of the top is A of xb and Y of xa
    assert mid.match("MID") and mid.match("inv_0.Y") and mid.match("inv_3.A")
    assert not mid.match("inv_0.MID") and not mid.match("inv_0.VDD")
    assert alias["vdd"].match("inv_1.VDD") and not alias["vdd"].match("inv_1.Y")
