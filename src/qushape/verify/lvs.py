"""LVS: xschem netlist vs Magic extraction, compared by netgen with the kit setup.

netgen exits 0 on a mismatch, so the report is parsed: pass only on
"Circuits match uniquely." with no property errors and matching pins.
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


def parse_report(report: Path, log_text: str = "") -> dict:
    """Read a netgen report: match, property errors, pin match, device/net counts."""
    text = Path(report).read_text() if Path(report).is_file() else ""
    finals = re.findall(r"Final result:\s*(.*)", text)
    match = "Circuits match uniquely." in text and bool(finals) and all("match uniquely" in f for f in finals)
    prop_err = ("Property errors were found" in text or "with property errors" in text
                or bool(re.search(r"^.*property.*mismatch", text, re.I | re.M)))
    pin_lines = re.findall(r"^Cell pin lists.*$", text, re.M)
    pin_err = (not pin_lines) or "equivalent" not in pin_lines[-1] or bool(
        re.search(r"Mismatch in number of pins|no matching pin", text, re.I))
    # a black box is allowed only for the kit's primitive device models
    boxes = re.findall(r"cell (\S+) and Circuit 2 cell \S+ are black boxes", text)
    own_black_box = [b for b in boxes if not b.startswith("sky130_fd_pr__")]
    no_match = "Netlists do not match" in text or "do not match" in " ".join(finals)
    return {"match": match and not no_match, "property_errors": prop_err, "pin_mismatch": pin_err,
            "final": finals[-1].strip() if finals else "no final result",
            "black_boxes": own_black_box,
            "ok": match and not no_match and not prop_err and not pin_err and not own_black_box}


def lvs(gds: Path, cell: str, schematic: Path, workdir: Path | None = None, sch_cell: str | None = None) -> dict:
    """Extract ``cell`` from ``gds`` and compare with ``schematic`` (.sch or .spice).

    Returns {'ok', 'match', 'property_errors', 'pin_mismatch', 'final', 'report',
    'layout_netlist', 'schematic_netlist', 'seconds'}. Does not raise on a mismatch;
    raises QushapeError only when a tool fails to produce its output.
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
    atomic_write(workdir / "lvs.json", json.dumps(res, indent=1))
    return res
