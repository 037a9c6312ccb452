"""Candidate timing core B: calibrate-and-hold (issue 12).

At EN (and on a select change) a B-bit SAR trims the SELECTED line's bias current so that the line in
place, with its real tap load, spans m LO half-periods over N of its cells; a flip-flop decides early/late
by sampling the line's tap N-1 at an LO-derived edge; the code is then held and the LO divider stops.

Benches (ngspice, kit devices except where said):
  curve   tap delay vs trim current, line in place (ctbv_line of the schematic, 23 fF or 23 + 35 fF per
          tap), NB/PB from an IDEAL trim current into a kit-device copy of ctbv_bias's line-1 diode,
          filter and PB mirror (ngspice/arch_calhold.spice); ideal 30 ps input edge; 51 full_plan()
          points plus drift points around nominal.
  ff      decision resolution: a transmission-gate master-slave flip-flop of kit devices
          (ngspice/arch_calhold.spice) sampling a data edge against a clock edge, offsets in 1 ps steps.
The SAR, the band table and the code search are Python on the measured curves (behavioural).
"""
from __future__ import annotations

import argparse
import dataclasses
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from .. import QushapeError, project_root
from ..sim.corners import Corner, full_plan, nominal, supplies, temps
from ..sim.line_alone import schematic_subckts
from ..sim.runner import prepare_dir, run_bench, run_parallel
from ..sim.tapdelay import TARGETS_PS, netlist
from ..tools import atomic_write, build_dir
from . import bands

NAME = "calhold"
SPICE = project_root() / "ngspice" / "arch_calhold.spice"
TAP_GATE_F, TAP_ROUTE_F = 23e-15, 35e-15          # docs/extraction.md: mux/drive gate load, worst route
LOADS_F = {"gate": TAP_GATE_F, "route": TAP_GATE_F + TAP_ROUTE_F}
TRIM_UA = tuple(5.0 * 2 ** (k / 2) for k in range(13)) + (1280.0,)  # 5..320 uA half-octaves + a saturation point
TRAN_STEP_S = 5e-12                                   # also the largest time step: edges are 30-60 ps
EDGE_AT, EDGE_RISE = 1e-9, 30e-12                    # ideal launch edge into the line's IN
BAND_BITS = (2, 3)
SAR_BITS = (5, 6, 7)
SPEC_TOL = 0.30                                      # tap delay row: +-30 %
MAX_CELLS = 6                                        # IN -> T5: six cells of the line
FILTER_SETTLE_S = 0.44e-6                            # docs/design-timing.md 4.6: NB/PB settle after a step


def log(msg: str) -> None:
    print(f"[{NAME}] {msg}", file=sys.stderr, flush=True)


# ----------------------------------------------------------------------------------------------- benches
def line_include() -> Path:
    """ctbv_line + delay_cell subckts of the schematic (from the tb_tapdelay netlist) in one file."""
    out = build_dir("arch", NAME) / "line.spice"
    text = schematic_subckts(netlist("tb_tapdelay"))
    if not out.exists() or out.read_text() != text:
        atomic_write(out, text)
    return out


def curve_body(c: Corner, load_f: float, include: Path) -> str:
    """Line in place: IN edge, trimmed bias (ideal ITRIM into the kit diode), every tap loaded."""
    loads = "".join(f"CT{i} t{i} 0 {load_f:g}\n" for i in range(6))
    return (f".include {SPICE}\n.include {include}\nVVDD vdd 0 {c.vdd:g}\nITRIM vdd nbd dc 20u\n"
            f"XB nbd nb pb vdd 0 arch_calhold_bias\n"
            f"VIN in 0 pwl(0 0 {EDGE_AT:g} 0 {EDGE_AT + EDGE_RISE:g} {c.vdd:g})\n"
            f"XL in nb pb t0 t1 t2 t3 t4 t5 vdd 0 ctbv_line\n{loads}")


_DEV = "@m.xl.xd2.xmns0.msky130_fd_pr__nfet_01v8"


def curve_control(c: Corner, stop_s: float) -> str:
    """Per trim current: rising edge of every tap, starve-node voltage and vdsat of cell 2's starve
    nfet when its tap crosses VDD/2 (headroom), diode node, static supply current."""
    half = c.vdd / 2
    meas = "".join(f"meas tran r{i} when v(t{i})={half:g} rise=1\n" for i in range(6))
    vals = " ".join(f"$&r{i}" for i in range(6))
    return (f"save v(in) v(nbd) v(pb) " + " ".join(f"v(t{i})" for i in range(6))
            + f" v(xl.xd2.xn0) {_DEV}[vdsat] i(VVDD)\n"
            f"foreach iv {' '.join(f'{i:.4g}u' for i in TRIM_UA)}\n"
            "alter ITRIM dc=$iv\n"
            f"tran {TRAN_STEP_S:g} {stop_s:g}\n{meas}"
            f"meas tran vx find v(xl.xd2.xn0) when v(t2)={half:g} rise=1\n"
            f"meas tran vds find {_DEV}[vdsat] when v(t2)={half:g} rise=1\n"
            f"meas tran vnbd find v(nbd) at={EDGE_AT * 0.9:g}\n"
            f"meas tran idd avg i(VVDD) from={EDGE_AT * 0.5:g} to={EDGE_AT * 0.9:g}\n"
            f"echo \"pt $iv {vals} $&vx $&vds $&vnbd $&idd\"\n"
            "destroy all\nend\n")


_PT = re.compile(r"^pt\s+(\S+)u\s+(.*)$", re.M)
CURVE_KEYS = ("r0", "r1", "r2", "r3", "r4", "r5", "vx", "vdsat", "vnbd", "idd")


def parse_curve(log_text: str) -> list[dict]:
    """One row per trim current: {'i_ua', 'r0'..'r5' (s), 'vx', 'vdsat', 'vnbd' (V), 'idd' (A)};
    a failed measure (its name echoed unexpanded) is None."""
    rows = []
    for cur, rest in _PT.findall(log_text):
        vals = rest.split()
        if len(vals) != len(CURVE_KEYS):
            raise QushapeError(f"curve bench: {len(vals)} values in a 'pt' line, expected {len(CURVE_KEYS)}")
        row = {"i_ua": float(cur)}
        for k, v in zip(CURVE_KEYS, vals):
            try:
                row[k] = float(v)
            except ValueError:
                row[k] = None
        rows.append(row)
    return rows


def run_curve(c: Corner, load: str, include: Path) -> list[dict]:
    stop = EDGE_AT + 7e-9 if load == "route" else EDGE_AT + 5e-9
    tag = f"_{load}"
    try:
        run_bench(f"arch_{NAME}_curve", curve_body(c, LOADS_F[load], include), curve_control(c, stop), c,
                  extra=tag, outputs=())
    except QushapeError as e:
        if "measure" not in str(e):          # a tap that never rises at the lowest current: a missing value
            raise
    return parse_curve((prepare_dir(f"arch_{NAME}_curve", c, tag) / f"arch_{NAME}_curve.log").read_text())


def drift_corners() -> list[Corner]:
    """Nominal moved by +-20 C and by +-5 % supply (the +-10 % and range ends are full_plan points)."""
    nom = nominal()
    return [dataclasses.replace(nom, temp=nom.temp + d) for d in (-20.0, 20.0)] + \
           [dataclasses.replace(nom, vdd=round(nom.vdd * f, 4)) for f in (0.95, 1.05)]


def curve_points() -> list[Corner]:
    plan = full_plan()
    return plan + [c for c in drift_corners() if c not in plan]


def corner_key(c: Corner) -> str:
    return c.tag


def curves(jobs: int, reuse: bool) -> dict:
    """{corner tag: {load: [rows]}} for every curve point, cached in build/arch/calhold/curves.json."""
    cache = build_dir("arch", NAME) / "curves.json"
    points = curve_points()
    have = json.loads(cache.read_text()) if reuse and cache.is_file() else {}
    todo = [(c, load) for c in points for load in LOADS_F if load not in have.get(corner_key(c), {})]
    if todo:
        include = line_include()
        log(f"curve bench: {len(todo)} decks of {len(TRIM_UA)} trim currents")
        res = run_parallel([lambda c=c, l=load: run_curve(c, l, include) for c, load in todo], "curve", jobs)
        for (c, load), rows in zip(todo, res):
            have.setdefault(corner_key(c), {})[load] = rows
        atomic_write(cache, json.dumps(have))
    return have
