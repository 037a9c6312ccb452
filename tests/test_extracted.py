"""Extracted view of the whole shaper simulates and meets the envelope rows (issue 5).

One setting at tt: `qushape pex` (signal mode: supply meshes collapsed, all C kept),
then the I/Q output-probe pulse pair on the extracted netlist and on the schematic.
Budget: ~5 min on 2 cores (extraction 20 s, the extracted pair ~4 min in parallel).
"""
import subprocess
import sys

import numpy as np
import pytest

from qushape import measure, project_root
from qushape.sim.corners import Corner
from qushape.sim.extracted import figures, iq_pulse, pex_bench_net
from qushape.sim.shaper import netlist
from qushape.spec import margin
from qushape.tables import spec_row

SETTING = 1
# measured 2026-12-16 18:20 on the merged session-5 design (drive chain sized for its routes, mixer mirrors at L 0.35,
# res_high_po line filter), tt 27 C 1.8 V setting 1, both views with the same I/Q output probe:
# extracted tau 152 ps, sigma 218 ps, sigma/tau 1.431, RMS deviation 13.9 %; schematic tau 118 ps, sigma 124 ps, 1.054, 5.9 %.
# With the drive fix alone (mirrors at L 0.15) the extracted view measured sigma/tau 1.154 and 14.4 %: the L 0.35 mirror,
# taken for the LO-leakage row, slows the mixer tail node (docs/design-rf.md "Session 5", docs/extraction.md).
SIGMA = ("KNOWN FAIL (2026-12-16 18:20): extracted sigma/tau 1.431, +24 % from the hand 1.151 (limit 7 %): the line runs "
         "at 152 ps in place (118 ps schematic) and the L 0.35 tail mirror widens the envelope (1.154 with L 0.15)")
ENVELOPE = ("KNOWN FAIL (2026-12-16 18:20): extracted sigma 218 ps against the schematic's 124 ps (same I/Q probe, 75 %, "
            "limit 15 %): the extracted line is 29 % slower in place (152 vs 118 ps) and the extracted envelope is wider "
            "per tap (sigma/tau 1.43 vs 1.05)")


def qushape(*args):
    return subprocess.run([sys.executable, "-m", "qushape.cli", *args], capture_output=True, text=True,
                          cwd=project_root())


@pytest.fixture(scope="module")
def views():
    gds = project_root() / "build" / "layout" / "shaper.gds"
    if not gds.is_file():
        r = qushape("layout")        # exit 1 over the area row: the GDS is still written
        assert gds.is_file(), r.stderr
    r = qushape("pex")
    assert r.returncode == 0, r.stderr
    assert "mode signal" in r.stdout
    c = Corner()
    ext = iq_pulse(c, SETTING, pex_bench_net(), "_ci_extracted")
    sch = iq_pulse(c, SETTING, netlist(), "_ci_schematic")
    return {"extracted": ext, "schematic": sch, "fig": {"extracted": figures(ext), "schematic": figures(sch)}}


def test_extracted_netlist_is_simulable_size(views):
    """The default extraction keeps the supply meshes out (they made the transient impractical)."""
    text = (project_root() / "build" / "pex" / "shaper.spice").read_text()
    n_r = sum(1 for line in text.splitlines() if line[:1] in "Rr")
    assert n_r < 1000, f"{n_r} resistors: the supply meshes were not collapsed"


def test_envelope_probe_is_the_output(views):
    """The envelope is a pulse at the outputs: its peak stands far above the record's baseline."""
    env = views["extracted"]["env"]
    assert env.max() > 20 * np.median(env)


@pytest.mark.xfail(strict=True, reason=SIGMA)
def test_extracted_sigma_in_spec(views):
    f = views["fig"]["extracted"]
    lim = spec_row("envelope_sigma")["limit"]
    m = margin(lim, abs(f["sigma_dev_pct"]))
    assert m is not None and m >= 0, f"sigma/tau {f['sigma_over_tau']:.3f} ({f['sigma_dev_pct']:+.1f}% from hand)"


FIT = ("KNOWN FAIL (2026-12-16 18:20): extracted RMS deviation from the Gaussian fit 13.9 % (limit 10 %; 20.1 % before "
       "the drive chain was sized; schematic 5.9 %). D1..D6 still spread 143-162 ps with slower edges; with the "
       "schematic's D waveforms forced on the extracted RF half the fit was 7.8 % (docs/extraction.md).")


@pytest.mark.xfail(strict=True, reason=FIT)
def test_extracted_envelope_fit_in_spec(views):
    f = views["fig"]["extracted"]
    lim = spec_row("envelope_rms_dev")["limit"]["max"]
    assert f["rms_dev_pct"] <= lim, f"RMS deviation {f['rms_dev_pct']:.1f} % of peak"


@pytest.mark.xfail(strict=True, reason=ENVELOPE)
def test_extracted_sigma_agrees_with_schematic(views):
    fe, fs = views["fig"]["extracted"], views["fig"]["schematic"]
    shift = measure.rel_diff(fe["sigma_ps"], fs["sigma_ps"])
    assert shift <= 15.0, f"extracted sigma {fe['sigma_ps']:.1f} ps vs schematic {fs['sigma_ps']:.1f} ps ({shift:.1f}%)"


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


def test_extracted_dac_weight_error_short_mc():
    """DAC Monte Carlo on the extracted dac_steer (kit _mm mismatch on the extracted devices),
    the row's own 40 runs, seed 7 (8 runs read 2.03 % on cell 5: the margin is thin), every cell within the row."""
    from qushape.sim.dac import cell_currents, weight_error
    gds = project_root() / "build" / "layout" / "gilbert_rf" / "dac_steer" / "dac_steer.gds"
    if not gds.is_file():
        qushape("layout")            # exit 1 over the area row, the GDS is still written
    assert gds.is_file(), "qushape layout wrote no dac_steer"
    err = weight_error(cell_currents(Corner(), runs=40, seed=7, view="extracted"))
    lim = spec_row("dac_weight_error")["limit"]["max"]
    assert len(err) == 5 and err.max() <= lim, f"weight error per cell {np.round(err, 2)} % (limit {lim} %)"


def test_extracted_dac_is_not_the_schematic():
    """The extracted bench really swaps the block: its nominal cell currents differ from the
    schematic's (no nrd/nrs on extracted devices, SA/SB wiring R), so the check above sees layout."""
    from qushape.sim.dac import cell_currents
    gds = project_root() / "build" / "layout" / "gilbert_rf" / "dac_steer" / "dac_steer.gds"
    if not gds.is_file():
        qushape("layout")
    sch = cell_currents(Corner(), runs=0)[0]
    ext = cell_currents(Corner(), runs=0, view="extracted")[0]
    assert abs(ext[0] / sch[0] - 1) > 0.01, f"unit cell {ext[0]*1e6:.1f} uA extracted vs {sch[0]*1e6:.1f} uA schematic"


def test_static_rows_take_the_worst_corner_and_fail_on_a_missing_one():
    """The disabled and floating-select rows of reports/extracted.md: largest figure over the corners of each
    view; a corner whose bench did not run leaves the row failed, whatever the others measured."""
    from qushape.sim.extracted import rows_from
    fs = lambda a, b: {"open_avg_ma": a, "open_peak_ma": a, "open_vsel_v": 1e-4, "mid1meg_ma": b, "mid1meg_vsel_v": 0.07}
    dis = {"tt": {"extracted": {"i_disabled_ua": 0.01}, "schematic": {"i_disabled_ua": 0.01}},
           "ff": {"extracted": {"i_disabled_ua": 0.3}, "schematic": {"i_disabled_ua": 0.2}}}
    fsel = {"tt": {"extracted": fs(0.7, 0.5), "schematic": fs(0.6, 0.5)},
            "ff": {"extracted": fs(0.9, 2.4), "schematic": fs(0.9, 1.0)}}
    rows = rows_from({}, dis, fsel)
    assert rows["disabled_current"]["worst"] == 0.3 and rows["disabled_current"]["pass"]
    r = rows["float_select_current"]
    assert r["worst"] == 2.4 and r["corner"].startswith("ff (1 Mohm") and not r["pass"]
    assert r["schematic_worst"] == 1.0
    fsel["ff"]["extracted"] = {"error": "no convergence"}
    r = rows_from({}, dis, fsel)["float_select_current"]
    assert r["worst"] == 0.7 and r["missing_points"] == 1 and not r["pass"]
