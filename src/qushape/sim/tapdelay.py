"""Tap delay of the four delay-line settings over corners (bench xschem/tb_tapdelay.sch).

The bench netlist comes from xschem; its own model/temperature/supply lines are
replaced by the corner header of qushape.sim.runner, and the measurements are the
`echo` lines of ngspice/timing_tapdelay.control (tap_sK, int_sK_j, dint_sK_j, lat_sK,
idd_sK), read back from the ngspice log.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

from .. import QushapeError, project_root
from ..tools import build_dir, pdk_root, tool
from .corners import Corner
from .runner import prepare_dir, run_bench, run_parallel

TARGETS_PS = (80.0, 120.0, 160.0, 240.0)
_ECHO = re.compile(r"^(tap|lat|int|dint|idd)_s(\d)(?:_(\d))?[ \t]*=[ \t]*(\S*)", re.M)
# lines of the bench's code block that the corner header replaces
_OWN = re.compile(r"^\s*(\.lib\s|\.option\s+temp|\.temp\s|\.param\s+vdd\s*=|\.include\s.*\.control|\.end\s*$)", re.I)


def netlist(bench: str = "tb_tapdelay") -> Path:
    """xschem netlist of the bench (every block subckt included) into build/net/."""
    out = build_dir("net")
    sch = project_root() / "xschem" / f"{bench}.sch"
    if not sch.is_file():
        raise QushapeError(f"schematic {sch.name} not found")
    rc = pdk_root() / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    proc = subprocess.run([tool("xschem"), "-n", "-s", "-q", "-x", "--rcfile", str(rc), "-o", str(out),
                           "-N", f"{bench}.spice", str(sch)], cwd=sch.parent, capture_output=True, text=True)
    net = out / f"{bench}.spice"
    if proc.returncode != 0 or not net.is_file():
        raise QushapeError(f"xschem could not netlist {sch.name}")
    return net


def _deck_parts(net: Path, control_file: Path) -> tuple[str, str]:
    """(body, control): bench netlist without its corner lines + the script's pre-.control lines."""
    body = "\n".join(ln for ln in net.read_text().splitlines() if not _OWN.match(ln))
    text = control_file.read_text()
    m = re.search(r"^\.control\s*$", text, re.M)
    if not m:
        raise QushapeError(f"{control_file.name}: no .control line")
    pre, inner = text[:m.start()], text[m.end():].rpartition(".endc")[0]
    return body + "\n" + pre, inner


def parse(log: str) -> dict:
    """{setting: {'tap': s, 'lat': s, 'idd': A, 'int': [5], 'dint': [5]}} from the echo lines (s, A)."""
    out: dict = {}
    for kind, s, j, val in _ECHO.findall(log):
        d = out.setdefault(int(s), {"int": [None] * 5, "dint": [None] * 5})
        try:
            v = float(val)
        except ValueError:
            v = None       # a failed meas prints its unexpanded name
        if j:
            d[kind][int(j) - 1] = v
        else:
            d[kind] = v
    return out


def run_corner(c: Corner, net: Path | None = None, tag: str = "") -> dict:
    net = net or netlist()
    body, control = _deck_parts(net, project_root() / "ngspice" / "timing_tapdelay.control")
    try:
        run_bench("tapdelay", body, control, c, extra=tag, outputs=())
    except QushapeError as e:
        # a measurement that finds no crossing (e.g. a D pulse that never falls) is reported as
        # a missing value in its row; any other ngspice failure stops the sweep
        if "measure" not in str(e):
            raise
    return parse((prepare_dir("tapdelay", c, tag) / "tapdelay.log").read_text())


def sweep(settings=(0, 1, 2, 3), corners=None, workers: int = 2, net: Path | None = None) -> list:
    """Rows {'corner', 'setting', 'target_ps', 'tap_ps', 'dev_pct', 'int_ps', 'dint_ps', 'lat_ps', 'idd_ua'}.

    All four settings run in one deck per corner (the control script steps SEL); `settings`
    filters the rows.  corners: list of Corner (default qushape.sim.corners.full_plan()).
    """
    from .corners import full_plan
    corners = list(corners) if corners is not None else full_plan()
    bad = [s for s in settings if s not in (0, 1, 2, 3)]
    if bad:
        raise QushapeError(f"tap-delay setting must be 0..3, got {bad}")
    net = net or netlist()
    res = run_parallel([lambda c=c: run_corner(c, net) for c in corners], "tapdelay", workers)
    rows = []
    for c, r in zip(corners, res):
        for s in settings:
            d = r.get(s, {})
            tap = d.get("tap")
            ps = (lambda x: None if x is None else x * 1e12)
            rows.append({"corner": c, "setting": s, "target_ps": TARGETS_PS[s], "tap_ps": ps(tap),
                         "dev_pct": None if tap is None else (tap * 1e12 / TARGETS_PS[s] - 1) * 100,
                         "int_ps": [ps(x) for x in d.get("int", [])], "dint_ps": [ps(x) for x in d.get("dint", [])],
                         "lat_ps": ps(d.get("lat")), "idd_ua": None if d.get("idd") is None else -d["idd"] * 1e6})
    return rows
