"""Extracted view of the whole shaper, gated in CI (issues 5, 11).

One setting at tt: `qushape pex` (signal mode: supply meshes collapsed, all C kept), then the
pulse bench on the extracted netlist with the envelope from the outputs (|I + jQ| of an LO 0/90
degree pair: it does not depend on the LO phase); the DAC Monte Carlo on the extracted dac_steer.
Every figure is judged by qushape.gates and the run is held to the open-figures list
(spec/open.yaml, view `extracted`): a failing figure must be listed there with its band, a listed
one must still fail.  out_peak of the extracted view needs the worst-LO-phase search (about ten
extracted runs, ~20 min of one core): it is in reports/extracted.md (`python -m
qushape.sim.extracted`), not in CI.
"""
import re
import subprocess
import sys

import numpy as np
import pytest

from qushape import project_root
from qushape.gates import Figure, point, reconcile
from qushape.sim.corners import nominal
from qushape.sim.extracted import pair_point, pex_bench_net
from qushape.tools import build_root

SETTING = 1
CORNER = nominal()


def qushape(*args):
    return subprocess.run([sys.executable, "-m", "qushape.cli", *args], capture_output=True, text=True,
                          cwd=project_root())


def _layout():
    gds = build_root() / "layout" / "shaper.gds"
    if not gds.is_file():
        r = qushape("layout")        # exit 1 over the area row: the GDS is still written
        assert gds.is_file(), r.stderr
    return gds


@pytest.fixture(scope="module")
def pulse():
    _layout()
    r = qushape("pex")
    assert r.returncode == 0, r.stderr
    assert "mode signal" in r.stdout
    return pair_point(CORNER, SETTING, pex_bench_net(), "_ci_extracted")[1]


@pytest.fixture(scope="module")
def dac_err():
    from qushape.sim.dac import cell_currents, weight_error
    from qushape.tables import spec_row
    _layout()
    c = spec_row("dac_weight_error")["conditions"]
    return weight_error(cell_currents(CORNER, runs=c["runs"], seed=c["seed"], view="extracted")), c


def extracted_figures(f: dict, err: np.ndarray, mc: dict) -> list:
    """The extracted view's gated figures at tt, setting 1."""
    c = str(CORNER)
    figs = [Figure("tap_delay", "extracted", point(corner=c, setting=SETTING), f["tau_ps"]),
            Figure("envelope_sigma", "extracted", point(corner=c, setting=SETTING, lo_phase="I/Q"), f["sigma_dev_pct"]),
            Figure("envelope_rms_dev", "extracted", point(corner=c, setting=SETTING, lo_phase="I/Q"), f["rms_dev_pct"]),
            Figure("dac_weight_error", "extracted", point(corner=c, case=f"MC {mc['runs']} runs seed {mc['seed']}"),
                   float(err.max()))]
    for case, key in (("sigma", "sigma_pct"), ("BW", "bw_pct")):
        figs.append(Figure("agreement", "extracted", point(corner=c, setting=SETTING, case=f"{case}, LO 1 GHz"),
                           f["agree"][key]))
    return figs


def test_extracted_netlist_is_simulable_size(pulse):
    """The default extraction keeps the supply meshes out (they made the transient impractical)."""
    text = (build_root() / "pex" / "shaper.spice").read_text()
    n_r = sum(1 for line in text.splitlines() if line[:1] in "Rr")
    assert n_r < 1000, f"{n_r} resistors: the supply meshes were not collapsed"


def test_envelope_probe_is_the_output(pulse):
    """The I/Q envelope is a pulse at the outputs: the fit's window holds it, with the tap interval measured."""
    assert pulse["sigma_ps"] > 0 and 0.5 < pulse["sigma_over_tau"] < 3 and pulse["tau_ps"] > 0


def test_extracted_figures_agree_with_the_open_list(pulse, dac_err):
    err, mc = dac_err
    figs = extracted_figures(pulse, err, mc)
    problems = reconcile(figs)
    assert not problems, "\n".join(problems)


def test_collapse_nets_shorts_only_supply_meshes():
    from qushape.verify.pex import collapse_nets
    text = (".subckt top VDD VSS A\nR0 VDD VDD.t0 0.1\nR1 VDD.t0 VDD.n3 2\nR2 A A.t0 5\n"
            "C0 VDD.n3 VSS.t1 1f\nC1 VDD.t0 VDD.n3 0.5f\nX0 A.t0 A VSS.t1 VSS.n2 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    out, dropped = collapse_nets(text)
    assert dropped == 2
    lines = out.splitlines()
    assert "R2 A A.t0 5" in lines                       # signal R stays
    assert "C0 VDD VSS 1f" in lines                     # supply C stays, on the collapsed nodes
    assert not any(line.startswith("C1") for line in lines)
    assert "X0 A.t0 A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15" in lines


def test_extracted_dac_is_not_the_schematic():
    """The extracted bench really swaps the block: its nominal cell currents differ from the
    schematic's (no nrd/nrs on extracted devices, SA/SB wiring R), so the check above sees layout.
    Only dac_steer is swapped: ptat_ref stays the schematic and feeds the same reference current."""
    from pathlib import Path
    from qushape.sim.dac import dac_currents, extracted_bench_netlist
    gds = build_root() / "layout" / "gilbert_rf" / "dac_steer" / "dac_steer.gds"
    if not gds.is_file():
        qushape("layout")
    sch = dac_currents(nominal(), runs=0)
    ext = dac_currents(nominal(), runs=0, view="extracted")
    a, b = sch.cells[0], ext.cells[0]
    assert abs(b[0] / a[0] - 1) > 0.01, f"unit cell {b[0]*1e6:.1f} uA extracted vs {a[0]*1e6:.1f} uA schematic"
    assert abs(ext.iref[0] / sch.iref[0] - 1) < 0.01
    text = (Path(extracted_bench_netlist()) / "tb_dac.spice").read_text().lower()
    subckts = re.findall(r"^\.subckt (\S+)", text, re.M)
    assert "ptat_ref" in subckts and "dac_steer" not in subckts
    assert len(re.findall(r"^\.include \S*dac_steer\S*", text, re.M)) == 1


def test_static_rows_take_the_worst_corner_and_fail_on_a_missing_one():
    """The disabled and floating-select rows of reports/extracted.md: largest figure over the corners of each
    view; a corner whose bench did not run leaves the row failed, whatever the others measured."""
    from qushape.sim.extracted import rows_from
    fs = lambda a, b: {"open_avg_ma": a, "open_peak_ma": a, "mid1meg_ma": b, "vt_fall_v": 0.6, "open_vsel0_v": 1e-4,
                       "open_vsel1_v": 1e-4, "mid_vsel0_v": 0.07, "mid_vsel1_v": 0.07}
    dis = {"tt": {"extracted": {"i_disabled_ua": 0.01}, "schematic": {"i_disabled_ua": 0.01}},
           "ff": {"extracted": {"i_disabled_ua": 0.3}, "schematic": {"i_disabled_ua": 0.2}}}
    fsel = {"tt": {"extracted": fs(0.7, 0.5), "schematic": fs(0.6, 0.5)},
            "ff": {"extracted": fs(0.9, 2.4), "schematic": fs(0.9, 1.0)}}
    rows = rows_from({}, dis, fsel)
    assert rows["disabled_current"]["worst"] == 0.3 and rows["disabled_current"]["pass"]
    r = rows["float_select_current"]
    assert r["worst"] == 2.4 and r["corner"].startswith("ff 1 Mohm to mid-rail") and not r["pass"]
    assert r["schematic_worst"] == 1.0
    fsel["ff"]["extracted"] = {"error": "no convergence"}
    r = rows_from({}, dis, fsel)["float_select_current"]
    assert r["worst"] == 0.7 and r["missing_points"] == 1 and not r["pass"]
