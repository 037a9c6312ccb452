"""LO front end study (qushape.arch.lofront): hand figures against worked numbers, the netlist reader on a
small committed case, the edge/toggle checks on synthetic waveforms, and the drawn cells' enable rule."""
import math
import re
from pathlib import Path

import numpy as np
import pytest

from qushape import QushapeError, project_root
from qushape.arch import lofront as lf

CASE = Path(__file__).parent / "cases" / "lofront_net.spice"


@pytest.fixture(scope="module")
def case():
    return lf.flatten(CASE.read_text())


def test_flatten_reads_every_device_with_its_sizes(case):
    by = {d.name: d for d in case}
    assert sorted(by) == sorted(f"x1.{n}" for n in ("XMENP", "XMENN", "XMH", "XCC", "XRF", "XMP", "XMN"))
    assert by["x1.XMH"].kind == "pfet" and by["x1.XMH"].w == 5 and by["x1.XMH"].m == 2
    assert by["x1.XMP"].nodes == ("out", "x1.A", "x1.VDDL", "vs")      # pins renamed to the top nets
    assert by["x1.XCC"].kind == "mim" and by["x1.XRF"].kind == "res" and by["x1.XRF"].l == 20


def test_node_cap_worked_number(case):
    # gates of W 1 + W 2 at L 0.15: COX*3*0.15 + 2*COV*3; out: drains of W 1 and W 2
    assert lf.node_cap(case, "x1.A") == pytest.approx(8.3e-15 * 0.45 + 1.5e-15)
    assert lf.node_cap(case, "out") == pytest.approx(0.5e-15 * 3)


def test_switching_nodes_leave_out_rails_and_enable_nodes(case):
    assert lf.switching_nodes(case, "x1") == ["out"]


def test_input_cap_is_mim_in_series_with_gates(case):
    c_mim = 2e-15 * 6.15 ** 2
    c_g = 8.3e-15 * 0.45 + 1.5e-15
    assert lf.input_cap(case, "in") == pytest.approx(c_mim * c_g / (c_mim + c_g))
    assert lf.input_cap(case, "out") == 0.0


def test_hand_area_and_loss_worked_numbers(case):
    fets = 0.84 * 0.73 + 0.42 * 1.58 + 2 * 5 * 0.73 + 2 * 0.73 + 1 * 0.73
    assert lf.hand_area(case, ["x1"]) == pytest.approx(2.5 * (fets + 36 + 0.35 * 20) * 1e-6)
    # 50 ohm into 1 pF at 1 GHz: w R C = 0.314, loss -0.41 dB
    assert lf.source_loss_db(50, 1e-12, 1e9) == pytest.approx(-10 * math.log10(1 + (math.pi / 10) ** 2))
    assert lf.source_loss_db(50, 1e-12, 1e9) == pytest.approx(-0.409, abs=1e-3)


def test_calibration_average_and_bad_input():
    assert lf.cal_average(400e-6, 5e-6, 1e-3) == pytest.approx(2e-6)
    with pytest.raises(QushapeError):
        lf.cal_average(400e-6, 2e-3, 1e-3)


def _square(period, t, phase=0.0):
    return np.where(((t - phase) / period) % 1 < 0.5, 1.8, 0.0)


def test_toggle_check_accepts_divide_by_2_and_rejects_3():
    t = np.linspace(0, 40e-9, 400001)
    e2 = lf.rising_edges(t, _square(1e-9, t, 0.3e-9), 0.9, 2e-9, 34e-9)
    assert len(e2) == 32 and np.allclose(np.diff(e2), 1e-9, rtol=1e-3)
    assert lf.toggles_right(e2, 1e-9, 32e-9)
    e3 = lf.rising_edges(t, _square(3e-9, t), 0.9, 2e-9, 34e-9)
    assert not lf.toggles_right(e3, 2e-9, 32e-9)
    assert not lf.toggles_right(np.array([]), 2e-9, 32e-9)      # a stuck stage


def test_drawn_cells_gate_their_current_with_hvt_headers():
    """The disabled row needs the enable to cut each cell to leakage: every fet gated by ENB in lo_sq and
    lo_div2 is an hvt pfet, and the squarer reaches LOP/LON only through MIMs."""
    for cell in ("lo_sq", "lo_div2"):
        text = (Path(project_root()) / "xschem" / f"{cell}.sch").read_text()
        headers = [ln for ln in text.splitlines() if "name=MH " in ln]
        assert headers and all("pfet_01v8_hvt" in ln for ln in headers)
    sq = lf.flatten_cell("lo_sq")
    assert not [d.name for d in sq if d.kind in ("nfet", "pfet") and d.nodes[1] in ("LOP", "LON")]
    assert sorted(p for d in sq if d.kind == "mim" for p in d.nodes if p in ("LOP", "LON")) == ["LON", "LOP"]


def test_trnoise_sized_from_density():
    # 10 nV/rtHz behind 50 ohm, sampled every 5 ps: NA = 1e-8 / 50 / sqrt(2 * 5e-12) = 63.2 uA rms, each side
    lines = lf.trnoise_sources(10e-9, 50.0)
    na = [float(x) for x in re.findall(r"trnoise\((\S+) 5e-12 0 0\)", lines)]
    assert na == pytest.approx([63.25e-6, 63.25e-6], rel=1e-3)
    assert "INlop 0 lop" in lines and "INlon 0 lon" in lines


def test_jitter_corner_is_the_jitter_rows():
    c = lf.jitter_corner()
    assert (c.fet, c.temp, c.vdd) == ("tt", 125.0, 1.62)


def test_hand_jitter_is_kt_over_c_over_slope():
    """Every term is kT/C over a slope squared: the figure goes as sqrt(T), and the squarer's sine part as 1/f."""
    from qushape.sim.tapdelay import netlist
    devs = lf.flatten(netlist(lf.BENCH).read_text())
    hot, cold = (lf.hand_jitter(devs, 1e9, 0.5, 1.8, t) for t in (125.0, -40.0))
    assert hot / cold == pytest.approx(math.sqrt(398.15 / 233.15), rel=1e-9)
    slow, fast = (lf.hand_jitter(devs, f, 0.5, 1.8, 27.0) for f in (0.5e9, 2e9))
    assert 3.0 < slow / fast <= 4.0
