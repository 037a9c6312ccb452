"""Parasitic extraction with Magic (R and C) into a SPICE subckt, and a smoke transient.

The extracted subckt keeps the schematic's pin names, so a bench can swap it in
for the schematic view (``--view extracted``).
"""
from __future__ import annotations

import re
import time
from pathlib import Path

from .. import QushapeError
from ..tools import atomic_write, build_dir, pdk_root
from .lvs import magic


# Where the resistor networks stay (docs/extraction.md).  C (to substrate and coupling)
# is always kept in full; Magic's extresist builds R networks for the port nets.
#   full:   every R network, supplies included: ~65k R, of which 64.9k are the VDD/VSS
#           meshes (metal + substrate/well taps); the 10 ns transient does not finish.
#   signal: the VDD/VSS meshes are collapsed to one node each (their capacitance is kept,
#           moved onto that node); TRIG/SEL/EN/LO/OUT keep their R.  (`extresist ignore`
#           does not skip nets in Magic 8.3, so the collapse is done on the netlist.)
MODES = ("full", "signal")
SUPPLY_NETS = ("VDD", "VSS")


def collapse_nets(text: str, nets=SUPPLY_NETS) -> tuple[str, int]:
    """Short the R networks of ``nets``: every node <net>.<suffix> becomes <net>, resistors
    left between one node and itself are dropped, and so are capacitors.  Returns the new
    netlist text and how many resistors went."""
    pat = re.compile(r"^(%s)\.\S+$" % "|".join(map(re.escape, nets)))
    out, dropped = [], 0
    for line in re.sub(r"\n\+", " ", text).splitlines():
        if line and line[0] not in "*.":
            tok = line.split()
            tok = [tok[0]] + [pat.sub(r"\1", t) for t in tok[1:]]
            if tok[0][0] in "RrCc" and tok[1] == tok[2]:
                dropped += tok[0][0] in "Rr"
                continue
            line = " ".join(tok)
        out.append(line)
    return "\n".join(out) + "\n", dropped


def pex(gds: Path, cell: str, workdir: Path | None = None, rthresh: float = 1.0,
        cthresh: float = 0.01, mode: str = "full") -> dict:
    """Extract ``cell`` flat with parasitic R (extresist, scope by ``mode``) and C.

    rthresh (ohm) and cthresh (fF) drop tiny parasitics. Returns {'netlist',
    'resistors', 'capacitors', 'devices', 'seconds', 'mode'}; the netlist is
    <workdir>/<cell>_pex.spice.
    """
    if mode not in MODES:
        raise QushapeError(f"unknown extraction mode {mode!r}: choose one of {', '.join(MODES)}")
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
    if mode == "signal":
        text, _ = collapse_nets(text)
        atomic_write(out, text)
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}\b", text, re.M | re.I):
        raise QushapeError(f"PEX netlist {out.name} has no .subckt {cell}")
    lines = [l for l in text.splitlines() if l and l[0] not in "*."]
    res = {"netlist": str(out),
           "resistors": sum(1 for l in lines if l[0] in "Rr"),
           "capacitors": sum(1 for l in lines if l[0] in "Cc"),
           "devices": sum(1 for l in lines if l[0] in "Xx"),
           "seconds": round(time.time() - t0, 1), "mode": mode}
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
    from ..sim.ngspice import ngspice
    workdir.mkdir(parents=True, exist_ok=True)
    lib = pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"
    deck = workdir / "bench.spice"
    atomic_write(deck, f"* qushape smoke bench for {cell}\n.lib {lib} {corner}\n.include {Path(netlist).resolve()}\n"
                 f"{bench}\n.end\n")
    r = ngspice(deck, workdir, timeout)   # run folder with its .spiceinit (kit spinit, one thread)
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


def bench_netlist(pex_net: Path, cell: str = "shaper", schematic_net: Path | None = None) -> Path:
    """The PEX netlist made ready for a bench written for the schematic: its .subckt line
    is rewritten with the schematic's pin order (benches connect by position) into
    build/pex/<cell>_bench.spice. A schematic pin missing from the extracted ports is an error."""
    pex_net = Path(pex_net)
    if not pex_net.is_file():
        raise QushapeError(f"no extracted netlist {pex_net}: run qushape pex first")
    if schematic_net is None:
        from ..sim.shaper import netlist
        schematic_net = netlist(cell)
    want = subckt_pins(schematic_net, cell)
    text = re.sub(r"\n\+", " ", pex_net.read_text())
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise QushapeError(f"{pex_net}: no .subckt {cell}")
    have = [p for p in m.group(1).split() if "=" not in p]
    missing = [p for p in want if p not in have]
    if missing:
        raise QushapeError(f"extracted {cell} lacks the ports {', '.join(missing)} (pins on /16 layers?)")
    # ports the schematic does not have (e.g. floating wells) are left as internal nodes
    text = text[:m.start()] + f".subckt {cell} {' '.join(want)}" + text[m.end():]
    out = build_dir("pex") / f"{cell}_bench.spice"
    atomic_write(out, text)
    return out


def bench_with_extracted(bench_net: Path, cell: str, gds: Path, out_dir: Path) -> Path:
    """out_dir/<bench_net.name>: a schematic bench netlist whose .subckt ``cell`` is replaced by the
    Magic extraction (signal mode) of ``gds``, pins in the schematic's order. The extracted devices
    are the kit's own subckts, so the _mm sections' mismatch applies to them as to drawn ones."""
    bench_net = Path(bench_net)
    if not Path(gds).is_file():
        raise QushapeError(f"no laid-out {cell} ({gds}): run qushape layout first")
    res = pex(Path(gds), cell, workdir=build_dir("pex", cell), mode="signal")
    ext = bench_netlist(Path(res["netlist"]), cell, schematic_net=bench_net)
    text = re.sub(r"\n\+", " ", bench_net.read_text())
    m = re.search(rf"^\.subckt {re.escape(cell)} .*?^\.ends\s*$", text, re.M | re.S | re.I)
    if not m:
        raise QushapeError(f"{bench_net}: no .subckt {cell} to replace")
    out = Path(out_dir) / bench_net.name
    atomic_write(out, text[:m.start()] + f".include {ext}\n" + text[m.end():])
    return out

