"""The xschem symbol view: xschem/shaper.sym, written out only when its pins
(names and directions) are the schematic's."""
from __future__ import annotations

import re
from pathlib import Path

from .. import QushapeError, project_root
from ..tools import atomic_write

_DIR = {"ipin": "in", "opin": "out", "iopin": "inout"}


def schematic_pins(sch: Path) -> dict:
    """{pin name: direction} from the ipin/opin/iopin instances of a schematic."""
    pins = {}
    for m in re.finditer(r"^C \{(?:devices/)?(ipin|opin|iopin)\.sym\}[^{]*\{([^}]*)\}", sch.read_text(), re.M):
        lab = re.search(r"\blab=(\S+)", m.group(2))
        if lab:
            pins[lab.group(1)] = _DIR[m.group(1)]
    return pins


def symbol_pins(sym: Path) -> dict:
    """{pin name: direction} from the pin boxes (layer 5) of a symbol."""
    pins = {}
    for m in re.finditer(r"^B 5 [^{]*\{([^}]*)\}", sym.read_text(), re.M):
        name = re.search(r"\bname=(\S+)", m.group(1))
        d = re.search(r"\bdir=(\S+)", m.group(1))
        if name:
            pins[name.group(1)] = d.group(1) if d else "inout"
    return pins


def compare_pins(sch: Path, sym: Path) -> dict:
    """The symbol's pins when they equal the schematic's, else a one-line error."""
    a, b = schematic_pins(sch), symbol_pins(sym)
    if not a:
        raise QushapeError(f"{sch.name} has no pins")
    if a != b:
        diff = sorted(set(a.items()) ^ set(b.items()))
        raise QushapeError(f"{sym.name} pins differ from {sch.name}: {diff}")
    return b


def check_pins(cell: str = "shaper") -> dict:
    xs = project_root() / "xschem"
    return compare_pins(xs / f"{cell}.sch", xs / f"{cell}.sym")


def write_sym(out: Path, cell: str = "shaper") -> Path:
    check_pins(cell)
    atomic_write(out, (project_root() / "xschem" / f"{cell}.sym").read_text())
    return out
