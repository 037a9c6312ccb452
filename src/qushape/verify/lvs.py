"""LVS: xschem netlist vs Magic extraction, compared by netgen with the kit setup.

netgen exits 0 on a mismatch, so its report is read (parse_report, the one reader): pass
only on "Circuits match uniquely." with no property error, equivalent pins, equal device
and net counts and no black box of our own cells.
"""
from __future__ import annotations

import json
import re
import subprocess
import time
from pathlib import Path

from .. import QushapeError
from ..tools import atomic_write, build_dir, pdk_root, tool


def _run(cmd: list[str], cwd: Path, log: Path, timeout: int) -> str:
    try:
        r = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout,
                           stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as exc:
        raise QushapeError(f"{Path(cmd[0]).name} timed out after {timeout} s (log {log})") from exc
    out = r.stdout + r.stderr
    log.write_text(out)
    return out


def magic(tcl_text: str, workdir: Path, name: str, timeout: int = 900) -> str:
    """Run a Tcl script in Magic batch (kit magicrc) in ``workdir``; returns the log text."""
    workdir.mkdir(parents=True, exist_ok=True)
    tcl = workdir / f"{name}.tcl"
    atomic_write(tcl, tcl_text + "\nquit -noprompt\n")
    rc = pdk_root() / "sky130A/libs.tech/magic/sky130A.magicrc"
    return _run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl)],
                workdir, workdir / f"{name}.log", timeout)


def xschem_netlist(sch: Path, outdir: Path | None = None) -> Path:
    """Headless xschem netlist of ``sch`` as a real .subckt (top_is_subckt)."""
    sch = Path(sch).resolve()
    if not sch.is_file():
        raise QushapeError(f"schematic {sch} not found")
    outdir = Path(outdir) if outdir else build_dir("layout", sch.stem, "xschem")
    outdir.mkdir(parents=True, exist_ok=True)
    out = outdir / f"{sch.stem}.spice"
    # netlist into a private folder and rename: parallel builds of one block must not see a half file
    import tempfile
    with tempfile.TemporaryDirectory(dir=outdir, prefix=".xs-") as tmp:
        tmp = Path(tmp)
        rc = pdk_root() / "sky130A/libs.tech/xschem/xschemrc"
        _run([tool("xschem"), "-n", "-s", "-q", "-x", "--rcfile", str(rc), "--tcl", "set top_is_subckt 1",
              "-o", str(tmp), "-N", out.name, str(sch)], sch.parent, tmp / "xschem.log", 120)
        made = tmp / out.name
        if not made.is_file() or ".subckt" not in made.read_text():
            log = outdir / "xschem.log"
            if (tmp / "xschem.log").is_file():
                (tmp / "xschem.log").replace(log)
            raise QushapeError(f"xschem wrote no subckt netlist for {sch.name} (log {log})")
        if (tmp / "xschem.log").is_file():
            (tmp / "xschem.log").replace(outdir / "xschem.log")
        made.replace(out)
    return out


def extract(gds: Path, cell: str, workdir: Path) -> Path:
    """Magic LVS extraction (flattened copy of ``cell``) into <workdir>/<cell>.spice."""
    gds = Path(gds).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    for old in workdir.glob("*.ext"):
        old.unlink()
    out = workdir / f"{cell}.spice"
    if out.exists():
        out.unlink()
    tcl = f"""
crashbackups stop
gds read {{{gds}}}
load {cell}
extract path {{{workdir}}}
extract do local
extract all
ext2spice lvs
ext2spice -p {{{workdir}}} -o {{{out}}} {cell}
"""
    log = magic(tcl, workdir, "extract")
    if not out.is_file():
        raise QushapeError(f"magic extraction wrote no netlist (log {workdir / 'extract.log'})")
    return out


KIT_PREFIX = "sky130_fd_pr__"


def _own(cell: str) -> bool:
    """A subcircuit of ours, not one of the kit's device models (netgen places those as
    placeholder black boxes by design)."""
    return not cell.startswith(KIT_PREFIX)


def _columns(block: list[str], sep: int) -> list[tuple[str, str]]:
    """Split netgen's two-column lines at the column separator (net names like
    ``pfet/(1|3)`` hold a bar of their own, so the split is by position)."""
    return [(l[:sep].strip(), l[sep + 1:].strip()) for l in block if len(l) > sep and l[sep] == "|"]


def _summaries(text: str) -> tuple[dict, list[dict], list[str]]:
    """Every "Subcircuit summary" of a netgen report: {cell: {'devices': [lay, sch],
    'nets': [lay, sch], 'result': netgen's line}}, the nets netgen found no partner for
    ([{'cell', 'side', 'net'}]) and the property errors (one line per parameter)."""
    cells: dict[str, dict] = {}
    unmatched: list[dict] = []
    props: list[str] = []
    for part in text.split("Subcircuit summary:")[1:]:
        lines = part.strip("\n").splitlines()
        head = lines[0]
        sep = head.find("|Circuit 2:")
        cell = head[:sep].replace("Circuit 1:", "").strip() if sep > 0 else head.strip()
        rows = _columns(lines, sep) if sep > 0 else []
        counts = {}
        for key, label in (("devices", "Number of devices:"), ("nets", "Number of nets:")):
            row = next((r for r in rows if r[0].startswith(label)), None)
            if row:
                counts[key] = [int(n[0]) if (n := re.findall(r"\d+", c)) else None for c in row]
        result = next((l.strip() for l in lines if re.match(r"(Netlists|Circuits) ", l)), "no result")
        cells[cell] = {**counts, "result": result}
        # nets facing "(no matching net)" in the NET mismatches fragments
        for lay, sch in rows:
            for mine, other, side in ((lay, sch, "layout"), (sch, lay, "schematic")):
                if other == "(no matching net)" and mine.startswith("Net: "):
                    unmatched.append({"cell": cell, "side": side, "net": mine[5:].strip()})
        # property errors follow netgen's "... with property errors." line
        dev = None
        for l in lines:
            m = re.match(r"^(\S+) vs\. (\S+):$", l.strip())
            if m:
                dev = m.group(2).rstrip(":")
                continue
            m = re.match(r"^\s+(\S+) circuit1: (\S+)\s+circuit2: (\S+)", l)
            if m and dev:
                props.append(f"{cell}: {dev} {m.group(1)} layout {m.group(2)}, schematic {m.group(3)}")
            elif l.startswith("Subcircuit pins:"):
                break
    return cells, unmatched, props


def _black_boxes(text: str, log_text: str) -> list[str]:
    """Our own subcircuits netgen did not compare device by device: empty on one side or
    both ("Circuit X contains no devices." in netgen's output), named as black boxes or
    placeholders in the report, or compared by their pins only (no summary of their own)."""
    names = set(re.findall(r"^Circuit (\S+) contains no devices\.", log_text, re.M))
    names |= set(re.findall(r"cell (\S+) and Circuit 2 cell \S+ are black boxes", text))
    names |= set(re.findall(r"cell (\S+) is a placeholder, treated as a black box", text))
    compared = set(re.findall(r"^Device classes (\S+) and \S+ are equivalent", text, re.M))
    summarised = set(re.findall(r"Subcircuit summary:\s*\nCircuit 1: (\S+)", text))
    names |= compared - summarised
    return sorted(n for n in names if _own(n))


def parse_report(report: Path, log_text: str = "") -> dict:
    """The LVS verdict from netgen's report (and its console output ``log_text``).

    Passes only on "Circuits match uniquely." with no property errors, equivalent pin
    lists, equal device and net counts in every compared cell, and no black box of our
    own. Returns {'ok', 'match', 'final', 'property_errors': [one line per parameter],
    'pin_mismatch', 'black_boxes': [cells], 'unmatched_nets': [{'cell', 'side', 'net'}],
    'cells': {cell: {'devices': [lay, sch], 'nets': [lay, sch], 'result'}},
    'failures': [one line per reason]}.
    """
    text = Path(report).read_text() if Path(report).is_file() else ""
    finals = re.findall(r"Final result:\s*(.*)", text)
    match = "Circuits match uniquely." in text and bool(finals) and all("match uniquely" in f for f in finals)
    no_match = "Netlists do not match" in text or "do not match" in " ".join(finals)
    cells, unmatched, props = _summaries(text)
    if not props and ("Property errors were found" in text or "with property errors" in text
                      or re.search(r"^.*property.*mismatch", text, re.I | re.M)):
        props = ["netgen reports property errors (no parameter lines read)"]
    pin_lines = re.findall(r"^Cell pin lists.*$", text, re.M)
    pin_err = (not pin_lines) or "equivalent" not in pin_lines[-1] or bool(
        re.search(r"Mismatch in number of pins|no matching pin", text, re.I))
    boxes = _black_boxes(text, log_text)
    failures = []
    for cell, c in cells.items():
        for key in ("devices", "nets"):
            if key in c and c[key][0] != c[key][1]:
                failures.append(f"{cell}: {c[key][0]} {key} in the layout, {c[key][1]} in the schematic")
    failures += [f"{u['cell']}: {u['side']} net {u['net']} has no match" for u in unmatched]
    failures += [f"property error: {p}" for p in props]
    failures += [f"black box: {b} (our own subcircuit, not compared device by device)" for b in boxes]
    if pin_err:
        failures.append("pin lists differ" if pin_lines else "no pin comparison in the report")
    if not (match and not no_match) and not failures:
        failures.append(f"netgen: {finals[-1].strip() if finals else 'no final result'}")
    return {"match": match and not no_match, "property_errors": props, "pin_mismatch": pin_err,
            "final": finals[-1].strip() if finals else "no final result",
            "black_boxes": boxes, "unmatched_nets": unmatched, "cells": cells, "failures": failures,
            "ok": match and not no_match and not failures}


def lvs(gds: Path, cell: str, schematic: Path, workdir: Path | None = None, sch_cell: str | None = None) -> dict:
    """The LVS gate: extract ``cell`` from ``gds`` and compare with ``schematic`` (.sch or .spice).

    Returns parse_report's verdict plus 'report', 'layout_netlist', 'schematic_netlist',
    'seconds'. Does not raise on a mismatch; raises QushapeError only when a tool fails
    to produce its output. Called by `qushape lvs` (signoff.lvs), layout.flow.check and
    the layout tests.
    """
    t0 = time.time()
    workdir = (Path(workdir) if workdir else build_dir("layout", cell, "lvs")).resolve()
    schematic = Path(schematic).resolve()
    sch_net = xschem_netlist(schematic, workdir / "xschem") if schematic.suffix == ".sch" else schematic
    sch_cell = sch_cell or (schematic.stem if schematic.suffix == ".sch" else cell)
    lay = extract(gds, cell, workdir / "ext")
    report = workdir / "lvs.report"
    if report.exists():
        report.unlink()
    setup = pdk_root() / "sky130A/libs.tech/netgen/sky130A_setup.tcl"
    out = _run([tool("netgen"), "-batch", "lvs", f"{lay} {cell}", f"{sch_net} {sch_cell}", str(setup),
                str(report), "-json"], workdir, workdir / "netgen.log", 600)
    if not report.is_file():
        raise QushapeError(f"netgen wrote no report (log {workdir / 'netgen.log'})")
    res = parse_report(report, out)
    res.update({"report": str(report), "layout_netlist": str(lay), "schematic_netlist": str(sch_net),
                "seconds": round(time.time() - t0, 1)})
    # netgen -json writes lvs.json beside lvs.report: the verdict goes to a file of its own
    atomic_write(workdir / "lvs_verdict.json", json.dumps(res, indent=1))
    return res
