"""Device generation: Python writes Tcl that drives Magic's sky130 generators.

Every device of a SPICE (xschem) netlist becomes one Magic cell made by
``magic::gencell sky130::<device>``; its parameters are read back from the cell
(the generators clamp bad values silently) and each cell is written to its own
GDS under build/layout/<cell>/devices/.
"""
from __future__ import annotations

import json
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .. import QushapeError
from ..tools import atomic_write, build_dir, pdk_root, tool


@dataclass
class Device:
    name: str            # instance name without the leading X (e.g. M1)
    model: str           # sky130_fd_pr__nfet_01v8 ...
    nodes: list[str]
    params: dict[str, str] = field(default_factory=dict)

    @property
    def kind(self) -> str:
        m = self.model
        if "nfet" in m:
            return "nfet"
        if "pfet" in m:
            return "pfet"
        if "cap_mim" in m:
            return "cap"
        if "res_high_po" in m or "res_xhigh_po" in m:
            return "res"
        if "pnp" in m:
            return "pnp"
        raise QushapeError(f"device {self.name}: model {m} has no generator in this flow")


def _join_lines(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        s = raw.rstrip()
        if not s or s.lstrip().startswith("*"):
            continue
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:].strip()
        else:
            lines.append(s.strip())
    return lines


def parse_netlist(path: Path, subckt: str | None = None) -> tuple[str, list[str], list[Device]]:
    """Read a flat subckt: (name, pins, devices). Only X lines of sky130_fd_pr models."""
    text = Path(path).read_text()
    name, pins, devs, inside = None, [], [], False
    for line in _join_lines(text):
        low = line.lower()
        if low.startswith(".subckt"):
            parts = line.split()
            if subckt is None or parts[1] == subckt:
                name, pins, inside = parts[1], [p for p in parts[2:] if "=" not in p], True
            continue
        if low.startswith(".ends"):
            if inside:
                break
            continue
        if not inside or not line[0] in "Xx":
            continue
        toks = re.findall(r"\S+='[^']*'|\S+", line)
        pos = [t for t in toks[1:] if "=" not in t]
        kv = dict(t.split("=", 1) for t in toks[1:] if "=" in t)
        model = pos[-1]
        if not model.startswith("sky130_fd_pr__"):
            raise QushapeError(f"{path}: instance {toks[0]} of {model} is not a kit device (flatten the netlist first)")
        devs.append(Device(toks[0][1:], model, pos[:-1], {k.lower(): v.strip("'") for k, v in kv.items()}))
    if name is None:
        raise QushapeError(f"{path}: no .subckt{' ' + subckt if subckt else ''} found")
    return name, pins, devs


def _num(v: str) -> float:
    try:
        return float(v)
    except ValueError as exc:
        raise QushapeError(f"parameter value '{v}' is not a plain number") from exc


def gencell_args(dev: Device, options: dict) -> tuple[str, dict[str, str]]:
    """Generator name and parameters for one device (sizes from the netlist, options from YAML)."""
    p, kind = dev.params, dev.kind
    gen = dev.model
    args: dict[str, str] = {}
    mult = int(_num(p.get("mult", p.get("m", "1"))))
    if kind in ("nfet", "pfet"):
        args["w"] = p["w"]
        args["l"] = p["l"]
        args["nf"] = p.get("nf", "1")
        args["m"] = str(mult)
    elif kind == "cap":
        args["w"] = p["w"]
        args["l"] = p["l"]
        # xschem writes MF=k m=k for the same k caps: count them once
        args["nx"] = str(int(_num(p.get("mf", "0"))) or mult)
    elif kind == "res":
        if gen in ("sky130_fd_pr__res_high_po", "sky130_fd_pr__res_xhigh_po"):
            # Magic has generators for the fixed widths only: map w to one of them
            w = _num(p["w"])
            widths = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}
            tag = next((t for ww, t in widths.items() if abs(ww - w) < 1e-6), None)
            if tag is None:
                raise QushapeError(f"device {dev.name}: {gen} w={p['w']} has no Magic generator "
                                   f"(widths {', '.join(str(k) for k in widths)})")
            gen = f"{gen}_{tag}"
        args["l"] = p["l"]
        args["nx"] = str(mult)
    elif kind == "pnp":
        args["nx"] = str(mult)
    for k, v in (options.get(kind) or {}).items():
        args.setdefault(str(k), str(v))
    return gen, args


def write_tcl(devices: list[Device], options: dict, outdir: Path, top: str) -> Path:
    """Tcl for magic batch: one gencell per device, parameters read back, one GDS per device."""
    lines = [
        "# written by qushape.layout.gen; do not edit",
        f"load {top}_devs -silent",
        "box 0 0 0 0",
        f"set fo [open {{{outdir / 'params.txt'}}} w]",
    ]
    x = 0
    for d in devices:
        gen, args = gencell_args(d, options)
        arglist = " ".join(f"{k} {v}" for k, v in args.items())
        lines += [
            f"load {top}_devs",
            f"box {x} 0 {x} 0",
            f"set inst [magic::gencell sky130::{gen} X{d.name} {arglist}]",
            f"select cell X{d.name}",
            f"set cell [instance list celldef]",
            f"if {{$cell eq {{}}}} {{ puts $fo \"{d.name} NOCELL\" }} else {{",
            f"  set pr {{}}",
            f"  catch {{ set pr [cellname list property $cell parameters] }}",
            f"  puts $fo \"{d.name} $cell [list $pr]\"",
            f"  load $cell",
            f"  gds write {{{outdir / (d.name + '.gds')}}}",
            f"}}",
        ]
        x += 4000
    lines += ["close $fo", "quit -noprompt", ""]
    tcl = outdir / "gen.tcl"
    atomic_write(tcl, "\n".join(lines))
    return tcl


def run_magic(tcl: Path, cwd: Path, log: Path, timeout: int = 600) -> str:
    rc = pdk_root() / "sky130A/libs.tech/magic/sky130A.magicrc"
    cmd = [tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl)]
    try:
        r = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as exc:
        raise QushapeError(f"magic timed out after {timeout} s on {tcl.name}") from exc
    out = r.stdout + r.stderr
    log.write_text(out)
    return out


def _tcl_dict(s: str) -> dict[str, str]:
    toks = re.findall(r"\{[^{}]*\}|\S+", s)
    return {toks[i]: toks[i + 1].strip("{}") for i in range(0, len(toks) - 1, 2)}


def generate(netlist: Path, options: dict | None = None, cell: str | None = None,
             outdir: Path | None = None) -> dict:
    """Generate every device of ``netlist`` with Magic.

    Returns {"cell", "pins", "devices": {name: {"gds", "magic_cell", "kind", "model",
    "nodes", "params"}}} and writes it as devices.json. Raises QushapeError when a
    generator placed nothing or changed a requested size (silent clamping).
    """
    options = options or {}
    name, pins, devices = parse_netlist(Path(netlist), cell)
    outdir = (Path(outdir) if outdir else build_dir("layout", name)).resolve()
    devdir = outdir / "devices"
    devdir.mkdir(parents=True, exist_ok=True)
    for old in devdir.glob("*.gds"):
        old.unlink()
    tcl = write_tcl(devices, options, devdir, name)
    log = run_magic(tcl, devdir, devdir / "gen.log")
    err = next((l for l in log.splitlines() if l.startswith("Error")), None)
    if err:
        raise QushapeError(f"magic: {err.strip()[:200]}")
    ptxt = devdir / "params.txt"
    if not ptxt.is_file():
        raise QushapeError(f"magic did not finish device generation: see {devdir / 'gen.log'}")
    readback: dict[str, tuple[str, dict]] = {}
    for line in ptxt.read_text().splitlines():
        parts = line.split(" ", 2)
        if len(parts) < 2 or parts[1] == "NOCELL":
            raise QushapeError(f"device {parts[0]}: magic::gencell placed nothing")
        pr = parts[2].strip() if len(parts) > 2 else ""
        if pr.startswith("{") and pr.endswith("}"):
            pr = pr[1:-1]
        readback[parts[0]] = (parts[1], _tcl_dict(pr))
    result = {"cell": name, "pins": pins, "devices": {}}
    for d in devices:
        if d.name not in readback:
            raise QushapeError(f"device {d.name}: no cell came back from magic")
        mcell, got = readback[d.name]
        gen, args = gencell_args(d, options)
        if d.kind != "pnp":  # the pnp generator places the kit's fixed cell (no parameters)
            for k, v in args.items():
                if k not in got:
                    raise QushapeError(f"device {d.name}: parameter {k} not read back from {mcell}")
                try:
                    same = abs(float(got[k]) - float(v)) < 1e-6
                except ValueError:
                    same = got[k] == v
                if not same:
                    raise QushapeError(f"device {d.name}: generator set {k}={got[k]}, asked {v} (clamped)")
        gds = devdir / f"{d.name}.gds"
        if not gds.is_file():
            raise QushapeError(f"device {d.name}: no GDS written")
        result["devices"][d.name] = {"gds": str(gds), "magic_cell": mcell, "kind": d.kind,
                                     "model": d.model, "nodes": d.nodes, "params": got or args}
    atomic_write(outdir / "devices.json", json.dumps(result, indent=1))
    return result
