"""Parasitic extraction with Magic (R and C) into a SPICE subckt, and a smoke transient.

The extracted subckt keeps the schematic's pin names, so a bench can swap it in
for the schematic view (``--view extracted``).
"""
from __future__ import annotations

import re
import subprocess
import time
from pathlib import Path

from .. import QushapeError
from ..tools import atomic_write, build_dir, pdk_root, tool
from .lvs import magic


def pex(gds: Path, cell: str, workdir: Path | None = None, rthresh: float = 1.0,
        cthresh: float = 0.01) -> dict:
    """Extract ``cell`` flat with parasitic R (extresist) and C.

    rthresh (ohm) and cthresh (fF) drop tiny parasitics. Returns {'netlist',
    'resistors', 'capacitors', 'devices', 'seconds'}; the netlist is <workdir>/<cell>_pex.spice.
    """
    t0 = time.time()
    gds = Path(gds).resolve()
    workdir = (Path(workdir) if workdir else build_dir("layout", cell, "pex")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    for pat in ("*.ext", "*.sim", "*.nodes"):
        for old in workdir.glob(pat):
            old.unlink(missing_ok=True)
    out = workdir / f"{cell}_pex.spice"
    if out.exists():
        out.unlink()
    flat = f"{cell}_flat"
    tcl = f"""
crashbackups stop
gds read {{{gds}}}
load {cell}
select top cell
flatten {flat}
load {flat}
cellname delete {cell}
cellname rename {flat} {cell}
load {cell}
extract path {{{workdir}}}
extract do resistance
extract do capacitance
extract do coupling
extract all
ext2sim labels on
ext2sim -p {{{workdir}}}
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh {cthresh}
ext2spice rthresh {rthresh}
ext2spice extresist on
ext2spice -p {{{workdir}}} -o {{{out}}} {cell}
"""
    magic(tcl, workdir, "pex")
    if not out.is_file():
        raise QushapeError(f"magic PEX wrote no netlist (log {workdir / 'pex.log'})")
    text = out.read_text()
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}\b", text, re.M | re.I):
        raise QushapeError(f"PEX netlist {out.name} has no .subckt {cell}")
    lines = [l for l in text.splitlines() if l and l[0] not in "*."]
    res = {"netlist": str(out),
           "resistors": sum(1 for l in lines if l[0] in "Rr"),
           "capacitors": sum(1 for l in lines if l[0] in "Cc"),
           "devices": sum(1 for l in lines if l[0] in "Xx"),
           "seconds": round(time.time() - t0, 1)}
    return res


def subckt_pins(netlist: Path, cell: str) -> list[str]:
    text = Path(netlist).read_text()
    joined = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", joined, re.M | re.I)
    if not m:
        raise QushapeError(f"{netlist}: no .subckt {cell}")
    return [p for p in m.group(1).split() if "=" not in p]


def simulate(netlist: Path, cell: str, bench: str, workdir: Path, corner: str = "tt",
             timeout: int = 300) -> dict:
    """Run ngspice on ``bench`` (body lines with an X instance of ``cell``, analyses and
    .meas lines, without .lib/.include/.end). Returns {'ok', 'meas': {name: value}, 'log'}."""
    workdir.mkdir(parents=True, exist_ok=True)
    lib = pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"
    spinit = pdk_root() / "sky130A/libs.tech/ngspice/spinit"
    init = spinit.read_text() if spinit.is_file() else "set ngbehavior=hsa\nset ng_nomodcheck\n"
    atomic_write(workdir / ".spiceinit", init + "\nset num_threads=1\n")
    deck = workdir / "bench.spice"
    atomic_write(deck, f"* qushape smoke bench for {cell}\n.lib {lib} {corner}\n.include {Path(netlist).resolve()}\n"
                 f"{bench}\n.end\n")
    try:
        r = subprocess.run([tool("ngspice"), "-b", deck.name], cwd=workdir, capture_output=True, text=True,
                           timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as exc:
        raise QushapeError(f"ngspice timed out after {timeout} s on {deck}") from exc
    log = r.stdout + r.stderr
    (workdir / "bench.log").write_text(log)
    meas = {}
    for m in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M):
        try:
            meas[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            pass
    failed = r.returncode != 0 or re.search(r"^Error|fatal|simulation\(s\) aborted|failed", log, re.M | re.I)
    return {"ok": not failed, "meas": meas, "log": str(workdir / "bench.log")}
