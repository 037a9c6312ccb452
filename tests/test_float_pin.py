"""The select pins' logic-0 threshold VT- (qushape.sim.benches.input_vt_fall) against an independent
bench: the input cell alone, its input stepped from VDD to a fixed voltage and held there, must keep Z
high 30 mV above VT- and let it fall 30 mV below (the static meaning of the threshold the floating-select
row holds each pin to).  A swapped edge (VT+, about 1.3 V at tt) or a fast-ramp reading (61 mV) fails."""
import pytest

from qushape.sim import benches
from qushape.sim.benches import echoed, header, run_text
from qushape.sim.corners import gate_corners, row_vdd

from .conftest import need

HOLD_S = 100e-6


@pytest.fixture(scope="module")
def nets():
    need("xschem")
    need("ngspice")
    return benches.netlists(("shaper",))


def z_after_hold(c, nets, v_hold: float) -> float:
    """Z of the input cell after its input steps from VDD to v_hold (at 1 us) and stays there."""
    deck = (header(c) + f".include {nets['shaper']}\nVVDD vdd 0 {c.vdd:g}\n"
            f"VP pin 0 pwl(0 {c.vdd:g} 1u {c.vdd:g} 1.01u {v_hold:g})\nX1 pin z zb vdd 0 ctrl_in\n"
            ".control\nset num_threads=1\n"
            f"tran 50n {HOLD_S:g}\nmeas tran zend find v(z) at={HOLD_S * 0.999:g}\necho \"z_end = $&zend\"\n"
            "quit\n.endc\n.end\n")
    log, _ = run_text("tb_ctrl_in_hold", deck, c, f"_{1e3 * v_hold:.0f}mV")
    return echoed(log, "z_end")


@pytest.mark.parametrize("corner", gate_corners(row_vdd("float_select_current")), ids=str)
def test_vt_fall_is_the_static_threshold(nets, corner):
    vt = benches.input_vt_fall(corner, nets)
    assert 0.2 < vt < 0.5 * corner.vdd + 0.1          # a falling threshold, below mid-rail
    assert z_after_hold(corner, nets, vt + 0.03) > 0.9 * corner.vdd     # still reads 1 just above
    assert z_after_hold(corner, nets, vt - 0.03) < 0.1 * corner.vdd     # reads 0 just below
