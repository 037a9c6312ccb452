"""qushape.sim.tapdelay: reading the tap-delay bench's echo lines (no simulator needed)."""
from pathlib import Path

import pytest

from qushape import QushapeError, project_root
from qushape.sim import tapdelay

LOG = """\
tap_s0 = 8.0e-11
lat_s0 = 3.1e-10
int_s0_1 = 8.2e-11
int_s0_5 = 7.9e-11
dint_s0_2 = 8.1e-11
dint_s0_3 = 
idd_s0 = -4.5e-04
tap_s3 = 2.4e-10
"""


def test_parse_reads_values_and_marks_failed_measurements_missing():
    r = tapdelay.parse(LOG)
    assert r[0]["tap"] == pytest.approx(80e-12)
    assert r[0]["int"][0] == pytest.approx(82e-12) and r[0]["int"][4] == pytest.approx(79e-12)
    assert r[0]["int"][1] is None                      # never printed
    assert r[0]["dint"][1] == pytest.approx(81e-12)
    assert r[0]["dint"][2] is None                     # meas failed: empty value, not the next line's
    assert r[0]["idd"] == pytest.approx(-4.5e-4)
    assert r[3]["tap"] == pytest.approx(240e-12) and 1 not in r


def test_control_script_prints_every_setting():
    text = (project_root() / "ngspice" / "timing_tapdelay.control").read_text()
    for s in range(4):
        assert f'echo "tap_s{s} = $&tap"' in text


def test_bench_lines_replaced_by_corner_header(tmp_path: Path):
    net = tmp_path / "tb.spice"
    net.write_text("X1 a b c\n.lib /x/sky130.lib.spice tt\n.option temp=27\n.param vdd=1.8\n"
                   ".include /w/ngspice/timing_tapdelay.control\n.end\n")
    body, control = tapdelay._deck_parts(net, project_root() / "ngspice" / "timing_tapdelay.control")
    assert "X1 a b c" in body and ".lib" not in body and "temp=27" not in body and ".end\n" not in body
    assert control.lstrip().startswith("set num_threads=1") and ".endc" not in control


def test_bad_setting_is_one_line_error():
    with pytest.raises(QushapeError):
        tapdelay.sweep(settings=(4,), corners=[])
