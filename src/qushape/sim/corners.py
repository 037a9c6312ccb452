"""Corner plan and the composite model library that realises it.

The kit's sections move FETs (tt/ss/ff/sf/fs) or resistors and capacitors
(ll/hh/hl/lh, with tt FETs) but never both, so a corner such as "ss FETs with
high res_high_po and high MIM" does not exist as a section.  We write one
library, build/corners/qushape.lib, whose sections `<fet>_<rc>` and
`<fet>_<rc>_mm` include the kit's own parameter and model files in the order
the kit's sections use; nothing of the kit is copied.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass
from pathlib import Path

from .. import QushapeError
from ..tables import load_design
from ..tools import atomic_write, build_dir, pdk_root

FETS = ("tt", "ss", "ff", "sf", "fs")
RCS = {"typ": ("nom", "nom", "res_typical__cap_typical"),
       "hh": ("high", "high", "res_high__cap_high"),
       "ll": ("low", "low", "res_low__cap_low"),
       "hl": ("high", "low", "res_high__cap_low"),
       "lh": ("low", "high", "res_low__cap_high")}


@dataclass(frozen=True)
class Corner:
    fet: str = "tt"
    rc: str = "typ"
    temp: float = 27.0
    vdd: float = 1.8
    mm: bool = False     # device mismatch on (Monte Carlo)

    def __post_init__(self):
        if self.fet not in FETS:
            raise QushapeError(f"unknown FET corner {self.fet!r}: choose one of {', '.join(FETS)}")
        if self.rc not in RCS:
            raise QushapeError(f"unknown R/C corner {self.rc!r}: choose one of {', '.join(RCS)}")

    @property
    def section(self) -> str:
        return f"{self.fet}_{self.rc}" + ("_mm" if self.mm else "")

    @property
    def tag(self) -> str:
        t = f"{self.temp:g}".replace("-", "m")
        return f"{self.section}_{t}C_{self.vdd:.2f}V".replace(".", "p")

    def __str__(self) -> str:
        rc = "" if self.rc == "typ" else f"/{self.rc}"
        return f"{self.fet}{rc} {self.temp:g}C {self.vdd:.2f}V"


def _section(name: str, fet: str, rc: str, mm: bool) -> str:
    res, cap, rescap = RCS[rc]
    return "\n".join([
        f".lib {name}",
        f".param MC_MM_SWITCH={1 if mm else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include continuous/parameters_fet_{fet}.spice",
        f".include continuous/parameters_res_{res}.spice",
        f".include continuous/parameters_cap_{cap}.spice",
        *(f".include continuous/models_{m}.spice" for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
        f".include corners/{fet}.spice",
        f".include corners/{fet}/specialized_cells.spice",
        f".include rescap/{rescap}.spice",
        f".include rescap/{rescap}__lin.spice",
        f".endl {name}", ""])


def corner_lib() -> Path:
    """Write (once) the composite library; paths inside resolve against the kit."""
    combined = pdk_root() / "sky130A" / "libs.tech" / "combined"
    if not (combined / "continuous" / "models_fet.spice").is_file():
        raise QushapeError(f"kit models not found under {combined}")
    out = build_dir("corners") / "qushape.lib"
    body = ["* qushape corner library: FET x R/C sections from the kit's files",
            f"* kit: {combined}"]
    for fet, rc, mm in itertools.product(FETS, RCS, (False, True)):
        body.append(_section(f"{fet}_{rc}" + ("_mm" if mm else ""), fet, rc, mm))
    text = "\n".join(body).replace(".include ", f".include {combined}/")
    if not out.exists() or out.read_text() != text:
        atomic_write(out, text)
    return out


def section_lib(section: str) -> Path:
    """A library file holding one section only.  ngspice reads every section's
    includes of a multi-section file: loading the shaper took 43 s from
    qushape.lib against 1.5 s from a one-section file (same models)."""
    fet, rc, *mm = section.split("_")
    if fet not in FETS or rc not in RCS or mm not in ([], ["mm"]):
        raise QushapeError(f"unknown corner section {section!r}")
    combined = pdk_root() / "sky130A" / "libs.tech" / "combined"
    if not (combined / "continuous" / "models_fet.spice").is_file():
        raise QushapeError(f"kit models not found under {combined}")
    text = (f"* qushape corner library, section {section} only\n* kit: {combined}\n"
            + _section(section, fet, rc, bool(mm)).replace(".include ", f".include {combined}/"))
    out = build_dir("corners") / f"{section}.lib"
    # benches of one sweep run in threads and other processes write the same file: each atomic_write
    # renames a whole file of its own over it (the same text)
    if not out.exists() or out.read_text() != text:
        atomic_write(out, text)
    return out


def full_plan() -> list:
    """tt/ss/ff x -40/27/125 C x 1.62/1.8/1.98 V with typical R/C, plus the
    resistor/MIM extremes (hh, ll) at the temperature and supply extremes."""
    d = load_design()
    vdd, tol = d["supply"]["vdd"], d["supply"]["tol"]
    vs = (round(vdd * (1 - tol), 3), vdd, round(vdd * (1 + tol), 3))
    plan = [Corner(f, "typ", t, v) for f in d["corners"]["process"] for t in d["corners"]["temp_c"] for v in vs]
    for f in d["corners"]["process"]:
        for rc in d["corners"]["rc_sections"]:
            for t in (d["corners"]["temp_c"][0], d["corners"]["temp_c"][-1]):
                for v in (vs[0], vs[-1]):
                    plan.append(Corner(f, rc, t, v))
    return plan


def short_plan() -> list:
    """CI: typical and the two extremes that bracket speed and current."""
    return [Corner("tt", "typ", 27.0, 1.8),
            Corner("ss", "hh", 125.0, 1.62),
            Corner("ss", "hh", -40.0, 1.62),
            Corner("ff", "ll", -40.0, 1.98),
            Corner("ff", "ll", 125.0, 1.98)]
