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
from ..tables import load_spec, spec_row
from ..tools import atomic_write, build_dir, pdk_root

FETS = ("tt", "ss", "ff", "sf", "fs")
RCS = {"typ": ("nom", "nom", "res_typical__cap_typical"),
       "hh": ("high", "high", "res_high__cap_high"),
       "ll": ("low", "low", "res_low__cap_low"),
       "hl": ("high", "low", "res_high__cap_low"),
       "lh": ("low", "high", "res_low__cap_high")}


@dataclass(frozen=True)
class Corner:
    """One simulation corner: FET section, R/C section, temperature, supply (nominal(): the spec's)."""
    fet: str
    rc: str
    temp: float
    vdd: float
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


# ---------------------------------------------------------------- plans: from spec/shaper.yaml alone
def _corner(d: dict, vdd: float | None = None, mm: bool = False) -> Corner:
    return Corner(d["process"], d["rc"], float(d["temp_c"]), float(d["vdd_v"] if vdd is None else vdd), mm)


def nominal(mm: bool = False) -> Corner:
    """The spec's nominal corner (plan.nominal); mm: with device mismatch (tt_mm)."""
    return _corner(load_spec()["plan"]["nominal"], mm=mm)


def temps() -> tuple:
    """Temperature extremes of the spec's conditions (C)."""
    t = load_spec()["conditions"]["temp_c"]
    return float(min(t)), float(max(t))


def supplies() -> tuple:
    """Supply extremes of the spec's conditions (V)."""
    v = load_spec()["conditions"]["vdd_v"]
    return float(min(v)), float(max(v))


def row_vdd(row: str) -> float | None:
    """The one supply a row's spec conditions fix (supply, floating-select, disabled rows), else None."""
    v = spec_row(row)["conditions"].get("vdd_v")
    return float(v[0]) if isinstance(v, list) and len(v) == 1 else None


def row_los(row: str) -> list:
    """Every LO frequency a row's spec conditions name, in GHz."""
    f = spec_row(row)["conditions"]["lo_ghz"]
    return [float(x) for x in (f if isinstance(f, list) else [f])]


def row_lo(row: str) -> float:
    """The one LO frequency a row's spec conditions fix, in Hz."""
    f = row_los(row)
    if len(f) != 1:
        raise QushapeError(f"{row}: its conditions name several LO frequencies {f}")
    return f[0] * 1e9


def float_r_mid() -> float:
    """The floating-select row's resistor from each select pin to mid-rail (ohm)."""
    return float(spec_row("float_select_current")["conditions"]["r_mid_ohm"])


def pulse_period() -> float:
    """Trigger period of the supply row's conditions (rate_mhz), in s."""
    return 1e-6 / float(spec_row("supply_avg")["conditions"]["rate_mhz"])


def mc_plan(row: str) -> tuple:
    """Monte Carlo runs and seed of a row, from its spec conditions."""
    c = spec_row(row)["conditions"]
    return int(c["runs"]), int(c["seed"])


def gate_corners(vdd: float | None = None) -> list:
    """The CI gate's corners (spec gate.corners): typical and the two extremes; vdd: a row whose
    conditions fix the supply keeps it."""
    return [_corner(g, vdd) for g in load_spec()["gate"]["corners"]]


def mc_corners() -> list:
    """The gate corners the Monte Carlo rows run at, with mismatch (spec gate.mc_corners)."""
    names = load_spec()["gate"]["mc_corners"]
    by = {g["name"]: g for g in load_spec()["gate"]["corners"]}
    unknown = [n for n in names if n not in by]
    if unknown:
        raise QushapeError(f"spec gate.mc_corners names no gate corner {unknown}")
    return [_corner(by[n], mm=True) for n in names]


def full_plan() -> list:
    """Each FET corner with typical R/C over the extreme and nominal temperatures and supplies, and
    with each R/C extreme at the temperature and supply extremes (spec conditions and plan)."""
    spec, nom = load_spec(), load_spec()["plan"]["nominal"]
    ts = sorted({*temps(), float(nom["temp_c"])})
    vs = sorted({*supplies(), float(nom["vdd_v"])})
    fets = spec["conditions"]["process"]
    plan = [Corner(f, nom["rc"], t, v) for f in fets for t in ts for v in vs]
    plan += [Corner(f, rc, t, v) for f in fets for rc in spec["plan"]["rc_extremes"] for t in temps() for v in supplies()]
    return plan


def pair_corners(vdd: float | None = None) -> list:
    """The spec's slow and fast FET/R-C pairs at both temperature ends: slow pairs at the low supply, fast
    ones at the high supply, or all at ``vdd`` (a row that fixes its supply)."""
    p = load_spec()["plan"]
    lo, hi = supplies()
    return [Corner(f, rc, t, v if vdd is None else vdd)
            for pairs, v in ((p["slow_pairs"], lo), (p["fast_pairs"], hi)) for f, rc in pairs for t in temps()]


def n_settings() -> int:
    """How many tap-delay settings the spec names (its targets)."""
    from ..gates import limits
    return len(limits("tap_delay")["target"])


def cli_ranges() -> dict:
    """What the command line accepts, from the spec: temperature and supply extremes, the settings,
    the LO band of the agreement row."""
    los = row_los("agreement")
    return {"temp_c": temps(), "vdd_v": supplies(),
            "settings": n_settings(), "lo_ghz": (min(los), max(los))}
