"""DRC with the kit's two decks: KLayout sky130A_mr.drc (feol, beol, offgrid) and Magic drc(full).

Density and fill rules belong to a finished tile, not a block, so they are not run here.
Both functions return per-rule violation counts; zero in both is the pass.
"""
from __future__ import annotations

import json
import subprocess
import time
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from .. import QushapeError
from ..tools import atomic_write, build_dir, pdk_root, tool
from .lvs import magic


def parse_lyrdb(path: Path) -> dict[str, int]:
    """Violation counts per category of a KLayout report database."""
    root = ET.parse(path).getroot()
    counts: Counter = Counter()
    items = root.find("items")
    if items is None:
        return {}
    for it in items.findall("item"):
        cat = (it.findtext("category") or "?").strip().strip("'")
        counts[cat] += 1
    return dict(counts)


def klayout_drc(gds: Path, cell: str, workdir: Path | None = None, threads: int = 2,
                timeout: int = 1800) -> dict:
    """Run sky130A_mr.drc with feol, beol and offgrid on ``cell``.

    Returns {'total', 'rules': {rule: count}, 'report', 'seconds'}.
    """
    t0 = time.time()
    workdir = (Path(workdir) if workdir else build_dir("layout", cell, "drc")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    deck = pdk_root() / "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
    report = workdir / f"{cell}_klayout.lyrdb"
    if report.exists():
        report.unlink()
    cmd = [tool("klayout"), "-b", "-r", str(deck), "-rd", f"input={Path(gds).resolve()}",
           "-rd", f"top_cell={cell}", "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1",
           "-rd", "offgrid=1", "-rd", f"thr={threads}"]
    try:
        r = subprocess.run(cmd, cwd=workdir, capture_output=True, text=True, timeout=timeout,
                           stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as exc:
        raise QushapeError(f"klayout DRC timed out after {timeout} s") from exc
    (workdir / "klayout_drc.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or not report.is_file():
        raise QushapeError(f"klayout DRC failed (exit {r.returncode}, log {workdir / 'klayout_drc.log'})")
    rules = parse_lyrdb(report)
    return {"total": sum(rules.values()), "rules": rules, "report": str(report),
            "seconds": round(time.time() - t0, 1)}


def magic_drc(gds: Path, cell: str, workdir: Path | None = None) -> dict:
    """Magic drc(full) on ``cell``: {'total', 'rules': {why: count}, 'seconds'}.

    Magic reports several boxes per violation; 'rules' counts boxes per rule text.
    """
    t0 = time.time()
    workdir = (Path(workdir) if workdir else build_dir("layout", cell, "drc")).resolve()
    out = workdir / "magic_drc.txt"
    if out.exists():
        out.unlink()
    tcl = f"""
crashbackups stop
gds read {{{Path(gds).resolve()}}}
load {cell}
select top cell
drc style drc(full)
drc check
drc catchup
set n [drc list count total]
set fo [open {{{out}}} w]
puts $fo "TOTAL $n"
foreach {{why boxes}} [drc listall why] {{ puts $fo "RULE [llength $boxes] $why" }}
close $fo
"""
    magic(tcl, workdir, "magic_drc")
    if not out.is_file():
        raise QushapeError(f"magic DRC wrote no result (log {workdir / 'magic_drc.log'})")
    rules: dict[str, int] = {}
    total = 0
    for line in out.read_text().splitlines():
        if line.startswith("TOTAL"):
            total = int(line.split()[1])
        elif line.startswith("RULE"):
            _, n, why = line.split(" ", 2)
            rules[why] = rules.get(why, 0) + int(n)
    return {"total": max(total, sum(rules.values())), "rules": rules, "seconds": round(time.time() - t0, 1)}


def drc(gds: Path, cell: str, workdir: Path | None = None, threads: int = 2) -> dict:
    """The DRC gate: both decks, zero errors in each is the pass.

    Returns {'ok', 'klayout': {...}, 'magic': {...}, 'failures': [one line per failing
    deck with its rules and counts]}; writes drc.json. Called by `qushape drc`
    (signoff.drc), layout.flow.check and the layout tests.
    """
    workdir = (Path(workdir) if workdir else build_dir("layout", cell, "drc")).resolve()
    k = klayout_drc(gds, cell, workdir, threads)
    m = magic_drc(gds, cell, workdir)
    failures = [f"{deck}: {r['total']} error{'s' * (r['total'] != 1)} ("
                + ", ".join(f"{rule}: {n}" for rule, n in sorted(r["rules"].items())) + ")"
                for deck, r in (("klayout", k), ("magic", m)) if r["total"]]
    res = {"ok": not failures, "klayout": k, "magic": m, "failures": failures}
    atomic_write(workdir / "drc.json", json.dumps(res, indent=1))
    return res


def format_counts(res: dict) -> str:
    lines = []
    for deck in ("klayout", "magic"):
        r = res[deck]
        lines.append(f"{deck}: {r['total']} errors ({r['seconds']} s)")
        for rule, n in sorted(r["rules"].items()):
            lines.append(f"  {rule}: {n}")
    return "\n".join(lines)
