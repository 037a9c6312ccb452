"""One delay line alone, schematic against its extraction: the layout's cost in tap delay.

The line (``ctbv_line``) is driven by an ideal edge with ideal NB/PB (the setting-1 bias of the
tt operating point) and 20 fF on every tap in both views, so the only difference between the two
runs is the layout's wiring C and coupling. Used by the tests and by docs/extraction.md.
"""
from __future__ import annotations

import re
from pathlib import Path

from .. import QushapeError
from ..tools import atomic_write
from .corners import Corner, nominal, section_lib
from .ngspice import run_deck

NB_V, PB_V, TAP_LOAD_F = 0.932, 0.314, 20e-15
PINS = "IN NB PB T0 T1 T2 T3 T4 T5 VDD VSS".split()


def schematic_subckts(net: Path) -> str:
    """The ctbv_line and delay_cell subckts of a schematic netlist."""
    text = Path(net).read_text()
    subs = re.findall(r"(\.subckt (?:ctbv_line|delay_cell) .*?\.ends)", text, re.S | re.I)
    if len(subs) != 2:
        raise QushapeError(f"{net}: no ctbv_line/delay_cell subckts")
    return "\n".join(subs) + "\n"


def _deck(include: Path, pins: list[str], c: Corner) -> str:
    node = {"IN": "in", "NB": "nb", "PB": "pb", "VDD": "vdd", "VSS": "0", **{f"T{i}": f"t{i}" for i in range(6)}}
    loads = "".join(f"CT{i} t{i} 0 {TAP_LOAD_F:g}\n" for i in range(6))
    meas = "".join(f"meas tran r{i} when v(t{i})={c.vdd / 2:g} rise=1\n" for i in range(6))
    return (f"* line alone\n.lib {section_lib(c.section)} {c.section}\n.temp {c.temp:g}\n.options klu method=gear\n"
            f".include {include}\nVVDD vdd 0 {c.vdd:g}\nVNB nb 0 {NB_V}\nVPB pb 0 {PB_V}\n"
            f"VIN in 0 pwl(0 0 1n 0 1.03n {c.vdd:g})\n{loads}XL {' '.join(node[p] for p in pins)} ctbv_line\n"
            f".control\ntran 1p 4n\n{meas}quit\n.endc\n.end\n")


def intervals(include: Path, pins: list[str], workdir: Path, c: Corner | None = None) -> list[float]:
    """Tap-to-tap intervals (s) of the line in ``include`` (subckt ctbv_line with pin order ``pins``)."""
    c = c or nominal()
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / "line.sp"
    atomic_write(deck, _deck(include, pins, c))
    log = run_deck(deck, workdir)
    t = [float(x) for x in re.findall(r"^r\d\s+=\s+(\S+)", log, re.M)]
    if len(t) != 6:
        raise QushapeError(f"line alone: {len(t)} of 6 tap edges measured ({deck})")
    return [b - a for a, b in zip(t, t[1:])]
