"""The LEF abstract of a laid-out cell: Magic `lef write -hide` (pins on
their metal, the rest of the cell one obstruction per layer)."""
from __future__ import annotations

import re
from pathlib import Path

from .. import QushapeError
from ..tools import atomic_write, build_dir, build_root

POWER = {"VDD": "power", "VSS": "ground"}
CLASS = {"in": "input", "out": "output", "inout": "inout"}


def layout_gds(cell: str = "shaper") -> Path:
    return build_root() / "layout" / f"{cell}.gds"


def lef(gds: Path, cell: str, pins: dict, workdir: Path | None = None) -> str:
    """LEF text of ``cell`` from ``gds``; pins = {name: direction} that must all be ports."""
    from ..verify.lvs import magic
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise QushapeError(f"no layout {gds.name}: run qushape layout first")
    workdir = (Path(workdir) if workdir else build_dir("views", "lef")).resolve()
    out = workdir / f"{cell}.lef"
    out.unlink(missing_ok=True)
    port_tcl = []
    for name, d in pins.items():
        use = POWER.get(name, "signal")
        # the pin label on the pin purpose is a port after gds read; set its class and use
        port_tcl.append(f"if {{[catch {{port {name} class {CLASS.get(d, d)}; port {name} use {use}}}]}} {{puts \"noport {name}\"}}")
    magic(f"""crashbackups stop
gds read {{{gds}}}
load {cell}
select top cell
{chr(10).join(port_tcl)}
lef write {{{out.with_suffix('')}}} -hide
""", workdir, "lef")
    log = (workdir / "lef.log").read_text()
    bad = [ln.split()[1] for ln in log.splitlines() if ln.startswith("noport ")]
    if bad:
        raise QushapeError(f"layout of {cell} has no port for {', '.join(bad)}")
    if not out.is_file():
        raise QushapeError(f"magic wrote no LEF (log {workdir / 'lef.log'})")
    text = out.read_text()
    got = set(re.findall(r"^\s*PIN\s+(\S+)", text, re.M))
    missing = sorted(set(pins) - got)
    if missing:
        raise QushapeError(f"LEF of {cell} lacks pins {', '.join(missing)} (layout pin labels missing?)")
    if "OBS" not in text:
        raise QushapeError(f"LEF of {cell} has no obstruction")
    return text


def write_lef(out: Path, cell: str = "shaper", gds: Path | None = None, pins: dict | None = None) -> Path:
    from .sym import check_pins
    pins = pins if pins is not None else check_pins(cell)
    atomic_write(out, lef(gds or layout_gds(cell), cell, pins))
    return out
