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

import dataclasses
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from .. import QushapeError, project_root
from . import study_main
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


def curve_body(c: Corner, load_f: float, include: Path, fall_at: float | None = None) -> str:
    """Line in place: IN edge (and a falling one at fall_at), trimmed bias (ideal ITRIM into the kit
    diode), every tap loaded."""
    fall = "" if fall_at is None else f" {fall_at:g} {c.vdd:g} {fall_at + EDGE_RISE:g} 0"
    loads = "".join(f"CT{i} t{i} 0 {load_f:g}\n" for i in range(6))
    return (f".include {SPICE}\n.include {include}\nVVDD vdd 0 {c.vdd:g}\nITRIM vdd nbd dc 20u\n"
            f"XB nbd nb pb vdd 0 arch_calhold_bias\n"
            f"VIN in 0 pwl(0 0 {EDGE_AT:g} 0 {EDGE_AT + EDGE_RISE:g} {c.vdd:g}{fall})\n"
            f"XL in nb pb t0 t1 t2 t3 t4 t5 vdd 0 ctbv_line\n{loads}")


_DEV = "@m.xl.xd2.xmns0.msky130_fd_pr__nfet_01v8"


MID_TRIP = 0.6            # x VDD: MID at the stage-2 trip point (docs 4.6: 1.01 V at 1.62 V), where the
#                           starve nfet sets the delay


def curve_control(c: Corner, stop_s: float, at_mid: bool = False) -> str:
    """Per trim current: rising edge of every tap, starve-node voltage and vdsat of cell 2's starve
    nfet (headroom) when its tap crosses VDD/2 (at_mid: when its MID falls through the stage-2 trip
    point, the instant that sets the delay), diode node, static supply current."""
    half = c.vdd / 2
    when = f"v(xl.xd2.mid)={MID_TRIP * c.vdd:g} fall=1" if at_mid else f"v(t2)={half:g} rise=1"
    meas = "".join(f"meas tran r{i} when v(t{i})={half:g} rise=1\n" for i in range(6))
    vals = " ".join(f"{k}=$&{'vds' if k == 'vdsat' else k}" for k in CURVE_KEYS)
    return (f"save v(in) v(nbd) v(pb) " + " ".join(f"v(t{i})" for i in range(6))
            + f" v(xl.xd2.xn0) v(xl.xd2.mid) {_DEV}[vdsat] i(VVDD)\n"
            f"foreach iv {' '.join(f'{i:.4g}u' for i in TRIM_UA)}\n"
            "alter ITRIM dc=$iv\n"
            f"tran {TRAN_STEP_S:g} {stop_s:g}\n{meas}"
            f"meas tran vx find v(xl.xd2.xn0) when {when}\n"
            f"meas tran vds find {_DEV}[vdsat] when {when}\n"
            f"meas tran vnbd find v(nbd) at={EDGE_AT * 0.9:g}\n"
            f"meas tran idd avg i(VVDD) from={EDGE_AT * 0.5:g} to={EDGE_AT * 0.9:g}\n"
            f"echo \"pt $iv {vals}\"\n"
            "destroy all\nend\n")


_PT = re.compile(r"^pt\s+(\S+)u\s+(.*)$", re.M)
CURVE_KEYS = ("r0", "r1", "r2", "r3", "r4", "r5", "vx", "vdsat", "vnbd", "idd")


def _positional(vals: list[str]) -> dict:
    """Rows of the first sweep's logs (values without names; a failed measure printed nothing): taps fail
    from the last one back, and vx/vdsat are measured at T2, so the missing ones are known by count."""
    rises = len(vals) - 4 if len(vals) - 4 >= 3 else len(vals) - 2
    names = [f"r{i}" for i in range(rises)] + (["vx", "vdsat"] if rises >= 3 else []) + ["vnbd", "idd"]
    if rises < 0 or rises > 6 or len(names) != len(vals):
        raise QushapeError(f"curve bench: cannot read a 'pt' line of {len(vals)} values")
    return dict(zip(names, vals))


def parse_curve(log_text: str) -> list[dict]:
    """One row per trim current: {'i_ua', 'r0'..'r5' (s), 'vx', 'vdsat', 'vnbd' (V), 'idd' (A)};
    a failed measure is None."""
    rows = []
    for cur, rest in _PT.findall(log_text):
        vals = rest.split()
        named = dict(v.partition("=")[::2] for v in vals) if all("=" in v for v in vals) else _positional(vals)
        row = {"i_ua": float(cur)}
        for k in CURVE_KEYS:
            try:
                row[k] = float(named.get(k, ""))
            except ValueError:
                row[k] = None
        rows.append(row)
    return rows


def run_curve(c: Corner, load: str, include: Path, at_mid: bool = False) -> list[dict]:
    """The curve bench at one point (at_mid: headroom taken at the MID trip crossing, bench ..._headroom)."""
    stop = EDGE_AT + 7e-9 if load == "route" else EDGE_AT + 5e-9   # the lowest currents may not reach T5: dropped
    bench, tag = f"arch_{NAME}_" + ("headroom" if at_mid else "curve"), f"_{load}"
    try:
        run_bench(bench, curve_body(c, LOADS_F[load], include), curve_control(c, stop, at_mid), c,
                  extra=tag, outputs=())
    except QushapeError as e:
        if "measure" not in str(e):          # a tap that never rises at the lowest current: a missing value
            raise
    return parse_curve((prepare_dir(bench, c, tag) / f"{bench}.log").read_text())


def drift_corners() -> list[Corner]:
    """Nominal moved by +-20 C and by +-5 % supply (the +-10 % and range ends are full_plan points)."""
    nom = nominal()
    return [dataclasses.replace(nom, temp=nom.temp + d) for d in (-20.0, 20.0)] + \
           [dataclasses.replace(nom, vdd=round(nom.vdd * f, 4)) for f in (0.95, 1.05)]


def curve_points() -> list[Corner]:
    plan = full_plan()
    return plan + [c for c in drift_corners() if c not in plan]


def logged_curve(c: Corner, load: str) -> list[dict] | None:
    """The rows of an earlier run of this point, if its log holds every trim current."""
    logf = build_dir("sim", f"arch_{NAME}_curve", c.tag + f"_{load}") / f"arch_{NAME}_curve.log"
    rows = parse_curve(logf.read_text()) if logf.is_file() else []
    return rows if len(rows) == len(TRIM_UA) else None


def corner_key(c: Corner) -> str:
    return c.tag


def curves(jobs: int, reuse: bool) -> dict:
    """{corner tag: {load: [rows]}} for every curve point, cached in build/arch/calhold/curves.json."""
    cache = build_dir("arch", NAME) / "curves.json"
    points = curve_points()
    have = json.loads(cache.read_text()) if reuse and cache.is_file() else {}
    todo = [(c, load) for c in points for load in LOADS_F if load not in have.get(corner_key(c), {})]
    if reuse:       # a run folder whose log holds every trim current counts as cached
        for c, load in list(todo):
            rows = logged_curve(c, load)
            if rows is not None:
                have.setdefault(corner_key(c), {})[load] = rows
                todo.remove((c, load))
    if todo:
        include = line_include()
        log(f"curve bench: {len(todo)} decks of {len(TRIM_UA)} trim currents")
        res = run_parallel([lambda c=c, l=load: run_curve(c, l, include) for c, load in todo], "curve", jobs)
        for (c, load), rows in zip(todo, res):
            have.setdefault(corner_key(c), {})[load] = rows
    atomic_write(cache, json.dumps(have))
    return have


# --------------------------------------------------------------------------------------- the τ(I) curves
V_COMPLIANCE = 0.30        # hand: |Vdsat| of an L 1 trim-DAC unit pfet (~0.2 V) + its series switch (~0.1 V)


@dataclasses.dataclass
class Curve:
    """One corner and load: trim current (uA, ascending) against the spec's tap (mean T0->T5 / 5, ps), the
    span from the launch edge to each tap (ps), headroom figures."""
    corner: str
    load: str
    vdd: float
    i_ua: np.ndarray
    tap_ps: np.ndarray
    span_ps: np.ndarray       # shape (currents, 6): IN -> T(N-1) for N = 1..6
    vx: np.ndarray
    vdsat: np.ndarray
    vnbd: np.ndarray
    idd_ua: np.ndarray

    @classmethod
    def from_rows(cls, corner: str, load: str, vdd: float, rows: list[dict]) -> "Curve":
        ok = [r for r in rows if all(r[k] is not None for k in CURVE_KEYS)]
        if len(ok) < 4:
            raise QushapeError(f"{corner} {load}: only {len(ok)} trim currents measured")
        t_in = (EDGE_AT + EDGE_RISE / 2) * 1e12
        col = lambda k: np.array([r[k] for r in ok])
        span = np.array([[r[f"r{i}"] * 1e12 - t_in for i in range(6)] for r in ok])
        return cls(corner, load, vdd, col("i_ua"), (col("r5") - col("r0")) * 1e12 / 5, span,
                   col("vx"), col("vdsat"), col("vnbd"), -col("idd") * 1e6)

    def tap_at(self, i_ua: float) -> float:
        """Tap delay (ps) at a trim current: log-log interpolation (clamped at the ends)."""
        return float(np.exp(np.interp(math.log(i_ua), np.log(self.i_ua), np.log(self.tap_ps))))

    def span_at(self, i_ua: float, cells: int) -> float:
        return float(np.exp(np.interp(math.log(i_ua), np.log(self.i_ua), np.log(self.span_ps[:, cells - 1]))))

    def _invert(self, y: np.ndarray, target: float, clamp: bool = False) -> float | None:
        """Current (uA) at which the decreasing quantity y reaches target; None (clamp: the end current)
        beyond the measured range."""
        ly, lx = np.log(y)[::-1], np.log(self.i_ua)[::-1]
        if np.any(np.diff(ly) <= 0):
            raise QushapeError(f"{self.corner} {self.load}: delay not monotonic in the trim current")
        if not clamp and not (ly[0] <= math.log(target) <= ly[-1]):
            return None
        return float(np.exp(np.interp(math.log(target), ly, lx)))

    def current_for_tap(self, tap_ps: float) -> float | None:
        return self._invert(self.tap_ps, tap_ps)

    def current_for_span(self, span_ps: float, cells: int, clamp: bool = False) -> float | None:
        return self._invert(self.span_ps[:, cells - 1], span_ps, clamp)

    def i_cap(self) -> float:
        """Largest trim current the DAC can deliver: diode node at VDD - V_COMPLIANCE (uA)."""
        lim = self.vdd - V_COMPLIANCE
        if self.vnbd[-1] <= lim:
            return float(self.i_ua[-1])
        return float(np.exp(np.interp(lim, self.vnbd, np.log(self.i_ua))))

    def at(self, key: str, i_ua: float) -> float:
        return float(np.interp(math.log(i_ua), np.log(self.i_ua), getattr(self, key)))

    def triode_current(self) -> float | None:
        """Trim current (uA) above which the starve nfet is in triode at the measured instant; None: never."""
        h = self.vx - self.vdsat
        k = np.nonzero(h < 0)[0]
        if len(k) == 0:
            return None
        k = int(k[0])
        if k == 0:
            return float(self.i_ua[0])
        return float(np.exp(np.interp(0.0, [h[k], h[k - 1]], [np.log(self.i_ua[k]), np.log(self.i_ua[k - 1])])))

    def starve_headroom(self, i_ua: float) -> float:
        """V(xn0) - vdsat of cell 2's starve nfet when its tap crosses VDD/2 (V): < 0 = triode, the
        current no longer sets the delay."""
        return self.at("vx", i_ua) - self.at("vdsat", i_ua)


def load_curves(raw: dict) -> dict:
    """{(corner tag, load): Curve} from the cached bench rows."""
    by_tag = {c.tag: c for c in curve_points()}
    return {(tag, load): Curve.from_rows(tag, load, by_tag[tag].vdd, rows)
            for tag, loads in raw.items() if tag in by_tag for load, rows in loads.items()}


# ------------------------------------------------------------------------------- band table: (m, N) per band
M_MAX = 32                 # largest count of LO half-periods the M counter is given


def band_edges(bits: int) -> list[tuple[float, float]]:
    """(f_low, f_high) in Hz of each of the 2**bits equal-ratio LO bands (qushape.arch.bands)."""
    lo, _ = bands.lo_range()
    r = bands.band_ratio(bits)
    return [(lo * r ** b, lo * r ** (b + 1)) for b in range(2 ** bits)]


def direct_error(m: int, cells: int, tau_s: float, f: float) -> float:
    """Relative tap error when N cells are locked to m LO half-periods at LO f: m/(2 N f tau) - 1."""
    return m / (2.0 * cells * f * tau_s) - 1.0


@dataclasses.dataclass(frozen=True)
class Lock:
    """How one setting is calibrated in one LO band: N cells of the line span m LO half-periods, and the
    held trim current is the locked one times rho (a fixed per-band ratio that moves the lock point from
    m/(2 N f) to the target at the band centre; rho = 1: a pure lock)."""
    setting: int
    band: tuple
    m: int
    cells: int
    rho: float
    band_err: float       # worst |tap/target - 1| of the lock itself over the band, on the design curve

    def span_ps(self, f: float) -> float:
        return self.m / (2.0 * f) * 1e12

    def tau_lock_ps(self, f: float) -> float:
        return self.span_ps(f) / self.cells


LOCK_FLOOR_MARGIN = 1.15   # a lock must be this much slower than the design line's fastest tap (slow corners)


def nearest_mn(tau_s: float, band: tuple, floor_s: float) -> tuple[int, int]:
    """(m, N) whose lock m/(2 N f_c) is nearest the target in ratio at the band centre, among those the
    line can still reach at the band's top (lock >= LOCK_FLOOR_MARGIN x the design floor); ties to even
    m (whole LO periods: no duty-cycle term), then to more cells."""
    f_c = math.sqrt(band[0] * band[1])
    cands = [(round(abs(math.log(m / (2.0 * n * f_c * tau_s))), 9), m % 2, -n, m, n)
             for n in range(1, MAX_CELLS + 1) for m in range(1, M_MAX + 1)
             if m / (2.0 * n * band[1]) >= LOCK_FLOOR_MARGIN * floor_s]
    if not cands:
        raise QushapeError(f"no lock of at most {M_MAX} half-periods over {MAX_CELLS} cells for {tau_s:g} s")
    return min(cands)[3:]


RHO_UNITY = 0.01           # a ratio within 1 % of one is left out (rho = 1)


def lock_for(setting: int, band: tuple, design: Curve) -> Lock:
    """The (m, N) nearest the target at the band's geometric centre and the ratio rho that puts the design
    curve (nominal corner, in-place route load) on the target there."""
    f_c = math.sqrt(band[0] * band[1])
    tau_s = TARGETS_PS[setting]
    m, cells = nearest_mn(tau_s * 1e-12, band, design.tap_at(design.i_cap()) * 1e-12)
    lock = Lock(setting, band, m, cells, 1.0, 0.0)
    i_cal = design.current_for_span(lock.span_ps(f_c), cells, clamp=True)
    i_tgt = design.current_for_tap(tau_s) or design.i_cap()    # unreachable target: the DAC's top
    rho = i_tgt / i_cal if abs(i_tgt / i_cal - 1) > RHO_UNITY else 1.0
    worst = max(abs(design.tap_at(rho * design.current_for_span(lock.span_ps(f), cells, clamp=True)) / tau_s - 1)
                for f in band)
    return dataclasses.replace(lock, rho=rho, band_err=worst)


def lock_table(design: Curve) -> dict:
    """{bits: [Lock per setting and band]}"""
    return {bits: [lock_for(s, band, design) for s in range(len(TARGETS_PS)) for band in band_edges(bits)]
            for bits in BAND_BITS}


# ---------------------------------------------------------------------------------- trim DAC and the SAR
def plan_tags() -> list[str]:
    return [c.tag for c in full_plan()]


def lock_current(curve: Curve, lock: Lock, f: float) -> float | None:
    """Held trim current (uA): rho x the current at which the line locks; None: the lock or the held
    current is beyond the DAC's compliance at this corner (or below the measured range: the lowest)."""
    i = curve.current_for_span(lock.span_ps(f), lock.cells)
    if i is None and curve.span_ps[-1, lock.cells - 1] > lock.span_ps(f):
        return None
    i = float(curve.i_ua[0]) if i is None else i
    return lock.rho * i if max(i, lock.rho * i) <= curve.i_cap() else None


@dataclasses.dataclass(frozen=True)
class Dac:
    """Linear binary-weighted trim DAC of one setting: I(code) = lo + code (hi - lo) / (2**bits - 1) is the
    held current; while calibrating in a band the line runs at I(code) / rho (a fixed mirror ratio)."""
    lo: float
    hi: float
    bits: int

    def current(self, code: int) -> float:
        return self.lo + code * (self.hi - self.lo) / (2 ** self.bits - 1)

    @property
    def top(self) -> int:
        return 2 ** self.bits - 1


def dac_range(setting: int, locks: list[Lock], cvs: dict) -> tuple[float, float, int]:
    """(lo, hi, unreachable points) of the lock currents of one setting over the plan, both loads and
    both ends of every band."""
    need, miss = [], 0
    for lock in (k for k in locks if k.setting == setting):
        for tag in plan_tags():
            for load in LOADS_F:
                for f in lock.band:
                    i = lock_current(cvs[(tag, load)], lock, f)
                    miss += i is None
                    need += [] if i is None else [i]
    return min(need), max(need), miss


def sar_code(curve: Curve, lock: Lock, f: float, dac: Dac, offset_ps: float) -> int:
    """Successive approximation, MSB first, the line running at DAC(code) / rho while it calibrates: a bit
    stays when the line is still late (span longer than m half-periods + the decision offset); the held
    code is the first one that is not late."""
    cap = curve.i_cap()
    late = lambda c: curve.span_at(min(dac.current(c) / lock.rho, cap), lock.cells) > lock.span_ps(f) + offset_ps
    code = 0
    for bit in reversed(range(dac.bits)):
        if late(code | 1 << bit):
            code |= 1 << bit
    return code + 1 if late(code) and code < dac.top else code


def held_tap(curve: Curve, dac: Dac, code: int) -> float:
    return curve.tap_at(min(dac.current(code), curve.i_cap()))


def residuals(locks: list[Lock], cvs: dict, sar_bits: int, window_ps: float) -> list[dict]:
    """Every setting x band x band end/centre x plan point x load x decision offset (+-window/2): the held
    tap against the target (total) and against the lock's own design-curve value (calibration part)."""
    design = cvs[(nominal().tag, "gate")]
    rows = []
    for s in range(len(TARGETS_PS)):
        lo, hi, _ = dac_range(s, locks, cvs)
        dac = Dac(lo, hi, sar_bits)
        for lock in (k for k in locks if k.setting == s):
            freqs = (lock.band[0], math.sqrt(lock.band[0] * lock.band[1]), lock.band[1])
            for f in freqs:
                i_design = design.current_for_span(lock.span_ps(f), lock.cells, clamp=True)
                lock_tap = design.tap_at(lock.rho * i_design)
                for tag in plan_tags():
                    for load in LOADS_F:
                        cv = cvs[(tag, load)]
                        for off in (-window_ps / 2, window_ps / 2):
                            code = sar_code(cv, lock, f, dac, off)
                            tap = held_tap(cv, dac, code)
                            step = held_tap(cv, dac, max(code - 1, 0)) / tap - 1
                            rows.append({"setting": s, "band": lock.band, "f": f, "corner": tag, "load": load,
                                         "code": code, "tap_ps": tap, "total": tap / TARGETS_PS[s] - 1,
                                         "cal": tap / lock_tap - 1, "step": step,
                                         "railed": code in (0, dac.top)})
    return rows


# ------------------------------------------------------------------------- (d) decision flip-flop window
FF_OFFSETS_PS = tuple(range(-35, 6))       # source offsets, 1 ps steps: the data path is ~7 ps slower than the
#                                            clock's, and ss needs the data earlier
FF_CLOCK_AT = 1.0e-9
FF_STOP = 2.0e-9


def ff_body(c: Corner, offsets_ps) -> str:
    """One flip-flop per offset, each with its own clock buffer; clock and data edges are ideal 30 ps
    ramps shaped by two kit inverters each (a tap's stage-2 edge, an LO-derived clock buffer); a first
    clock edge with D low clears every flip-flop; every Q carries 5 fF."""
    v, r, t0 = c.vdd, EDGE_RISE, FF_CLOCK_AT
    lines = [f".include {SPICE}", f"VVDD vdd 0 {v:g}",
             f"VCK ck0 0 pwl(0 0 {0.3 * t0:g} 0 {0.3 * t0 + r:g} {v:g} {0.6 * t0:g} {v:g} {0.6 * t0 + r:g} 0 "
             f"{t0:g} 0 {t0 + r:g} {v:g})"]
    for k, off in enumerate(offsets_ps):
        t = t0 + off * 1e-12
        lines += [f"VD{k} d0_{k} 0 pwl(0 0 {t:g} 0 {t + r:g} {v:g})",
                  f"XDA{k} d0_{k} db_{k} vdd 0 arch_calhold_inv", f"XDB{k} db_{k} d_{k} vdd 0 arch_calhold_inv",
                  f"XCA{k} ck0 ckb_{k} vdd 0 arch_calhold_inv", f"XCB{k} ckb_{k} ck_{k} vdd 0 arch_calhold_inv",
                  f"XF{k} d_{k} ck_{k} q_{k} vdd 0 arch_calhold_dff", f"CQ{k} q_{k} 0 5f"]
    return "\n".join(lines) + "\n"


def ff_control(c: Corner, offsets_ps) -> str:
    """Clock and data crossings at VDD/2 (the skew actually seen at the flip-flop pins), each Q's final
    value and its first crossing of VDD/2 after the clock."""
    half = c.vdd / 2
    out = [f"tran 1p {FF_STOP:g}"]
    for k in range(len(offsets_ps)):
        out += [f"meas tran tck when v(ck_{k})={half:g} rise=2",
                f"meas tran td{k} when v(d_{k})={half:g} rise=1",
                f"meas tran qf{k} find v(q_{k}) at={FF_STOP * 0.99:g}",
                f"meas tran tq{k} when v(q_{k})={half:g} cross=1 td={FF_CLOCK_AT:g}",
                f"echo \"ff {k} td=$&td{k} qf=$&qf{k} tq=$&tq{k} tck=$&tck\""]
    return "\n".join(out) + "\n"


_FF = re.compile(r"^ff\s+(\d+)\s+(.*)$", re.M)


def _named(rest: str) -> dict:
    """'k=v k=v' of an echo line; a failed measure (empty or unexpanded) is None."""
    out = {}
    for tok in rest.split():
        k, _, v = tok.partition("=")
        try:
            out[k] = float(v)
        except ValueError:
            out[k] = None
    return out


def parse_ff(log_text: str, vdd: float) -> list[dict]:
    """Rows {'skew_ps' (data - clock at the pins), 'q' (0/1), 'tcq_ps' (None: Q never crossed)}."""
    rows = []
    for k, rest in _FF.findall(log_text):
        v = _named(rest)
        if any(v.get(x) is None for x in ("td", "qf", "tck")):
            raise QushapeError(f"ff bench: instance {k} not measured")
        rows.append({"skew_ps": (v["td"] - v["tck"]) * 1e12, "q": int(v["qf"] > vdd / 2),
                     "tcq_ps": None if v.get("tq") is None else (v["tq"] - v["tck"]) * 1e12})
    return sorted(rows, key=lambda r: r["skew_ps"])


def run_ff(c: Corner, offsets_ps=FF_OFFSETS_PS, tag: str = "") -> list[dict]:
    bench = f"arch_{NAME}_ff"
    try:
        run_bench(bench, ff_body(c, offsets_ps), ff_control(c, offsets_ps), c, extra=tag, outputs=())
    except QushapeError as e:
        if "measure" not in str(e):      # a Q that never crosses (data late): tcq missing, by design
            raise
    return parse_ff((prepare_dir(bench, c, tag) / f"{bench}.log").read_text(), c.vdd)


# ------------------------------------------------------------------ reset of the line between launches
RESET_FALL_AT = EDGE_AT + 8e-9
RESET_STOP = RESET_FALL_AT + 30e-9


def run_reset(c: Corner, currents_ua, include: Path) -> list[dict]:
    """IN falls 8 ns after the launch: time until T5 is back below VDD/2 (the next launch may start only
    then), per trim current, in-place route load."""
    bench, half = f"arch_{NAME}_reset", c.vdd / 2
    ctl = (f"foreach iv {' '.join(f'{i:.4g}u' for i in currents_ua)}\nalter ITRIM dc=$iv\n"
           f"tran {TRAN_STEP_S:g} {RESET_STOP:g}\nmeas tran f5 when v(t5)={half:g} fall=1\n"
           f"echo \"rs $iv f5=$&f5\"\ndestroy all\nend\n")
    try:
        run_bench(bench, curve_body(c, LOADS_F["route"], include, RESET_FALL_AT), ctl, c, outputs=())
    except QushapeError as e:
        if "measure" not in str(e):
            raise
    text = (prepare_dir(bench, c) / f"{bench}.log").read_text()
    out = []
    for cur, rest in re.findall(r"^rs\s+(\S+)u\s+(.*)$", text, re.M):
        f5 = _named(rest).get("f5")
        out.append({"i_ua": float(cur),
                    "reset_ns": None if f5 is None else (f5 - RESET_FALL_AT - EDGE_RISE / 2) * 1e9})
    return out


# ----------------------------------------------------------- (e) bias settling after the SAR's MSB step
SETTLE_STEP_AT = 0.1e-6
SETTLE_STOP = 2.1e-6


def settle_body(c: Corner, load_f: float, include: Path, i_from: float, i_to: float) -> str:
    """The curve bench with the trim current stepped (10 ns ramp) and the line idle (IN low): NB through the
    kit filter of ctbv_bias, loaded by the line's starve gates."""
    body = curve_body(c, load_f, include).replace(
        "ITRIM vdd nbd dc 20u", f"ITRIM vdd nbd pwl(0 {i_from:g}u {SETTLE_STEP_AT:g} {i_from:g}u "
                                f"{SETTLE_STEP_AT + 10e-9:g} {i_to:g}u)")
    return re.sub(r"^VIN in 0 .*$", "VIN in 0 0", body, flags=re.M)


def run_settle(c: Corner, include: Path, i_from: float, i_to: float, tag: str) -> dict:
    """v(nb) after the step: {'time': s, 'v(nb)': V} (wrdata)."""
    ctl = (f"set wr_singlescale\nset wr_vecnames\ntran 1n {SETTLE_STOP:g}\n"
           "wrdata out.txt v(nb)\n")
    return run_bench(f"arch_{NAME}_settle", settle_body(c, LOADS_F["route"], include, i_from, i_to), ctl, c,
                     extra=tag)["out.txt"]


def settle_time(wave: dict, v_final: float, band_v: float) -> float:
    """Time after the step at which v(nb) last leaves v_final +- band_v (s)."""
    t, v = wave["time"], wave["v(nb)"]
    out = np.nonzero(np.abs(v - v_final) > band_v)[0]
    if len(out) == 0 or out[-1] == len(t) - 1:
        raise QushapeError("settle bench: NB never settles inside the band")
    return float(t[out[-1] + 1] - SETTLE_STEP_AT)


def settle_figures(cvs: dict, locks: list[Lock], include: Path) -> list[dict]:
    """MSB step (lo -> mid) of each setting's B=7 DAC at nominal: settling to half an LSB of the trim current
    on NB (the band in volts from the DC curve's dV/dI). Hand: docs/design-timing.md 4.6, 0.44 us."""
    nom, out = nominal(), []
    cv = cvs[(nom.tag, "route")]
    bits = SAR_BITS[-1]
    for s in range(len(TARGETS_PS)):
        lo, hi, _ = dac_range(s, locks, cvs)
        lsb, i_to = (hi - lo) / (2 ** bits - 1), (lo + hi) / 2
        wave = run_settle(nom, include, lo, i_to, f"_s{s}")
        dvdi = (cv.at("vnbd", i_to + lsb) - cv.at("vnbd", i_to - lsb)) / (2 * lsb)
        band = 0.5 * lsb * dvdi
        ts = settle_time(wave, float(wave["v(nb)"][-1]), band)
        out.append({"setting": s, "from_ua": lo, "to_ua": i_to, "half_lsb_mv": band * 1e3,
                    "settle_us": ts * 1e6, "hand_us": FILTER_SETTLE_S * 1e6})
    return out


# ------------------------------------------------------------------------------------------ the figures
def slow_corner() -> Corner:
    """ss/hh at the low temperature and supply: the slowest plan point (largest trim current)."""
    return next(c for c in full_plan() if c.fet == "ss" and c.rc == "hh" and c.temp == temps()[0]
                and c.vdd == supplies()[0])


def log_slope(curve: Curve, i_ua: float) -> float:
    """d ln(tap) / d ln(I) at a trim current, from the neighbouring points of the curve."""
    k = int(np.clip(np.searchsorted(curve.i_ua, i_ua), 1, len(curve.i_ua) - 1))
    return float(np.log(curve.tap_ps[k] / curve.tap_ps[k - 1]) / np.log(curve.i_ua[k] / curve.i_ua[k - 1]))


def trim_figures(cvs: dict, locks: dict, res: dict, hr: dict) -> list[dict]:
    """(a) per setting: the target current over the plan, the DAC range the locks need, the fastest tap
    the compliance allows at the slow corner, headroom there, the worst tap step per bit."""
    slow, out = slow_corner().tag, []
    for s, tau in enumerate(TARGETS_PS):
        row = {"setting": s, "target_ps": tau}
        for load in LOADS_F:
            need = {t: cvs[(t, load)].current_for_tap(tau) for t in plan_tags()}
            need = {t: (i if i is not None and i <= cvs[(t, load)].i_cap() else None) for t, i in need.items()}
            ok = {t: i for t, i in need.items() if i is not None}
            row[load] = {"i_min_ua": min(ok.values()) if ok else None, "i_max_ua": max(ok.values()) if ok else None,
                         "i_max_corner": max(ok, key=ok.get) if ok else None,
                         "unreachable": sorted(t for t, i in need.items() if i is None)}
            sc = cvs[(slow, load)]
            i_top = max([i for i in (lock_current(sc, k, f) for k in locks[BAND_BITS[0]] if k.setting == s
                                     for f in k.band) if i is not None] or [sc.i_cap()])
            row[load].update({"slow_tap_floor_ps": sc.tap_at(sc.i_cap()), "slow_i_top_ua": i_top,
                              "slow_tap_at_max_ps": float(sc.tap_ps[-1]),
                              "slow_starve_headroom_v": hr[(slow, load)].starve_headroom(i_top),
                              "slow_dac_headroom_v": sc.vdd - sc.at("vnbd", i_top)})
        design = cvs[(nominal().tag, "gate")]
        i_nom = design.current_for_tap(tau) or design.i_cap()
        taps = [cvs[(t, ld)].tap_at(i_nom) for t in plan_tags() for ld in LOADS_F]
        slope = abs(log_slope(design, i_nom))
        for bits in BAND_BITS:
            lo, hi, miss = dac_range(s, locks[bits], cvs)
            e = bands.band_error(bits)
            # a slope under 0.2 (the line at its floor) makes the hand ratio meaningless: None
            hand = (max(taps) / min(taps) * (1 + e) / (1 - e)) ** (1 / slope) if slope > 0.2 else None
            row[f"dac_{bits}"] = {"lo_ua": lo, "hi_ua": hi, "ratio": hi / lo, "unreachable": miss,
                                  "hand_ratio": hand}
        lo, hi, _ = dac_range(s, locks[BAND_BITS[0]], cvs)
        row["step"] = {b: {"measured": max(r["step"] for r in res[(BAND_BITS[0], b)] if r["setting"] == s),
                           "hand": -log_slope(design, lo) * (hi - lo) / (2 ** b - 1) / lo} for b in SAR_BITS}
        out.append(row)
    return out


def triode_figures(hr: dict) -> list[dict]:
    """Trim current above which the starve nfet leaves saturation when MID crosses the stage-2 trip point,
    and the tap there (the fastest tap still set by the current)."""
    out = []
    for (tag, load), cv in hr.items():
        i = cv.triode_current()
        out.append({"corner": tag, "load": load, "i_ua": i, "tap_ps": None if i is None else cv.tap_at(i)})
    return out


def residual_figures(locks: dict, res: dict, window_ps: float) -> list[dict]:
    """(b) per band bits, SAR bits and setting: worst held-tap error against the target (+-30 %) and the
    calibration part against +-30 % minus the band quantisation; hand: lock error on the design curve +
    one trim step + the decision window over the span."""
    out = []
    for (bits, b), rows in res.items():
        for s in range(len(TARGETS_PS)):
            rs = [r for r in rows if r["setting"] == s]
            worst = max(rs, key=lambda r: abs(r["total"]))
            cal = max(rs, key=lambda r: abs(r["cal"]))
            free = [r for r in rs if not r["railed"]]
            cal_free = max(free, key=lambda r: abs(r["cal"]))["cal"] if free else None
            ls = [k for k in locks[bits] if k.setting == s]
            step = max(r["step"] for r in rs)
            span = min(k.span_ps(k.band[1]) for k in ls)
            hand = max(k.band_err for k in ls) + step + window_ps / span
            alloc = SPEC_TOL - bands.band_error(bits)
            out.append({"band_bits": bits, "sar_bits": b, "setting": s, "total": worst["total"],
                        "total_at": f"{worst['corner']} {worst['load']} {worst['f'] / 1e9:.3f} GHz",
                        "total_margin": SPEC_TOL - abs(worst["total"]), "hand_total": hand,
                        "cal": cal["cal"], "cal_at": f"{cal['corner']} {cal['load']} {cal['f'] / 1e9:.3f} GHz",
                        "cal_alloc": alloc, "cal_margin": alloc - abs(cal["cal"]),
                        "cal_unrailed": cal_free, "railed": sum(r["railed"] for r in rs), "points": len(rs)})
    return out


def drift_pairs() -> list[tuple[Corner, Corner, str]]:
    """(calibrated at, moved to, what): nominal +-20 C, +-5 % supply (drift points), range ends and
    +-10 % (plan points); each FET corner at 27 C / 1.8 V to its own range ends."""
    nom, plan = nominal(), full_plan()
    out = [(nom, c, f"{c.temp - nom.temp:+g} C") for c in drift_corners() if c.temp != nom.temp]
    out += [(nom, c, f"{(c.vdd / nom.vdd - 1) * 100:+.0f} % VDD") for c in drift_corners() if c.vdd != nom.vdd]
    for fet in ("tt", "ss", "ff"):
        base = dataclasses.replace(nom, fet=fet)
        for c in plan:
            if c.fet == fet and c.rc == nom.rc and (c.vdd == nom.vdd) != (c.temp == nom.temp):
                what = f"{c.temp:+g} C" if c.vdd == nom.vdd else f"{(c.vdd / nom.vdd - 1) * 100:+.0f} % VDD"
                out.append((base, c, what))
    return out


def drift_figures(cvs: dict, load: str = "route") -> list[dict]:
    """(c) calibrate exactly to the target at one point, hold the trim current, move T or VDD: tap change.
    Hand: the line's sensitivity at the held current from the other pair on the same axis (small
    steps from the range ends, the range ends from the small steps), applied linearly in ln(tap)."""
    pairs = drift_pairs()
    nom = nominal()
    out = []
    for s, tau in enumerate(TARGETS_PS):
        for base, moved, what in pairs:
            cb = cvs.get((base.tag, load))
            i = cb.current_for_tap(tau) if cb else None
            if i is None or (moved.tag, load) not in cvs:
                continue
            tap = cvs[(moved.tag, load)].tap_at(i)
            axis = "temp" if moved.vdd == base.vdd else "vdd"
            out.append({"setting": s, "cal_at": base.tag, "moved_to": moved.tag, "what": what, "axis": axis,
                        "delta": (moved.temp - base.temp) if axis == "temp" else (moved.vdd - base.vdd),
                        "drift": tap / tau - 1, "i_ua": i})
    # hand: slope from the other step size on the same axis, tt nominal only
    for r in out:
        if r["cal_at"] != nom.tag:
            continue
        others = [o for o in out if o["setting"] == r["setting"] and o["cal_at"] == nom.tag
                  and o["axis"] == r["axis"] and (abs(o["delta"]) > 1.5 * abs(r["delta"])
                                                  or abs(r["delta"]) > 1.5 * abs(o["delta"]))]
        if len(others) >= 2:
            lo, hi = min(others, key=lambda o: o["delta"]), max(others, key=lambda o: o["delta"])
            slope = math.log((1 + hi["drift"]) / (1 + lo["drift"])) / (hi["delta"] - lo["delta"])
            r["hand"] = math.exp(slope * r["delta"]) - 1
    return out


SLOWED_PS = 10.0          # a decision whose clock-to-Q is this much longer than far from the edge: metastable
TAU_M_HAND_PS = 5e-15 / 0.6e-3 * 1e12   # hand: latch node ~5 fF over gm ~0.6 mS (W 0.84/1.68 inverter)


def ff_figures(rows: list[dict], resolve_ps: float) -> dict:
    """(d) the skew at which the decision flips (the flip-flop's setup time: a systematic offset of the
    lock), the window of skews where Q is slowed by more than SLOWED_PS (or glitches), the window where it
    is not resolved within resolve_ps, clock-to-Q far from the edge, and the regeneration time constant
    from the slope of clock-to-Q against ln(skew distance) within 8 ps of the flip.
    Hand window: t_edge exp(-SLOWED_PS / tau_m), tau_m = C/gm."""
    flip = next((k for k in range(1, len(rows)) if rows[k - 1]["q"] == 1 and rows[k]["q"] == 0), None)
    if flip is None:
        raise QushapeError("ff bench: the decision never flips over the swept skews")
    setup = (rows[flip - 1]["skew_ps"] + rows[flip]["skew_ps"]) / 2
    early = [r["tcq_ps"] for r in rows if r["q"] and r["tcq_ps"] is not None]
    far = float(np.median(early[:5]))            # the five earliest data edges: far from the flip
    slowed = lambda r, lim: (r["q"] and r["tcq_ps"] is not None and r["tcq_ps"] > lim) or \
        (not r["q"] and r["tcq_ps"] is not None)
    step = rows[1]["skew_ps"] - rows[0]["skew_ps"]
    near = [r for r in rows if r["q"] and r["tcq_ps"] is not None and 0 < setup - r["skew_ps"] < 8]
    tau = (-np.polyfit(np.log([setup - r["skew_ps"] for r in near]), [r["tcq_ps"] for r in near], 1)[0]
           if len(near) >= 3 else None)
    return {"setup_ps": setup, "tcq_ps": far, "step_ps": step,
            "window_ps": sum(slowed(r, far + SLOWED_PS) for r in rows) * step,
            "unresolved_ps": sum(slowed(r, resolve_ps) for r in rows) * step, "resolve_ps": resolve_ps,
            "tcq_max_ps": max(r["tcq_ps"] for r in rows if r["tcq_ps"] is not None), "tau_m_ps": tau,
            "hand_window_ps": EDGE_RISE * 1e12 * math.exp(-SLOWED_PS / TAU_M_HAND_PS),
            "hand_tau_m_ps": TAU_M_HAND_PS}


# ----------------------------------------------------------------------- (e)-(g): time, power, area, pins
LAUNCHES_PER_BIT = 1
GATE_DEVICE_UM2 = 2.0        # hand: one minimum logic device with its share of routing (0.46 um poly
#                              pitch x ~2.7 um row / 2 devices ~ 0.6 um2, x ~3 for custom rows and wiring)
DEVICES = {"latch (per bit)": 10, "SAR bit: flip-flop + gates (per bit)": 30, "M counter bit": 30,
           "decision flip-flop + launch/replica paths": 36, "LO receiver + EN gating": 12,
           "control: start, bit counter, READY, select-change detector": 120,
           "band ROM (m, N, rho per setting x band) and rho ratio switches": 150}
DAC_UA_PER_UM = 1.2          # hand: L 1 pfet at |Vov| 0.2 V: 0.5 x 60 uA/V2 x 0.04 V2 per um of W
DAC_OVERHEAD = 2.5           # device area to gate area, plus switches
C_SWITCHED_LO_F = 65e-15     # hand: LO receiver 30 fF + first counter stage 15 fF + decision clock 5 fF
#                              + ripple stages ~15 fF, all at the LO rate during calibration


def cal_time(bits: int, f_lo: float, m: int, reset_s: float) -> float:
    """Hand: per bit, the bias settles (filter) then LAUNCHES_PER_BIT launches, each waiting up to one
    LO period for its launch edge, m half-periods of span, and the line's reset."""
    return bits * (FILTER_SETTLE_S + LAUNCHES_PER_BIT * (1.0 / f_lo + m / (2 * f_lo) + reset_s))


def logic_devices(sar_bits: int, m_bits: int) -> int:
    per_bit = DEVICES["latch (per bit)"] + DEVICES["SAR bit: flip-flop + gates (per bit)"]
    fixed = sum(v for k, v in DEVICES.items() if "per bit" not in k and k != "M counter bit")
    return sar_bits * per_bit + m_bits * DEVICES["M counter bit"] + fixed


def area_um2(sar_bits: int, m_bits: int, dac_full_scale_ua: float) -> dict:
    dac = dac_full_scale_ua / DAC_UA_PER_UM * 1.0 * DAC_OVERHEAD          # W (um) x L 1 um x overhead
    logic = logic_devices(sar_bits, m_bits) * GATE_DEVICE_UM2
    return {"dac_um2": dac, "logic_um2": logic, "total_um2": dac + logic}


def lo_current(f_lo: float, vdd: float) -> float:
    """Hand: supply current of what the LO clocks during calibration, C V f (A)."""
    return C_SWITCHED_LO_F * vdd * f_lo


def no_lo_figures(cvs: dict, locks: list[Lock], sar_bits: int) -> list[dict]:
    """(f) no LO: the SAR gets no clock and holds its reset code, chosen as the code of the target on the
    design curve; the tap that code gives over the plan and both loads (an untrimmed fixed current)."""
    design, out = cvs[(nominal().tag, "gate")], []
    for s, tau in enumerate(TARGETS_PS):
        lo, hi, _ = dac_range(s, locks, cvs)
        dac = Dac(lo, hi, sar_bits)
        i_t = design.current_for_tap(tau) or design.i_cap()
        code = int(np.clip(round((i_t - lo) / (hi - lo) * dac.top), 0, dac.top))
        devs = {(t, ld): cvs[(t, ld)].tap_at(min(dac.current(code), cvs[(t, ld)].i_cap())) / tau - 1
                for t in plan_tags() for ld in LOADS_F}
        lo_k, hi_k = min(devs, key=devs.get), max(devs, key=devs.get)
        out.append({"setting": s, "code": code, "i_ua": dac.current(code), "min": devs[lo_k],
                    "min_at": " ".join(lo_k), "max": devs[hi_k], "max_at": " ".join(hi_k)})
    return out


# ---------------------------------------------------------------------------------------------- the run
def run_all(jobs: int, reuse: bool) -> dict:
    raw = curves(jobs, reuse)
    cvs = load_curves(raw)
    design = cvs[(nominal().tag, "gate")]
    locks = lock_table(design)
    cache = build_dir("arch", NAME) / "ff_reset.json"
    side = json.loads(cache.read_text()) if reuse and cache.is_file() else {}
    if "ff" not in side:
        from ..sim.corners import gate_corners
        log("decision flip-flop: skew sweep at the gate corners")
        side["ff"] = {c.tag: run_ff(c) for c in gate_corners()}
        atomic_write(cache, json.dumps(side))
    if "headroom" not in side:
        log("starve headroom at the MID trip crossing: nominal and the slow corner")
        side["headroom"] = {c.tag: {ld: run_curve(c, ld, line_include(), at_mid=True) for ld in LOADS_F}
                            for c in (nominal(), slow_corner())}
        atomic_write(cache, json.dumps(side))
    if "settle" not in side:
        log("bias settling after the MSB step at nominal")
        side["settle"] = settle_figures(cvs, locks[BAND_BITS[1]], line_include())
        atomic_write(cache, json.dumps(side))
    if "reset" not in side:
        log("line reset at nominal")
        side["reset"] = run_reset(nominal(), (5.0, 10.0, 20.0, 40.0), line_include())
        atomic_write(cache, json.dumps(side))
    resolve = 1e12 / bands.lo_range()[1]        # the decision is read one LO period later, at the top LO
    ff = {tag: ff_figures(rows, resolve) for tag, rows in side["ff"].items()}
    by_tag = {c.tag: c for c in curve_points()}
    hr = {(tag, ld): Curve.from_rows(tag, ld, by_tag[tag].vdd, rows)
          for tag, loads in side["headroom"].items() for ld, rows in loads.items()}
    ff_nom = ff[nominal().tag]
    setups = [f["setup_ps"] for f in ff.values()]
    # decision error on the span: the sweep step, the widest window still unresolved one 2 GHz period after
    # the edge, and the setup-time spread over the corners (its centre is a designed-in offset)
    window = ff_nom["step_ps"] + max(f["unresolved_ps"] for f in ff.values()) + (max(setups) - min(setups))
    res = {(bits, b): residuals(locks[bits], cvs, b, window) for bits in BAND_BITS for b in SAR_BITS}
    return {"cvs": cvs, "locks": locks, "ff": ff, "window_ps": window, "reset": side["reset"], "res": res,
            "settle": side["settle"],
            "trim": trim_figures(cvs, locks, res, hr), "triode": triode_figures(hr), "resid": residual_figures(locks, res, window),
            "drift": drift_figures(cvs), "no_lo": no_lo_figures(cvs, locks[BAND_BITS[0]], SAR_BITS[1])}


def hand_budget(r: dict) -> dict:
    """(e) calibration time, (g) power, area and pins from the hand formulas and the measured curves."""
    nom = nominal()
    reset = max(x["reset_ns"] for x in r["reset"] if x["reset_ns"] is not None) * 1e-9
    m_max = max(k.m for ls in r["locks"].values() for k in ls)
    m_bits = math.ceil(math.log2(m_max + 1)) + 1
    f_lo, f_hi = bands.lo_range()
    full_scale = max(t[f"dac_{bits}"]["hi_ua"] for t in r["trim"] for bits in BAND_BITS)
    design = r["cvs"][(nom.tag, "gate")]
    idd = {s: design.at("idd_ua", design.current_for_tap(tau) or design.i_cap())
           for s, tau in enumerate(TARGETS_PS)}
    return {"time_us": {b: {f"{f / 1e9:g} GHz": cal_time(b, f, m_max, reset) * 1e6 for f in (f_lo, f_hi)}
                        for b in SAR_BITS},
            "reset_ns": reset * 1e9, "m_max": m_max, "m_bits": m_bits,
            "lo_current_ua": {f"{f / 1e9:g} GHz": lo_current(f, nom.vdd) * 1e6 for f in (f_lo, f_hi)},
            "line_bias_ua": idd, "line_bias_hand_ua": {s: 2 * (design.current_for_tap(tau) or design.i_cap())
                                                       for s, tau in enumerate(TARGETS_PS)}, "area": {b: area_um2(b, m_bits, full_scale) for b in SAR_BITS},
            "dac_full_scale_ua": full_scale,
            "pins": {f"{bits} band bits": bits + 1 for bits in BAND_BITS}}


# -------------------------------------------------------------------------------------------- the report
def pct(x: float | None) -> str:
    return "-" if x is None else f"{x * 100:+.1f} %"


def num(x: float | None, fmt: str = ".1f") -> str:
    return "-" if x is None else format(x, fmt)


def md_locks(locks: dict) -> list[str]:
    out = ["## Lock table: N cells of the line span m LO half-periods; rho = held/locked current (design curve)", ""]
    for bits, ls in locks.items():
        out += [f"Band bits {bits} (band quantisation +-{bands.band_error(bits) * 100:.1f} %):", "",
                "| setting | band (GHz) | m | N | lock at centre (ps) | rho | worst lock error over band |",
                "|---|---|---|---|---|---|---|"]
        for k in ls:
            fc = math.sqrt(k.band[0] * k.band[1])
            out.append(f"| {k.setting} ({TARGETS_PS[k.setting]:g} ps) | {k.band[0] / 1e9:.3f}-{k.band[1] / 1e9:.3f} | "
                       f"{k.m} | {k.cells} | {k.tau_lock_ps(fc):.1f} | {k.rho:.3f} | {pct(k.band_err)} |")
        out.append("")
    return out


def md_trim(trim: list[dict], triode: list[dict]) -> list[str]:
    out = ["## (a) Tap delay vs trim current over full_plan() (51 points), in place", "",
           f"Trim current to reach the target exactly (DAC compliance: diode node <= VDD - {V_COMPLIANCE} V); "
           f"slow corner = {slow_corner()} at the largest lock current its bands need:", "",
           "| setting | load | I min..max (uA) | max at | unreachable points | slow: fastest tap at compliance (at 1.28 mA) (ps) | "
           "slow: I top (uA) | starve headroom V(xn0)-Vdsat at the MID trip (V) | DAC headroom VDD-V(NBD) (V, need >= 0.30) |",
           "|---|---|---|---|---|---|---|---|---|"]
    for t in trim:
        for load in LOADS_F:
            d = t[load]
            out.append(f"| {t['setting']} ({t['target_ps']:g}) | {load} | {num(d['i_min_ua'])}..{num(d['i_max_ua'])} | "
                       f"{d['i_max_corner'] or '-'} | {len(d['unreachable'])} | {d['slow_tap_floor_ps']:.1f} ({d['slow_tap_at_max_ps']:.1f}) | "
                       f"{d['slow_i_top_ua']:.0f} | {d['slow_starve_headroom_v']:+.3f} | {d['slow_dac_headroom_v']:.2f} |")
    out += ["", "Starve nfet (MNS0 of cell 2) at the instant MID falls through the stage-2 trip point (0.6 VDD): "
            "above this trim current it is in triode, and the current no longer sets the delay:", "",
            "| corner | load | triode above (uA) | tap there (ps) |", "|---|---|---|---|"]
    out += [f"| {x['corner']} | {x['load']} | {num(x['i_ua'], '.0f')} | {num(x['tap_ps'])} |" for x in triode]
    out += ["", "DAC range the locks need (both loads, band ends) and the worst tap step per LSB (measured at the held "
            "code; hand: -dln(tap)/dln(I) x LSB / I_lo at nominal). Hand ratio: (tap spread at a fixed current x band "
            "range)^(1/slope) at nominal, a constant slope; the measured range is wider where the slow corners "
            "approach the line's floor (the slope flattens there); '-': slope under 0.2.", "",
            "| setting | DAC lo..hi (uA), 2 / 3 band bits | ratio (hand) | unreachable | step B=5 | B=6 | B=7 |",
            "|---|---|---|---|---|---|---|"]
    for t in trim:
        d2, d3 = t[f"dac_{BAND_BITS[0]}"], t[f"dac_{BAND_BITS[1]}"]
        steps = " | ".join(f"{pct(t['step'][b]['measured'])} (hand {pct(t['step'][b]['hand'])})" for b in SAR_BITS)
        out.append(f"| {t['setting']} | {d2['lo_ua']:.1f}..{d2['hi_ua']:.0f} / {d3['lo_ua']:.1f}..{d3['hi_ua']:.0f} | "
                   f"{d2['ratio']:.1f} ({num(d2['hand_ratio'])}) / {d3['ratio']:.1f} ({num(d3['hand_ratio'])}) | {d2['unreachable']} / {d3['unreachable']} | {steps} |")
    return out + [""]


def md_resid(resid: list[dict], window: float) -> list[str]:
    out = ["## (b) Residual after calibration (Python SAR on the measured curves)", "",
           f"Decision offset +-{window / 2:.1f} ps on the span (1 ps step + window unresolved after 0.5 ns + setup "
           "spread over the gate corners, (d)). Total = held tap vs target (limit +-30 %); cal = held tap vs the lock's own value on the "
           "design curve (allocation +-30 % minus the band quantisation).", "",
           "| band bits | B | setting | total worst | at | margin | hand | cal worst | allocation | margin | railed code | "
           "cal worst, code not railed |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in resid:
        out.append(f"| {r['band_bits']} | {r['sar_bits']} | {r['setting']} | {pct(r['total'])} | {r['total_at']} | "
                   f"{pct(r['total_margin'])} | {pct(r['hand_total'])} | {pct(r['cal'])} | {pct(r['cal_alloc'])} | "
                   f"{pct(r['cal_margin'])} | {r['railed']}/{r['points']} | {pct(r['cal_unrailed'])} |")
    return out + [""]


def md_drift(drift: list[dict]) -> list[str]:
    moves = list(dict.fromkeys(d["what"] for d in drift))
    out = ["## (c) Drift with the code held (route load; trim current held exactly, DAC reference ideal)", "",
           "Tap change after calibrating exactly to the target at the row's point; in brackets the hand figure "
           "(tt only: ln(tap) slope of the other step on the same axis, applied linearly).", "",
           "| setting | calibrated at | " + " | ".join(moves) + " |", "|---|---|" + "---|" * len(moves)]
    for key in dict.fromkeys((d["setting"], d["cal_at"]) for d in drift):
        cells = {d["what"]: d for d in drift if (d["setting"], d["cal_at"]) == key}
        row = [pct(cells[m]["drift"]) + (f" ({pct(cells[m]['hand'])})" if "hand" in cells[m] else "")
               if m in cells else "-" for m in moves]
        out.append(f"| {key[0]} | {key[1]} | " + " | ".join(row) + " |")
    missing = [s for s in range(len(TARGETS_PS)) if s not in {d["setting"] for d in drift}]
    if missing:
        out += ["", f"Setting(s) {missing}: the target is beyond the route-loaded line at the calibration points "
                "(its floor, (a)), so there is nothing to hold."]
    return out + [""]


def md_ff(ff: dict) -> list[str]:
    out = ["## (d) Decision flip-flop (kit devices, TG master-slave), data edge vs clock edge, 1 ps steps", "",
           "The flip point is deterministic here (no noise): the decision resolves the skew to the 1 ps step. "
           "Its setup time is a systematic offset of the lock (its spread over corners is not calibrated out).", "",
           f"| corner | flips at skew (setup, ps) | clock-to-Q far (ps) | window slowed > {SLOWED_PS:g} ps (ps) | "
           "hand (ps) | unresolved after one 2 GHz period (ps) | tau_m from the slope (ps) | hand tau_m = C/gm (ps) | "
           "worst clock-to-Q (ps) |", "|---|---|---|---|---|---|---|---|---|"]
    for tag, f in ff.items():
        out.append(f"| {tag} | {f['setup_ps']:+.1f} | {f['tcq_ps']:.1f} | {f['window_ps']:.0f} | "
                   f"{f['hand_window_ps']:.1f} | {f['unresolved_ps']:.0f} | {num(f['tau_m_ps'])} | "
                   f"{f['hand_tau_m_ps']:.1f} | {f['tcq_max_ps']:.1f} |")
    return out + [""]


def md_hand(h: dict, no_lo: list[dict], settle: list[dict]) -> list[str]:
    out = ["## (e) Calibration time (hand: B x (0.44 us filter settling + one launch: <= 1 LO period to the launch "
           f"edge + m_max = {h['m_max']} half-periods + line reset {h['reset_ns']:.1f} ns, measured at nominal at the "
           "lowest trim current that resets within 30 ns, 10 uA; 5 uA takes longer))", "",
           "| B | " + " | ".join(h["time_us"][SAR_BITS[0]]) + " |", "|---|---|---|"]
    for b, t in h["time_us"].items():
        out.append(f"| {b} | " + " | ".join(f"{v:.2f} us" for v in t.values()) + " |")
    out += ["", "No behavioural-SAR transient was run: the SAR is Python on the measured curves (b). Bias settling "
            "measured instead (transient at nominal, route load, line idle, kit filter RF/MCN): the trim current "
            "steps from the DAC bottom to mid-scale (the MSB decision, 3 band bits) and NB must come within half a "
            "B=7 LSB:", "", "| setting | step (uA) | half LSB on NB (mV) | settling (us) | hand (us) |", "|---|---|---|---|---|"]
    out += [f"| {s['setting']} | {s['from_ua']:.0f} -> {s['to_ua']:.0f} | {s['half_lsb_mv']:.2f} | {s['settle_us']:.2f} | "
            f"{s['hand_us']:.2f} |" for s in settle]
    out += ["", "## (f) No LO: the SAR holds its reset code (target on the design curve) and READY stays low", "",
            "| setting | reset code (B=6) | I (uA) | tap error min (at) | max (at) |", "|---|---|---|---|---|"]
    for n in no_lo:
        out.append(f"| {n['setting']} | {n['code']} | {n['i_ua']:.1f} | {pct(n['min'])} ({n['min_at']}) | "
                   f"{pct(n['max'])} ({n['max_at']}) |")
    out += ["", "READY rises only when the SAR has run its B decisions; with no LO the SAR gets no clock, so READY "
            "stays low and the reset code above is held (the taps are those of an untrimmed fixed current). No "
            "watchdog: telling 'no LO' from 'slow LO' needs a second time base (the line as a ring could be one).",
            "Disabled (EN low) with the LO running: the SAR, latches, counters and the LO receiver sit behind the "
            "existing header MPH, so with VDDS off the LO toggles only gate inputs (charge from the LO source, not "
            f"VDD): 0 uA added (hand). Were the LO receiver on the always-on rail: 30 fF x VDD x 2 GHz = "
            f"{30e-15 * nominal().vdd * 2e9 * 1e6:.0f} uA against the 1 uA limit, so it must be gated.", "",
            "## (g) Power, area, pins (hand)", "",
            "LO-clocked logic during calibration (C V f, C = 65 fF): " +
            ", ".join(f"{k}: {v:.0f} uA" for k, v in h["lo_current_ua"].items()) +
            "; after calibration the divider is stopped: 0 dynamic.",
            "Trimmed line bias at nominal (measured supply current of the diode + mirror branch at the target "
            "current, gate load; hand 2 x I_trim: diode + PB mirror): " +
            ", ".join(f"setting {s}: {v:.0f} uA (hand {h['line_bias_hand_ua'][s]:.0f})" for s, v in h["line_bias_ua"].items()) + ".",
            f"DAC full scale {h['dac_full_scale_ua']:.0f} uA; M counter {h['m_bits']} bits.", "",
            "| B | DAC (um2) | logic (um2) | total (mm2) |", "|---|---|---|---|"]
    for b, a in h["area"].items():
        out.append(f"| {b} | {a['dac_um2']:.0f} | {a['logic_um2']:.0f} | {a['total_um2'] / 1e6:.4f} |")
    out += ["", "Pins added: " + ", ".join(f"{k}: {v} (band pins + READY)" for k, v in h["pins"].items()) + ".", ""]
    return out


IDEAL = ["trim current: an ideal DC source per point into the kit diode (no DAC devices, no DAC drift)",
         "launch edge: ideal 30 ps ramp at the line input (the mux NAND/INV and the launch replica not simulated)",
         "tap loads: ideal capacitors (23 fF, 23 + 35 fF)",
         "SAR, lock table, rho ratio: Python on the measured curves (rho applied exactly)",
         "flip-flop bench: ideal ramps shaped by two kit inverters; no device noise"]


def write_report(r: dict) -> None:
    h = hand_budget(r)
    lines = ["# Timing core B: calibrate-and-hold (issue 12)", "",
             "Generated by `python -m qushape.arch.calhold`. Ideal parts: " + "; ".join(IDEAL) + ".", ""]
    lines += md_summary(r, h) + md_notes(r) + md_locks(r["locks"]) + md_trim(r["trim"], r["triode"]) + md_resid(r["resid"], r["window_ps"])
    lines += md_drift(r["drift"]) + md_ff(r["ff"]) + md_hand(h, r["no_lo"], r["settle"])
    out = project_root() / "reports" / "arch"
    atomic_write(out / f"{NAME}.md", "\n".join(lines) + "\n")
    data = {"ideal": IDEAL, "window_ps": r["window_ps"], "trim": r["trim"], "triode": r["triode"], "residual": r["resid"],
            "drift": r["drift"], "ff": r["ff"], "no_lo": r["no_lo"], "hand": h, "reset": r["reset"],
            "settle": r["settle"],
            "locks": {str(b): [dataclasses.asdict(k) for k in ls] for b, ls in r["locks"].items()},
            "curves": {f"{k[0]} {k[1]}": {"i_ua": c.i_ua.tolist(), "tap_ps": c.tap_ps.tolist()}
                       for k, c in r["cvs"].items()}}
    atomic_write(out / f"{NAME}.json", json.dumps(data, indent=1, default=str))


def main(argv=None) -> int:
    def args(ap):
        ap.add_argument("--reuse", action="store_true", help="reuse the cached bench results in build/arch/calhold")
    return study_main(f"python -m qushape.arch.{NAME}", __doc__, args, _run, argv)


def _run(a) -> None:
    write_report(run_all(a.jobs, a.reuse))
    log(f"wrote reports/arch/{NAME}.md and .json")



def summary_rows(r: dict, h: dict) -> list[tuple]:
    """(figure, where, measured, hand, allocation, margin) of the headline figures."""
    slow, rows = slow_corner(), []
    for t in r["trim"]:
        d = t["route"]
        tol = t["target_ps"] * (1 + SPEC_TOL)
        rows.append((f"(a) fastest tap, setting {t['setting']}, route load", str(slow),
                     f"{d['slow_tap_floor_ps']:.0f} ps", "-", f"<= {tol:.0f} ps (+30 %)",
                     f"{tol - d['slow_tap_floor_ps']:+.0f} ps"))
    for t in r["trim"]:
        d = t[f"dac_{BAND_BITS[1]}"]
        rows.append((f"(a) trim range, setting {t['setting']}", f"plan, 2 loads, {BAND_BITS[1]} band bits",
                     f"{d['ratio']:.1f}x ({d['lo_ua']:.0f}-{d['hi_ua']:.0f} uA)",
                     "-" if d["hand_ratio"] is None else f"{d['hand_ratio']:.1f}x", "-", "-"))
    for t in r["trim"]:
        d = t["route"]
        rows.append((f"(a) starve headroom at I top, setting {t['setting']}", f"{slow} route",
                     f"{d['slow_starve_headroom_v']:+.2f} V", "-", ">= 0 V (saturation)",
                     f"{d['slow_starve_headroom_v']:+.2f} V"))
    for x in r["resid"]:
        if x["band_bits"] == BAND_BITS[1] and x["sar_bits"] in (6, 7):
            rows.append((f"(b) residual, setting {x['setting']}, B={x['sar_bits']}, {x['band_bits']} band bits",
                         x["cal_at"], f"cal {pct(x['cal'])} (unrailed {pct(x['cal_unrailed'])})",
                         pct(x["hand_total"]) + " total", f"+-{x['cal_alloc'] * 100:.1f} %",
                         pct(x["cal_margin"])))
    nom = nominal().tag
    for d in r["drift"]:
        if d["cal_at"] == nom and d["setting"] in (1, 3):
            rows.append((f"(c) drift, setting {d['setting']}, {d['what']}", nom, pct(d["drift"]),
                         pct(d.get("hand")), "-", "-"))
    f = r["ff"][nom]
    setups = [x["setup_ps"] for x in r["ff"].values()]
    rows.append(("(d) decision flip point (setup)", "gate corners", f"{min(setups):+.1f}..{max(setups):+.1f} ps",
                 "-", "offset in (b)", "-"))
    rows.append(("(d) window slowed > 10 ps / unresolved in 0.5 ns", nom,
                 f"{f['window_ps']:.0f} / {f['unresolved_ps']:.0f} ps", f"{f['hand_window_ps']:.0f} ps", "-", "-"))
    st = max(r["settle"], key=lambda s: s["settle_us"])
    rows.append(("(e) bias settling, MSB step to half a B=7 LSB", f"{nominal()}, setting {st['setting']}",
                 f"{st['settle_us']:.2f} us", f"{st['hand_us']:.2f} us", "-", "-"))
    for b in (6, 7):
        t = h["time_us"][b]
        rows.append((f"(e) calibration time, B={b}", "0.5 / 2 GHz", "-",
                     " / ".join(f"{v:.2f} us" for v in t.values()), "-", "-"))
    for n in r["no_lo"]:
        rows.append((f"(f) no LO, reset code held, setting {n['setting']}", "plan, 2 loads",
                     f"{pct(n['min'])}..{pct(n['max'])}", "-", "+-30 %",
                     pct(SPEC_TOL - max(abs(n["min"]), abs(n["max"])))))
    for k, v in h["lo_current_ua"].items():
        rows.append(("(g) supply current during calibration (LO-clocked logic)", k, "-", f"{v:.0f} uA", "-", "-"))
    a = h["area"][7]
    rows.append(("(g) area, B=7", "hand", "-", f"{a['total_um2'] / 1e6:.4f} mm2", "0.1 mm2 whole shaper", "-"))
    rows.append(("(g) pins added", "-", "-", ", ".join(f"{v} ({k})" for k, v in h["pins"].items()), "-", "-"))
    return rows


def md_summary(r: dict, h: dict) -> list[str]:
    out = ["## Summary", "", "| figure | where | measured | hand | allocation | margin |", "|---|---|---|---|---|---|"]
    out += [f"| {' | '.join(row)} |" for row in summary_rows(r, h)]
    return out + [""]


def md_notes(r: dict) -> list[str]:
    """What the calibration removes, what it does not, and the candidate's weak points (numbers from r)."""
    route = {t["setting"]: t["route"] for t in r["trim"]}
    rho_max = max(k.rho for ls in r["locks"].values() for k in ls)
    vdd = [d for d in r["drift"] if d["cal_at"] == nominal().tag and d["axis"] == "vdd"]
    worst_v = max(vdd, key=lambda d: abs(d["drift"])) if vdd else None
    return [
        "## What is calibrated out, what is not", "",
        "Calibrated out (at the moment of calibration): FET corner, temperature and supply; the res_high_po/MIM "
        "corner (with a trim current the hh/ll points equal their typ points: no resistor sets the line current); "
        "the in-place tap load and the extraction slow-down of the line; line-to-line mismatch (each selected line "
        "is trimmed in place).", "",
        "Not calibrated out: (1) drift after the hold, (c): T and above all VDD with the current held"
        + (f" (worst {pct(worst_v['drift'])} at {worst_v['what']}, setting {worst_v['setting']})" if worst_v else "")
        + "; (2) the trim DAC reference's own T/V drift (ideal here; it adds x |dln tap/dln I| ~ 0.6-0.9); "
        "(3) the LO's place inside its band and the (m, N) rounding, and the open-loop ratio rho that moves the "
        f"lock onto the target (up to {rho_max:.1f}x for 80 ps at the low LO), whose PVT dependence is the 'cal' "
        "column of (b); (4) targets the line cannot reach (its floor, (a)): the code rails; (5) the decision "
        "flip-flop's setup-time spread over corners, the launch/sample replica mismatch (not simulated) and the LO "
        "duty cycle when m is odd; (6) the first cell (IN->T0) against the mean interval (in the curves); "
        "(7) everything after the taps: mux, D drivers (docs 4.2), DAC, mixer; (8) jitter and interval "
        "unevenness (only the N-cell sum is locked); (9) DAC DNL and rho-mirror mismatch (not simulated).", "",
        "## Weak points", "",
        f"* The line's floor: with the route load the fastest tap at {slow_corner()} is "
        f"{route[0]['slow_tap_floor_ps']:.0f} ps (80 ps target, 104 ps limit) and the starve nfet is in triode "
        f"there ({route[0]['slow_starve_headroom_v']:+.2f} V): above " + "/".join(
            f"{x['i_ua']:.0f}" for x in r["triode"] if x["i_ua"] is not None) + " uA (" + ", ".join(
            f"{x['corner']} {x['load']}" for x in r["triode"] if x["i_ua"] is not None) +
        ") the current no longer sets the delay. "
        "No trim reaches 80 ps in place at the slow corners, and 120 ps fails at some; the cell (stage 2 and the "
        "MN0 switch, or a tap buffer) must get faster before any calibration helps those settings.",
        "* Lock granularity: N <= 6 cells and whole LO half-periods give lock points 10-25 % apart, and the short "
        "taps at the low LO need m/(2 N f) far above the target, so an open-loop ratio rho carries part of the "
        "correction exactly where the line is least linear in 1/I.",
        "* Held current vs supply: the calibration holds a current, not a delay; the tap then follows VDD as an "
        "open-loop starved cell does (c).",
        "* Wide trim range (5-14x per setting): a linear binary DAC needs 7 bits for ~3-5 % steps at its low end, "
        "and a ~1 mA full scale for setting 0.",
        "* It depends on the user and the LO: a valid LO in the band the pins name at EN and at every select "
        "change; no LO leaves READY low and the untrimmed reset code (f); 2.3-3.2 us per calibration (filter "
        "settling), taps invalid meanwhile; the M counter and LO receiver must toggle at 2 GHz at ss/-40 C/1.62 V "
        "(the kit-device flip-flop here has ~150-200 ps clock-to-Q: a TSPC first stage would be needed).", ""]


if __name__ == "__main__":
    sys.exit(main())
