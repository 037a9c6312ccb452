"""Timing-core candidate: a delay-locked loop on the LO (issue 12).

A replica of the present line (``delay_cell`` x N on the control voltage VC) is launched on an LO-derived
edge REF and compared with the edge R that comes M LO periods later, each through a matched launch cell, so
the loop sets N * tap = M * T_LO.  A charge pump into the loop MIM holds VC; the output line takes VC
through the ctbv_bias NB filter (``ngspice/arch_dll.spice``: ``dll_bias``).  Ideal in the benches: the
supply, the LO-derived REF/R edges (the squarer/divider/counter is another helper's), the trigger edge,
and the phase detector + charge pump (one B-source: Icp * REF * (R' - D), with an UP/DN mismatch pulse).

``python -m qushape.arch.dll [--jobs 1]`` runs the benches and writes reports/arch/dll.md and .json.
"""
from __future__ import annotations

import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import QushapeError, project_root
from . import study_main
from ..gates import limits
from ..sim.corners import Corner, full_plan, gate_corners, nominal, supplies, temps
from ..sim.line_alone import schematic_subckts
from ..sim.runner import run_bench, run_parallel
from ..sim.tapdelay import netlist
from ..tools import atomic_write, build_dir
from .bands import band_error, band_ratio, lo_range

# ------------------------------------------------------------------ design choices (hand)
N_MAX = 24              # replica cells (a tap mux picks cell N): the 80 ps setting in the lowest band needs 21-23
C_LOOP = 2e-12          # loop MIM, 2 fF/um2 -> 1000 um2
I_CP = 100e-6           # charge-pump current (loop gain per compare 0.002-0.3 over the 2-bit table at tt)
CP_MISMATCH = 0.10      # UP/DN mismatch assumed for the PFD reset pulse
T_RESET = 100e-12       # PFD reset (both-on) pulse
T_CMP_AIM = 32e-9       # compare period aimed at: REF = LO / K, K a power of two per band
T_PRESET = 20e-9        # start-up: VC held at VDD this long after EN (dll_bias MPRE)
C_GATE = 23e-15         # mux/drive gate load on every tap
C_ROUTE = (0.0, 35e-15)  # route on a main-line tap: none (schematic) and the extraction's worst
C_REPLICA = C_GATE + 29.5e-15  # replica tap's design load: gate + the middle of the 24-35 fF route range
MIM_F_PER_UM2 = 2e-15
JITTER_LINE_PS = 0.78   # the line's own random jitter today (tt 125 C 1.62 V, setting 3)
PD_CP_AREA_UM2 = 400.0  # PFD (2 DFF + NAND) + CP (4 devices + bias) + REF/R counter, hand
DELAY_CELL_AREA_UM2 = 3027.0 / 7  # ctbv_line layout (7 cells in a guard ring, docs/layout-blocks.md)
C_PD_CP_SWITCHED = 60e-15  # PFD + CP + counter switched C per compare, hand
C_OX = 8.4e-15          # gate oxide F/um2 (tox 4.1 nm), hand
C_GATE_CELL = C_OX * (32 * 0.3 + 10 * 0.3)   # a delay_cell's NB gate area (MNS0 + MNS1)
C_MCN = C_OX * 2 * 5.5 * 15.5                # the NB filter's MOS cap (ctbv_bias MCN)


def targets_s() -> list:
    return [t * 1e-12 for t in limits("tap_delay")["target"]]


# ------------------------------------------------------------------ band table
def band_edges(bits: int) -> list:
    """[(f_lo, f_hi)] of the 2**bits equal-ratio LO bands."""
    lo, _ = lo_range()
    r = band_ratio(bits)
    return [(lo * r ** i, lo * r ** (i + 1)) for i in range(2 ** bits)]


def best_mn(tap: float, t_mid: float, n_max: int = N_MAX, tol: float = 0.025) -> tuple:
    """(M, N), N <= n_max, with M * t_mid / N near ``tap``: the fewest replica cells whose integer error is
    within ``tol`` (a shorter replica burns less and locks a shorter M*T_LO), else the nearest."""
    if tap <= 0 or t_mid <= 0:
        raise QushapeError("tap and LO period must be positive")
    cands = [(n, max(1, round(tap * n / t_mid))) for n in range(1, n_max + 1)]
    errs = [(abs(m * t_mid / n / tap - 1), n, m) for n, m in cands]
    ok = [e for e in errs if e[0] <= tol]
    _, n, m = ok[0] if ok else min(errs)
    return m, n


def compare_divider(f_lo: float, f_hi: float) -> int:
    """K of REF = LO / K: the power of two nearest T_CMP_AIM at the band's geometric middle."""
    return 2 ** round(math.log2(T_CMP_AIM * math.sqrt(f_lo * f_hi)))


def mn_table(bits: int) -> list:
    """Per setting and band: M, N, the divider K, the tap at the band's ends and its worst error
    (band + integer quantisation; a tap proportional to T_LO errs most at the band ends)."""
    rows = []
    for s, tap in enumerate(targets_s()):
        for b, (f_lo, f_hi) in enumerate(band_edges(bits)):
            t_mid = 0.5 * (1 / f_lo + 1 / f_hi)     # equal error at both ends
            m, n = best_mn(tap, t_mid)
            ends = (m / (n * f_lo), m / (n * f_hi))
            rows.append({"setting": s, "band": b, "f_lo_ghz": f_lo / 1e9, "f_hi_ghz": f_hi / 1e9, "M": m, "N": n,
                         "K": compare_divider(f_lo, f_hi), "tap_mid_ps": m * t_mid / n * 1e12,
                         "quant_pct": (m * t_mid / n / tap - 1) * 100,
                         "err_lo_pct": (ends[0] / tap - 1) * 100, "err_hi_pct": (ends[1] / tap - 1) * 100})
    return rows


def table_worst(rows: list) -> float:
    """Worst |error| (%) of a (M, N) table over settings, bands and band ends."""
    return max(max(abs(r["err_lo_pct"]), abs(r["err_hi_pct"])) for r in rows)


# ------------------------------------------------------------------ loop hand figures
def c_control(n_rep: int, n_main: int = 7) -> float:
    """C the charge pump sees below the NB filter's pole (~4 MHz, the loop runs far below it): the loop MIM,
    the filter's MOS cap, the NB gates of the replica (launch + N + dummy + R path 2) and of one output line."""
    return C_LOOP + C_MCN + (n_rep + 4 + n_main) * C_GATE_CELL


def loop_gain(icp: float, c: float, k_dl: float) -> float:
    """Per-compare loop gain g = Icp * K_DL / C: a replica error dt leaves Icp*dt on C, which moves the
    replica by K_DL * Icp * dt / C (K_DL = |d(N*tap)/dVC|, s/V)."""
    return icp * k_dl / c


def loop_bandwidth(icp: float, c: float, k_dl: float, f_cmp: float) -> float:
    """-3 dB bandwidth (Hz) of the first-order sampled loop: f_cmp * -ln(1-g) / (2 pi)."""
    g = loop_gain(icp, c, k_dl)
    if not 0 < g < 1:
        raise QushapeError(f"loop gain per compare {g:.3g} outside (0, 1): the loop rings or does not lock")
    return f_cmp * -math.log(1 - g) / (2 * math.pi)


def tap_at(rows: list, vc: float) -> float | None:
    """Replica tap at VC, log-interpolated in the transfer rows; None below the slowest row (no edge)."""
    rows = sorted(rows, key=lambda r: r["vc"])
    if vc < rows[0]["vc"]:
        return None
    vc = min(vc, rows[-1]["vc"])
    k = next(i for i, r in enumerate(rows) if r["vc"] >= vc)
    if k == 0:
        return rows[0]["rep"]
    a, b = rows[k - 1], rows[k]
    f = (vc - a["vc"]) / (b["vc"] - a["vc"])
    return math.exp((1 - f) * math.log(a["rep"]) + f * math.log(b["rep"]))


def lock_model(rows: list, m_t: float, n: int, half: float, icp: float, c: float, v0: float,
               tol: float = 0.005, max_cmp: int = 5000) -> int | None:
    """Compares from VC = v0 until the replica error stays within tol of M*T_LO: the sampled loop
    V += Icp * err / C on the measured transfer (err = N*tap - M*T, clipped to REF's high half)."""
    v, inside = v0, 0
    for k in range(max_cmp):
        tap = tap_at(rows, v)
        err = (half - m_t) if tap is None else max(min(n * tap - m_t, half - m_t), -m_t)
        inside = inside + 1 if abs(err) <= tol * m_t else 0
        if inside == 3:
            return k - 2
        v += icp * err / c
    return None


def ripple_jitter(ripple_v: float, dtap_dv: float, n_int: int = 5) -> float:
    """Deterministic T0->T5 spread (s pp) from a VC ripple: n_int taps * ripple * |d tap/dV|."""
    return n_int * ripple_v * abs(dtap_dv)


def mim_area_um2(c: float) -> float:
    return c / MIM_F_PER_UM2


def dyn_power(c_sw: float, vdd: float, f: float) -> float:
    """C*V^2*f (W); the current from the supply is C*V*f."""
    return c_sw * vdd * vdd * f


# ------------------------------------------------------------------ benches
@dataclass(frozen=True)
class Loop:
    """One bench loop: setting target, LO frequency, (M, N), divider K, Icp and the main-line loads."""
    tap: float
    f_lo: float
    m: int
    n: int
    k: int
    icp: float = I_CP
    mains: tuple = tuple(C_GATE + r for r in C_ROUTE)
    mismatch: float = CP_MISMATCH

    @property
    def t_lo(self) -> float:
        return 1 / self.f_lo

    @property
    def t_cmp(self) -> float:
        return self.k * self.t_lo

    @property
    def aim(self) -> float:
        return self.m * self.t_lo / self.n


def loop_for(setting: int, f_lo: float, bits: int = 2, **kw) -> Loop:
    """The table's (M, N, K) for the band holding f_lo."""
    rows = [r for r in mn_table(bits) if r["setting"] == setting and r["f_lo_ghz"] * 1e9 <= f_lo * (1 + 1e-9)
            and f_lo <= r["f_hi_ghz"] * 1e9 * (1 + 1e-9)]
    if not rows:
        raise QushapeError(f"LO {f_lo / 1e9:g} GHz outside the LO range")
    r = rows[-1]
    return Loop(targets_s()[setting], f_lo, r["M"], r["N"], r["K"], **kw)


def line_subckts() -> Path:
    """ctbv_line + delay_cell subckts from the xschem netlist, into build/arch_dll/."""
    out = build_dir("arch_dll") / "line.spice"
    # xschem writes the top cell as a comment (**.subckt/**.ends): uncomment its end
    text = schematic_subckts(netlist("ctbv_line")).replace("**.ends", ".ends")
    if not out.exists() or out.read_text() != text:
        atomic_write(out, text)
    return out


EDGE = 30e-12           # ideal edges of the LO-derived REF/R and of the trigger


def _cont(words: list, per_line: int = 8) -> str:
    """A long PWL value list split over SPICE continuation lines."""
    return "\n+ ".join(" ".join(words[i:i + per_line]) for i in range(0, len(words), per_line))


def pwl_pulses(rises: list, width: float, high: str = "{vdd}", hold_last: bool = False) -> str:
    """PWL of pulses rising at ``rises`` (s), ``width`` long; hold_last: the last one never falls."""
    pts = ["0", "0"]
    for i, t in enumerate(rises):
        pts += [f"{t:.6g}", "0", f"{t + EDGE:.6g}", high]
        if not (hold_last and i == len(rises) - 1):
            pts += [f"{t + width:.6g}", high, f"{t + width + EDGE:.6g}", "0"]
    return "PWL(" + _cont(pts) + ")"


def pwl_steps(values: list, step: float, slew: float = 100e-12) -> str:
    """PWL staircase: values[k] from k*step (ramped over ``slew``) to (k+1)*step."""
    pts = ["0", f"{values[0]:.6g}"]
    for k, v in enumerate(values[1:], 1):
        pts += [f"{k * step:.6g}", f"{values[k - 1]:.6g}", f"{k * step + slew:.6g}", f"{v:.6g}"]
    return "PWL(" + _cont(pts) + ")"


def replica_netlist(tag: str, n: int, vc: str, pbr: str, ref: str, rr: str | None) -> list:
    """Launch cell + n cells + dummy from ``ref``, and (rr given) the R path: launch cell + dummy,
    every cell output carrying the replica design load.  Nodes r<tag>_0..n, rp<tag>."""
    chain = [ref] + [f"r{tag}_{i}" for i in range(n + 1)] + [f"rdum{tag}"]
    out = [f"XR{tag}_{i} {a} {vc} {pbr} {b} vddr 0 delay_cell" for i, (a, b) in enumerate(zip(chain, chain[1:]))]
    loaded = chain[1:-1]
    if rr:
        out += [f"XRL{tag} {rr} {vc} {pbr} rp{tag} vddr 0 delay_cell",
                f"XRD{tag} rp{tag} {vc} {pbr} rpdum{tag} vddr 0 delay_cell"]
        loaded.append(f"rp{tag}")
    return out + [f"CR{tag}_{i} {b} 0 {C_REPLICA:g}" for i, b in enumerate(loaded)]


def mains_netlist(tag: str, nb: str, pb: str, loads: tuple, trig: str = "trig") -> list:
    """One ctbv_line per tap load on (nb, pb), fed by ``trig``; taps t<tag>m<j>_0..5."""
    out = []
    for j, c in enumerate(loads):
        taps = [f"t{tag}m{j}_{i}" for i in range(6)]
        out.append(f"XM{tag}_{j} {trig} {nb} {pb} {' '.join(taps)} vddm 0 ctbv_line")
        out += [f"CM{tag}_{j}_{i} {t} 0 {c:g}" for i, t in enumerate(taps)]
    return out


def _level(node: str) -> str:
    """Smooth logic level 0..1 of a node (behavioural PD input)."""
    return f"(0.5+0.5*tanh((v({node})-{{vdd}}/2)/0.03))"


def pd_cp(tag: str, icp: float, mismatch: float, d: str) -> str:
    """Behavioural PFD + charge pump into vc<tag>: UP while R' is up and D not yet (replica slow), DN for
    the reverse, only inside REF's high half; output compliance 0.15 V from either rail; the PFD's
    reset pulse (rst<tag>, T_RESET after each R edge) adds mismatch*Icp of UP."""
    vc, e = f"vc{tag}", f"({_level(f'rp{tag}')}-{_level(d)})"
    up, dn = f"min(1,max(0,({{vdd}}-v({vc}))/0.15))", f"min(1,max(0,v({vc})/0.15))"
    return (f"BCP{tag} 0 {vc} I={icp:g}*{_level(f'ref{tag}')}*({e}>0 ? {e}*{up} : {e}*{dn})"
            f"+{mismatch * icp:g}*v(rst{tag})*{up}")


def deck_head(enb: str = "0", trig: str = "0") -> list:
    """Subckts, supplies (replica + bias on vddr, output lines on vddm), EN and the trigger."""
    return [f".include {line_subckts()}", f".include {project_root() / 'ngspice' / 'arch_dll.spice'}",
            "VVDDR vddr 0 {vdd}", "VVDDM vddm 0 {vdd}", f"VENB enb 0 {enb}", f"VTRIG trig 0 {trig}"]


def rising(t: np.ndarray, v: np.ndarray, level: float) -> np.ndarray:
    """Times (s) where v rises through level, linearly interpolated."""
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def first_in(edges: np.ndarray, t0: float, t1: float) -> float | None:
    sel = edges[(edges >= t0) & (edges < t1)]
    return float(sel[0]) if sel.size else None


def run_wave(bench: str, body: list, c: Corner, tstop: float, vecs: list, extra: str = "",
             tmax: float = 20e-12, pre: str = "") -> dict:
    """Transient to tstop; the vectors ``vecs`` written to wave.txt and returned by name (lower case)."""
    control = "\n".join(filter(None, [pre, f"tran {tmax / 4:g} {tstop:g} 0 {tmax:g}", "set wr_singlescale",
                                      "set wr_vecnames", f"wrdata wave.txt {' '.join(vecs)}"]))
    res = run_bench(bench, "\n".join(body) + "\n", control, c, extra=extra, outputs=("wave.txt",))["wave.txt"]
    return {k.lower(): v for k, v in res.items()}


def supply_avg(w: dict, src: str, t0: float, t1: float) -> float:
    """Average current (A, positive out of the supply) of source ``src`` over [t0, t1]."""
    t, i = w["time"], -w[f"i({src})"]
    m = (t >= t0) & (t <= t1)
    return float(np.trapezoid(i[m], t[m]) / (t[m][-1] - t[m][0]))


# ------------------------------------------------------------------ (a), (b): replica vs main line
N_XFER = 7                               # replica cells in the transfer bench (a tap = their mean)
XFER_STOP = 6e-9                         # one edge at 0.3 ns: taps up to ~650 ps are measured
MAIN_LOADS = (C_GATE, C_GATE + C_ROUTE[1])   # schematic, worst route
MATCHED = MAIN_LOADS + (C_REPLICA,)          # + the replica's own load (MC and the gate corners)


def xfer_vcs(c: Corner) -> list:
    """VC values of the transfer bench: 50 mV steps over 0.55-0.9 V where the 160-285 ps locks fall, then
    1.0, 1.2 V and VDD (the fast settings; between them the main/replica ratio is interpolated)."""
    return [round(v, 3) for v in np.arange(0.55, 0.901, 0.05)] + [1.0, 1.2, c.vdd]


def transfer(c: Corner, loads: tuple = MAIN_LOADS, extra: str = "", pre: str = "") -> list:
    """Replica tap and main-line taps at each forced VC, one copy of replica + lines per VC value, all on one
    edge (a staircase in time would need each line to reset between steps, ~0.5-1 ns a cell at low VC).
    VC and NBM are forced alike: the DC point of the loop (the RF filter carries no DC current).
    Rows {'vc', 'rep', 'main': [per MAIN_LOADS]} (s), for the VC values where every edge came."""
    vcs = xfer_vcs(c)
    body = deck_head(trig=f"PWL(0 0 0.3n 0 {0.3e-9 + EDGE:g} {{vdd}})")
    for g, vc in enumerate(vcs):
        body += [f"XBg{g} vcg{g} 0 vddr pbrg{g} nbmg{g} pbmg{g} vddr 0 dll_bias", f"VFCg{g} vcg{g} 0 {vc}",
                 f"VFNg{g} nbmg{g} 0 {vc}", *replica_netlist(f"g{g}", N_XFER, f"vcg{g}", f"pbrg{g}", "trig", None),
                 *mains_netlist(f"g{g}", f"nbmg{g}", f"pbmg{g}", loads)]
    names = lambda g: [f"v(rg{g}_0)", f"v(rg{g}_{N_XFER})"] + [f"v(tg{g}m{j}_{i})" for j in range(len(loads))
                                                               for i in (0, 5)]
    vecs = [v for g in range(len(vcs)) for v in names(g)]
    w = run_wave("dll_xfer", body, c, XFER_STOP, vecs, extra=extra, pre=pre)
    rows = []
    for g, vc in enumerate(vcs):
        e = {v: first_in(rising(w["time"], w[v], c.vdd / 2), 0.0, XFER_STOP) for v in names(g)}
        if None in e.values():
            continue
        rep = (e[f"v(rg{g}_{N_XFER})"] - e[f"v(rg{g}_0)"]) / N_XFER
        main = [(e[f"v(tg{g}m{j}_5)"] - e[f"v(tg{g}m{j}_0)"]) / 5 for j in range(len(loads))]
        rows.append({"vc": vc, "rep": rep, "main": main})
    if len(rows) < 3:
        raise QushapeError(f"transfer bench at {c}: fewer than 3 VC values with every edge")
    return rows


def lock_point(rows: list, aim: float) -> dict:
    """Where the replica tap equals ``aim`` (an ideal PD locks there): VC, the main taps (ratio to the
    replica interpolated in log(replica tap)), d(tap)/dVC of the replica; 'rail' when the replica cannot
    run that fast (the loop drives VC to the rail: the main taps are those at the highest VC)."""
    rows = sorted(rows, key=lambda r: r["rep"])
    if aim <= rows[0]["rep"]:
        r = rows[0]
        return {"vc": r["vc"], "main": r["main"], "rail": True, "dtap_dv": None}
    if aim >= rows[-1]["rep"]:
        raise QushapeError(f"aim {aim * 1e12:.1f} ps beyond the slowest replica tap of the VC grid")
    k = next(i for i, r in enumerate(rows) if r["rep"] >= aim)
    a, b = rows[k - 1], rows[k]
    f = (math.log(aim) - math.log(a["rep"])) / (math.log(b["rep"]) - math.log(a["rep"]))
    main = [aim * ((1 - f) * ma / a["rep"] + f * mb / b["rep"]) for ma, mb in zip(a["main"], b["main"])]
    return {"vc": a["vc"] + f * (b["vc"] - a["vc"]), "main": main, "rail": False,
            "dtap_dv": (b["rep"] - a["rep"]) / (b["vc"] - a["vc"])}


def cached(name: str, fn, *args, **kw):
    """fn(*args, **kw) stored as JSON in build/arch_dll/cache/<name>.json: a cut run resumes."""
    path = build_dir("arch_dll", "cache") / f"{name}.json"
    if path.is_file():
        return json.loads(path.read_text())
    val = fn(*args, **kw)
    atomic_write(path, json.dumps(val, default=float))
    return json.loads(path.read_text())


def sweep_transfer(corners: list, jobs: int = 1, loads: tuple = MAIN_LOADS, tag: str = "") -> list:
    """transfer() at each corner (cached per corner)."""
    return run_parallel([lambda c=c: cached(f"xfer{tag}_{c.tag}", transfer, c, loads, extra=tag) for c in corners],
                        f"transfer{tag}", jobs)


# ------------------------------------------------------------------ (c)-(h): the closed loop
def closed_loop(lp: Loop, c: Corner, tstop: float, extra: str, *, t_en: float = 0.0, enabled: bool = True,
                lo_stop: float | None = None, stuck_high: bool = False, trigs: tuple = (), vc0: float | None = None,
                preset: float = 0.0, tmax: float = 20e-12) -> dict:
    """The loop with behavioural PD/CP: EN rises at t_en (VC held at 0 before); REF every K LO periods
    from t_en + 2 ns, R' M LO periods later; the LO stops at lo_stop (stuck_high: REF stays high after its
    last edge and R never comes); trigs: trigger times of the output lines; vc0: start VC and NBM there;
    preset: how long PREB holds VC at VDD after EN (the start-up preset).
    Returns the waveforms and the REF and R edge times."""
    half = lp.k // 2 * lp.t_lo
    t_on = t_en + 2e-9
    rises = [t for t in np.arange(t_on, tstop, lp.t_cmp) if lo_stop is None or t < lo_stop]
    r_rises = [t + lp.m * lp.t_lo for t in rises][:len(rises) - (1 if stuck_high else 0)]
    enb = "{vdd}" if not enabled else (f"PWL(0 {{vdd}} {t_en:g} {{vdd}} {t_en + 1e-9:g} 0)" if t_en > 0 else "0")
    body = deck_head(enb, pwl_pulses(list(trigs), 3e-9) if trigs else "0") + [
        "XBa vca enb preb pbra nbma pbma vddr 0 dll_bias",
        "VPREB preb 0 " + (f"PWL(0 {{vdd}} {t_en:g} {{vdd}} {t_en + EDGE:g} 0 {t_en + preset:g} 0 "
                           f"{t_en + preset + EDGE:g} {{vdd}})" if preset else "{vdd}"), f"VREFa refa 0 {pwl_pulses(rises, half, hold_last=stuck_high)}",
        f"VRRa rra 0 {pwl_pulses(r_rises, half - lp.m * lp.t_lo)}",
        f"VRSTa rsta 0 {pwl_pulses(r_rises, T_RESET, high='1')}",
        *replica_netlist("a", lp.n, "vca", "pbra", "refa", "rra"), pd_cp("a", lp.icp, lp.mismatch, f"ra_{lp.n}"),
        *mains_netlist("a", "nbma", "pbma", lp.mains)]
    if vc0 is not None:
        body.append(f".ic v(vca)={vc0:.5g} v(nbma)={vc0:.5g}")
    vecs = ["v(vca)", "v(nbma)", f"v(ra_{lp.n})", "v(rpa)", "i(vvddr)", "i(vvddm)"] + \
        [f"v(tam{j}_{i})" for j in range(len(lp.mains)) for i in (0, 5)]
    w = run_wave("dll_loop", body, c, tstop, vecs, extra=extra, tmax=tmax)
    w["ref_rises"], w["r_rises"] = np.array(rises), np.array(r_rises)
    return w


def compare_errors(w: dict, lp: Loop, vdd: float) -> list:
    """(t_REF, D - R') per compare (s); None where D or R' did not come inside REF's high half."""
    half = lp.k // 2 * lp.t_lo
    d, r = (rising(w["time"], w[v], vdd / 2) for v in (f"v(ra_{lp.n})", "v(rpa)"))
    out = []
    for t in w["ref_rises"]:
        td, tr = first_in(d, t, t + half), first_in(r, t, t + half)
        out.append((float(t), None if td is None or tr is None else td - tr))
    return out


def lock_instant(errs: list, lp: Loop, tol: float = 0.005) -> float | None:
    """REF time of the first compare after which the replica error stays within tol of M*T_LO of its final
    value (the mean of the last three compares: the loop's static offset is reported apart)."""
    final = float(np.mean([e for _, e in errs[-3:] if e is not None] or [np.nan]))
    lim = tol * lp.m * lp.t_lo
    bad = [i for i, (_, e) in enumerate(errs) if e is None or not abs(e - final) <= lim]
    k = (bad[-1] + 1) if bad else 0
    return errs[k][0] if k < len(errs) - 3 else None


def line_intervals(w: dict, j: int, trigs: tuple, vdd: float, span: float = 3e-9) -> list:
    """T0 -> T5 interval (s) of main line j for each trigger."""
    t0, t5 = (rising(w["time"], w[f"v(tam{j}_{i})"], vdd / 2) for i in (0, 5))
    out = []
    for t in trigs:
        a, b = first_in(t0, t, t + span), first_in(t5, t, t + span)
        out.append(None if a is None or b is None else b - a)
    return out


def window(w: dict, vec: str, t0: float, t1: float) -> np.ndarray:
    m = (w["time"] >= t0) & (w["time"] <= t1)
    return w[vec][m]


# ------------------------------------------------------------------ benches -> figures
SEED = 7                 # Monte Carlo: run i draws with setseed SEED + i
MC_RUNS = 8
A_VT_MV_UM = 5.0         # nfet Pelgrom coefficient assumed for the hand mismatch figure (mV*um)
S_LOAD_PS_PER_FF = 0.8   # tap delay per fF of tap load (delay_cell note), hand
C_DIV_STAGE = 30e-15     # switched C of one LO divider stage (hand; the divider is another helper's)
C_SQUARER = 50e-15       # switched C of the LO squarer at f_LO (hand; another helper's)
MARGIN_TOL = limits("tap_delay")["tol_frac"]


def _dev(x: float, target: float) -> float:
    return (x / target - 1) * 100


def hot_fast() -> Corner:
    """ff FETs at the hot end and the high supply of the spec's conditions: the leakiest point."""
    return Corner("ff", nominal().rc, temps()[1], supplies()[1])


def figures_a(rows_by_corner: list, corners: list) -> dict:
    """Per setting: the main taps at lock (aim = target) over the plan, and with the band ends of the
    2- and 3-bit tables, against +-30 %."""
    out = {}
    for s, tap in enumerate(targets_s()):
        locks = [lock_point(rows, tap) for rows in rows_by_corner]
        per_load = []
        for j, cl in enumerate(MAIN_LOADS):
            devs = [_dev(lk["main"][j], tap) for lk in locks]
            lo, hi = int(np.argmin(devs)), int(np.argmax(devs))
            per_load.append({"load_ff": cl * 1e15, "min_pct": devs[lo], "min_at": str(corners[lo]),
                             "max_pct": devs[hi], "max_at": str(corners[hi]),
                             "hand_pct": S_LOAD_PS_PER_FF * (cl - C_REPLICA) * 1e15 / (tap * 1e12) * 100})
        bands = {}
        for bits in (2, 3):
            ends = [e for r in mn_table(bits) if r["setting"] == s for e in (r["err_lo_pct"], r["err_hi_pct"])]
            aims = (tap * (1 + min(ends) / 100), tap * (1 + max(ends) / 100))
            for j, cl in enumerate(MAIN_LOADS):
                devs = [_dev(lock_point(rows, a)["main"][j], tap) for rows in rows_by_corner for a in aims]
                bands[f"{bits}bit_{cl * 1e15:.0f}fF"] = {
                    "bits": bits, "load_ff": cl * 1e15, "min_pct": min(devs), "max_pct": max(devs),
                    "margin_pct": min(min(devs) + MARGIN_TOL * 100, MARGIN_TOL * 100 - max(devs))}
        out[s] = {"target_ps": tap * 1e12, "rails": [str(c) for c, lk in zip(corners, locks) if lk["rail"]],
                  "loads": per_load, "bands": bands,
                  "vc_range": [min(lk["vc"] for lk in locks), max(lk["vc"] for lk in locks)]}
    return out


def fastest(rows_by_corner: list, corners: list) -> dict:
    """The slowest corner's fastest replica tap (VC = VDD) and the main taps there: the loop's range."""
    tops = [(next(r for r in rows if r["vc"] == c.vdd), c) for rows, c in zip(rows_by_corner, corners)]
    top, c = max(tops, key=lambda x: x[0]["rep"])
    return {"corner": str(c), "rep_ps": top["rep"] * 1e12, "main23_ps": top["main"][0] * 1e12,
            "main58_ps": top["main"][1] * 1e12}


def figures_a_matched(jobs: int) -> dict:
    """Main line with the replica's own load at the gate corners: what a replica tracks when loads match."""
    cs = gate_corners()
    rows = sweep_transfer(cs, jobs, MATCHED, "_matched")
    out = {}
    for s, tap in enumerate(targets_s()):
        devs = [_dev(lock_point(r, tap)["main"][2], tap) for r in rows]
        out[s] = {"min_pct": min(devs), "max_pct": max(devs), "corners": [str(c) for c in cs], "devs": devs}
    return out


def mc_pre(i: int) -> str:
    return f"setseed {SEED + i}\nmc_source"


def figures_b(jobs: int) -> dict:
    """Replica-to-main mismatch: (main tap / replica tap - 1) at lock, matched load, over MC_RUNS runs."""
    c = nominal(mm=True)
    runs = run_parallel([lambda i=i: cached(f"xfer_mc{i}_{c.tag}", transfer, c, MATCHED, extra=f"_mc{i}",
                                            pre=mc_pre(i)) for i in range(MC_RUNS)], "mc", jobs)
    nom = cached(f"xfer_matched_{nominal().tag}", transfer, nominal(), MATCHED, extra="_matched")   # also a gate corner
    out = {}
    for s, tap in enumerate(targets_s()):
        lk = lock_point(nom, tap)
        if lk["rail"]:
            continue
        errs = [(lock_point(r, tap)["main"][2] / tap - 1) * 100 for r in runs]
        # hand: per-cell sigma from the starve device's Vt mismatch and the measured gm/I of the delay
        sig_vt = A_VT_MV_UM / math.sqrt(32 * 0.3) * 1e-3
        sig_cell = sig_vt * abs(lk["dtap_dv"]) / tap
        out[s] = {"sigma_pct": float(np.std(errs, ddof=1)), "max_abs_pct": float(max(map(abs, errs))),
                  "mean_pct": float(np.mean(errs)), "nominal_pct": (lk["main"][2] / tap - 1) * 100,
                  "hand_sigma_pct": sig_cell * math.sqrt(1 / 5 + 1 / N_XFER) * 100, "runs": errs}
    return out


def design_loop(setting: int, f_lo: float, bits: int = 2) -> Loop:
    """The table's loop for a setting and LO, with the worst-route main line (and the bare one)."""
    return loop_for(setting, f_lo, bits, mains=MAIN_LOADS)


def k_dl(rows: list, lp: Loop) -> float:
    """|d(N * tap)/dVC| (s/V) of the replica at this loop's lock."""
    return lp.n * abs(lock_point(rows, lp.aim)["dtap_dv"])


def figures_c(tt_rows: list, setting: int = 3) -> dict:
    """Lock time from EN at the ends of the LO range (tt), beside the hand figure."""
    out = {}
    for f_lo in lo_range():
        lp = design_loop(setting, f_lo)
        kdl = k_dl(tt_rows, lp)
        vlock = lock_point(tt_rows, lp.aim)["vc"]
        cc = c_control(lp.n, 7 * len(lp.mains))
        n_cmp = lock_model(tt_rows, lp.m * lp.t_lo, lp.n, lp.k // 2 * lp.t_lo, lp.icp, cc, nominal().vdd)
        hand = None if n_cmp is None else (n_cmp + 1) * lp.t_cmp + T_PRESET
        t_en, tstop = 20e-9, min(max(1.5 * (hand or 4e-6), 1.0e-6), 8e-6)
        w = cached(f"lock_{f_lo / 1e9:g}", lambda: _lock_run(lp, tstop, t_en))
        out[f"{f_lo / 1e9:g}"] = {
            "M": lp.m, "N": lp.n, "K": lp.k, "aim_ps": lp.aim * 1e12, "k_dl_ns_per_v": kdl * 1e9,
            "c_eff_pf": cc * 1e12, "gain": loop_gain(lp.icp, cc, kdl),
            "bw_mhz": loop_bandwidth(lp.icp, cc, kdl, 1 / lp.t_cmp) / 1e6,
            "hand_lock_us": None if hand is None else hand * 1e6, "vc_lock_v": vlock, **w}
    return out


def _lock_run(lp: Loop, tstop: float, t_en: float) -> dict:
    c = nominal()
    trig = (tstop - 8e-9,)
    w = closed_loop(lp, c, tstop, f"_lock_{lp.f_lo / 1e9:g}", t_en=t_en, trigs=trig, preset=T_PRESET, tmax=40e-12)
    # the output line's pulse kicks NBM and, through RF, VC: the compare that holds the trigger is left out
    errs = [(t, e) for t, e in compare_errors(w, lp, c.vdd) if not any(t <= tr < t + lp.t_cmp for tr in trig)]
    t_lock = lock_instant(errs, lp)
    ints = [line_intervals(w, j, trig, c.vdd) for j in range(len(lp.mains))]
    final = [e for _, e in errs[-3:] if e is not None]
    return {"lock_us": None if t_lock is None else (t_lock - t_en) * 1e6, "vc_end_v": float(w["v(vca)"][-1]),
            "offset_ps": float(np.mean(final)) * 1e12 if final else None,
            "offset_tap_pct": float(np.mean(final)) / (lp.m * lp.t_lo) * 100 if final else None,
            "nbm_end_v": float(w["v(nbma)"][-1]), "last_err_ps": [None if e is None else e * 1e12 for _, e in errs[-3:]],
            "main_tap_end_ps": [None if x[0] is None else x[0] / 5 * 1e12 for x in ints],
            "vc_trace": [[float(t), float(np.interp(t, w["time"], w["v(vca)"]))] for t, _ in errs]}


def figures_d(tt_rows: list, setting: int = 3, n_phase: int = 16) -> dict:
    """Deterministic jitter: locked at 2 GHz (tt), n_phase triggers that slide by T_cmp/n_phase against the
    compare instants; the spread of T0->T5 per main load (raw, and less the loop's own slow settling,
    5/N of the replica error at that time) beside 5 * ripple(NBM, output line idle) * |d tap/dV|."""
    c, lp = nominal(), design_loop(setting, lo_range()[1])
    lk = lock_point(tt_rows, lp.aim)
    kdl = lp.n * abs(lk["dtap_dv"])
    t_set = 300e-9
    trigs = tuple(t_set + k * lp.t_cmp * (1 + 1 / n_phase) for k in range(n_phase))
    tstop = trigs[-1] + 6e-9

    def start_vc() -> float:
        # the transfer bench's lock VC, corrected once by the closed loop's own offset (kick-back, CP mismatch)
        w = closed_loop(lp, c, 200e-9, "_ripple_pre", vc0=lk["vc"])
        errs = [e for _, e in compare_errors(w, lp, c.vdd)[-3:] if e is not None]
        return lk["vc"] + float(np.mean(errs)) / kdl

    def run_d():
        vc0 = start_vc()
        w = closed_loop(lp, c, tstop, "_ripple", trigs=trigs, vc0=vc0)
        errs = compare_errors(w, lp, c.vdd)
        t_err = np.array([t for t, e in errs if e is not None])
        v_err = np.array([e for t, e in errs if e is not None])
        idle = np.ones_like(w["time"], dtype=bool)
        for tr in trigs:                                  # the output line's own kick on NBM is not ripple
            idle &= ~((w["time"] > tr - 0.1e-9) & (w["time"] < tr + 12e-9))
        sel = idle & (w["time"] > t_set)
        out = {"vc0_v": vc0, "vc_pp_mv": float(np.ptp(window(w, "v(vca)", t_set, tstop))) * 1e3,
               "nbm_pp_mv": float(np.ptp(w["v(nbma)"][sel])) * 1e3,
               "i_vddr_ua": supply_avg(w, "vvddr", t_set, tstop) * 1e6, "i_vddm_ua": supply_avg(w, "vvddm", t_set, tstop) * 1e6,
               "errs_ps": [e * 1e12 for t, e in zip(t_err, v_err) if t > t_set]}
        for j in range(len(lp.mains)):
            pairs = [(tr, x) for tr, x in zip(trigs, line_intervals(w, j, trigs, c.vdd)) if x is not None]
            iv = np.array([x for _, x in pairs])
            corr = iv - 5 / lp.n * np.interp([tr for tr, _ in pairs], t_err, v_err)
            out[f"load{j}"] = {"n": len(iv), "mean_ps": float(np.mean(iv)) * 1e12, "pp_ps": float(np.ptp(iv)) * 1e12,
                               "rms_ps": float(np.std(iv)) * 1e12, "pp_corr_ps": float(np.ptp(corr)) * 1e12,
                               "rms_corr_ps": float(np.std(corr)) * 1e12}
        return out

    out = cached("ripple_2", run_d)
    out.update({"M": lp.m, "N": lp.n, "K": lp.k, "aim_ps": lp.aim * 1e12, "dtap_dv_ps_per_mv": lk["dtap_dv"] * 1e9,
                "hand_pp_ps": ripple_jitter(out["nbm_pp_mv"] * 1e-3, lk["dtap_dv"]) * 1e12,
                "hand_vc_pp_ps": ripple_jitter(out["vc_pp_mv"] * 1e-3, lk["dtap_dv"]) * 1e12})
    return out


def figures_e(g_max: float, setting: int = 3) -> dict:
    """Random jitter, hand: the line's own jitter stays; the loop adds the replica's own jitter, sampled
    once a compare and low-passed by the loop: var(VC-borne replica error) = g/(2-g) var(replica), and it
    reaches T0->T5 scaled by 5/N."""
    lp = design_loop(setting, lo_range()[1])
    sig_tap = JITTER_LINE_PS / math.sqrt(6)              # the line's jitter spread evenly over its 6 taps
    sig_rep = sig_tap * math.sqrt(lp.n + 1)              # launch + N cells
    loop_part = 5 / lp.n * sig_rep * math.sqrt(g_max / (2 - g_max))
    return {"line_ps": JITTER_LINE_PS, "loop_ps": loop_part, "total_ps": math.hypot(JITTER_LINE_PS, loop_part),
            "g": g_max, "N": lp.n}


def figures_f(tt_rows: list, ff_rows: list, setting: int = 3) -> dict:
    """No LO, from lock at 2 GHz: (1) the divider stops with REF high before R: the CP pumps DN and VC
    falls to 0; (2) REF stops low: the CP is idle and VC holds, drifting by leakage (ff 125 C 1.98 V)."""
    lp = design_loop(setting, lo_range()[1])
    out = {}
    for name, c, rows, stuck in (("stuck_high", nominal(), tt_rows, True),
                                 ("stuck_low", hot_fast(), ff_rows, False)):
        vc0 = lock_point(rows, lp.aim)["vc"]
        t_stop, tstop = 100e-9, 1.1e-6
        trig = (tstop - 8e-9,)

        def run_f(c=c, stuck=stuck, vc0=vc0, trig=trig):
            w = closed_loop(lp, c, tstop, f"_nolo_{stuck}", lo_stop=t_stop, stuck_high=stuck, trigs=trig, vc0=vc0,
                            tmax=100e-12)
            vc = w["v(vca)"]
            below = w["time"][vc < 0.5 * vc0]
            ints = [line_intervals(w, j, trig, c.vdd)[0] for j in range(len(lp.mains))]
            return {"vc0_v": vc0, "vc_end_v": float(vc[-1]), "t_half_ns": None if not below.size else float(below[0] - t_stop) * 1e9,
                    "slope_v_per_s": float((np.interp(tstop - 20e-9, w["time"], vc) - np.interp(t_stop + 200e-9, w["time"], vc))
                                           / (tstop - 220e-9 - t_stop)),
                    "main_tap_ps": [None if x is None else x / 5 * 1e12 for x in ints],
                    "i_vddr_ua": supply_avg(w, "vvddr", tstop - 200e-9, tstop - 10e-9) * 1e6,
                    "i_vddm_ua": supply_avg(w, "vvddm", tstop - 200e-9, tstop - 10e-9) * 1e6}
        r = cached(f"nolo_{name}", run_f)
        r["corner"] = str(c)
        slope = r["slope_v_per_s"]                                   # V/s = mV/ms
        r["leak_na"] = abs(slope) * c_control(lp.n, 7 * len(lp.mains)) * 1e9     # C dV/dt
        r["t_1pct_us"] = (0.01 * lp.aim / (abs(lock_point(rows, lp.aim)["dtap_dv"]) * abs(slope)) * 1e6
                          if slope else None)
        r["hand_t_zero_ns"] = c_control(lp.n, 7 * len(lp.mains)) * vc0 / lp.icp * 1e9 if stuck else None
        out[name] = r
    return out


def figures_g(setting: int = 3) -> dict:
    """EN low with the LO running (REF toggling into the replica): supply currents, tt and ff 125 C 1.98 V."""
    lp = design_loop(setting, lo_range()[1])
    out = {}
    for c in (nominal(), hot_fast()):
        def run_g(c=c):
            tstop = 6 * lp.t_cmp
            w = closed_loop(lp, c, tstop, "_disabled", enabled=False, tmax=50e-12)
            return {"i_vddr_ua": supply_avg(w, "vvddr", 2 * lp.t_cmp, tstop) * 1e6,
                    "i_vddm_ua": supply_avg(w, "vvddm", 2 * lp.t_cmp, tstop) * 1e6, "vc_v": float(w["v(vca)"][-1])}
        out[str(c)] = cached(f"disabled_{c.tag}", run_g)
    f = lo_range()[1]
    out["hand_divider_ua"] = (C_SQUARER + 2 * C_DIV_STAGE) * nominal().vdd * f * 1e6
    out["hand_launch_ua"] = 2 * (C_REPLICA + 10e-15) * nominal().vdd / lp.t_cmp * 1e6
    return out


def figures_h(d: dict, setting: int = 3) -> dict:
    """Power at 2 GHz (tt): measured replica + bias current, hand PD/CP, hand squarer/divider; area; pins."""
    lp = design_loop(setting, lo_range()[1])
    vdd, f_cmp = nominal().vdd, 1 / lp.t_cmp
    hand_rep = (lp.n + 3) * (C_REPLICA + 30e-15) * vdd * f_cmp      # launch, N, dummy + R path: C*V*f
    hand_pdcp = C_PD_CP_SWITCHED * vdd * f_cmp
    hand_div = (C_SQUARER + 2 * C_DIV_STAGE) * vdd * lo_range()[1]
    cells = N_MAX + 3
    area = {"replica_um2": cells * DELAY_CELL_AREA_UM2, "mim_um2": mim_area_um2(C_LOOP), "pd_cp_um2": PD_CP_AREA_UM2,
            "filter_um2": 171.0 + 40.0, "saved_lines_um2": -3 * 7 * DELAY_CELL_AREA_UM2}
    return {"i_replica_meas_ua": d["i_vddr_ua"], "i_replica_hand_ua": hand_rep * 1e6, "i_pdcp_hand_ua": hand_pdcp * 1e6,
            "i_divider_hand_ua": hand_div * 1e6,
            "i_total_ua": d["i_vddr_ua"] + (hand_pdcp + hand_div) * 1e6,
            "p_total_uw": (d["i_vddr_ua"] + (hand_pdcp + hand_div) * 1e6) * vdd,
            "area": area, "area_total_um2": sum(area.values()), "pins": {"band bits (2-bit table)": 2, "(3-bit table)": 3}}


# ------------------------------------------------------------------ report
def _f(x, fmt: str = ".1f") -> str:
    return "-" if x is None else format(x, fmt)


def summary_rows(fig: dict) -> list:
    """The report's table: what, where, measured, hand, allocation, margin."""
    rows = []
    for s, a in fig["a"].items():
        for ld in a["loads"]:
            rows.append([f"(a) set {s} main tap at lock, {ld['load_ff']:.0f} fF/tap (replica {C_REPLICA * 1e15:.1f})",
                         f"51 pts; min {ld['min_at']}, max {ld['max_at']}",
                         f"{ld['min_pct']:+.1f} / {ld['max_pct']:+.1f} %", f"{ld['hand_pct']:+.1f} % (load)",
                         "+-30 %", f"{min(ld['min_pct'] + 30, 30 - ld['max_pct']):+.1f} %"])
        for b in a["bands"].values():
            rows.append([f"(a) set {s} at the {b['bits']}-bit band ends, {b['load_ff']:.0f} fF/tap", "51 pts",
                         f"{b['min_pct']:+.1f} / {b['max_pct']:+.1f} %", f"+-{band_error(b['bits']) * 100:.1f} % (band)",
                         "+-30 %", f"{b['margin_pct']:+.1f} %"])
    for s, m in fig["a_matched"].items():
        rows.append([f"(a) set {s} main tap at lock, matched load {C_REPLICA * 1e15:.1f} fF", "gate corners",
                     f"{m['min_pct']:+.1f} / {m['max_pct']:+.1f} %", "0 (same load)", "+-30 %",
                     f"{min(m['min_pct'] + 30, 30 - m['max_pct']):+.1f} %"])
    for s, b in fig["b"].items():
        rows.append([f"(b) set {s} main/replica mismatch, matched load", f"tt mm, {MC_RUNS} runs, seed {SEED}+i",
                     f"sigma {b['sigma_pct']:.2f} %, max {b['max_abs_pct']:.2f} %", f"sigma {b['hand_sigma_pct']:.2f} %",
                     "(shares +-30 %)", "-"])
    for f, c in fig["c"].items():
        rows.append([f"(c) lock time from EN (0.5 % settling), LO {f} GHz (set 3, M {c['M']} N {c['N']} K {c['K']})", "tt",
                     f"{_f(c['lock_us'], '.2f')} us; static offset {_f(c['offset_tap_pct'], '+.2f')} % of tap", f"{_f(c['hand_lock_us'], '.2f')} us (sampled-loop model; BW {c['bw_mhz']:.2f} MHz, g {c['gain']:.3f})",
                     "-", "-"])
    d = fig["d"]
    for j, cl in enumerate(MAIN_LOADS):
        ld = d[f"load{j}"]
        rows.append([f"(d) T0->T5 spread, trigger async, {cl * 1e15:.0f} fF", f"tt, LO 2 GHz, {ld['n']} phases",
                     f"{ld['rms_corr_ps']:.2f} rms / {ld['pp_corr_ps']:.2f} pp ps (raw {ld['rms_ps']:.2f} / {ld['pp_ps']:.2f})", f"{d['hand_pp_ps']:.2f} pp ps (NBM ripple {d['nbm_pp_mv']:.2f} mV)",
                     "2 ps rms (jitter row)", f"{2 - math.hypot(ld['rms_corr_ps'], fig['e']['total_ps']):.2f} ps"])
    e = fig["e"]
    rows.append(["(e) random jitter", "tt 125 C 1.62 V, set 3 (line)", "-", f"{e['total_ps']:.2f} ps rms (line {e['line_ps']}, loop {e['loop_ps']:.2f})",
                 "2 ps rms", f"{2 - e['total_ps']:.2f} ps"])
    for name, f in fig["f"].items():
        rows.append([f"(f) no LO, REF {name.replace('_', ' ')}", f["corner"],
                     f"VC {f['vc0_v']:.3f} -> {f['vc_end_v']:.3f} V in 1 us; tap (58 fF) "
                     f"{'no edge' if f['main_tap_ps'][1] is None else format(f['main_tap_ps'][1], '.1f') + ' ps'}; "
                     f"I {f['i_vddr_ua'] + f['i_vddm_ua']:.0f} uA",
                     (f"VC to 0 in {f['hand_t_zero_ns']:.0f} ns (C VC/Icp)" if f["hand_t_zero_ns"] else
                      f"leak {f['leak_na']:.1f} nA (C dV/dt), 1 % tap drift in {_f(f['t_1pct_us'], '.2f')} us"), "-", "-"])
    for k, g in fig["g"].items():
        if isinstance(g, dict):
            rows.append(["(g) disabled, LO running (replica + bias + lines)", k, f"{(g['i_vddr_ua'] + g['i_vddm_ua']) * 1e3:.1f} nA",
                         f"launch {fig['g']['hand_launch_ua']:.2f} uA ungated; divider {fig['g']['hand_divider_ua']:.0f} uA ungated",
                         "1 uA", f"{1 - (g['i_vddr_ua'] + g['i_vddm_ua']):.3f} uA"])
    h = fig["h"]
    rows.append(["(h) replica + bias current, locked", "tt, LO 2 GHz", f"{h['i_replica_meas_ua']:.1f} uA",
                 f"{h['i_replica_hand_ua']:.1f} uA (C V f_cmp, switching only)", "-", "-"])
    rows.append(["(h) DLL supply (replica meas + PD/CP + squarer/divider hand)", "tt, LO 2 GHz", f"{h['i_total_ua']:.0f} uA",
                 f"PD/CP {h['i_pdcp_hand_ua']:.1f} + LO {h['i_divider_hand_ua']:.0f} uA", "2 mA (whole shaper)",
                 f"{2000 - h['i_total_ua']:.0f} uA before the shaper's own"])
    rows.append(["(h) area added (replica, MIM, PD/CP, filter) less 3 lines", "hand", "-",
                 f"{h['area_total_um2']:.0f} um2", "0.1 mm2 (whole shaper)", "-"])
    rows.append(["(h) pins added", "-", "-", "2 (2-bit) or 3 (3-bit) band bits", "-", "-"])
    return rows


def weak_points(fig: dict) -> list:
    """The candidate's weak points, with the figures that show them."""
    a, h = fig["a"], fig["h"]
    rails = {s: len(v["rails"]) for s, v in a.items()}
    g = fig["g"]
    hot = next(v for k, v in g.items() if isinstance(v, dict) and k.startswith("ff"))
    low = fig["f"]["stuck_low"]
    return [
        f"- Range, not tracking: the loop can only slow the cell. With VC at VDD the fastest replica tap is "
        f"{fig['fastest']['rep_ps']:.0f} ps at {fig['fastest']['corner']} ({fig['fastest']['main23_ps']:.0f} / "
        f"{fig['fastest']['main58_ps']:.0f} ps on a 23 / 58 fF main tap), so setting 0 rails at {rails[0]} of 51 points "
        f"and setting 1 at {rails[1]}. A DLL core needs a faster cell (more stage-2 drive, less MID C), paid in current.",
        "- Load match: the replica copies the tap load, not the line. 23 vs 52.5 fF moves the main tap by -10..-24 % "
        "of target, 58 vs 52.5 fF by +2..+4 %; with matched load the main tracks the replica to 0.1 % (gate corners) "
        "and mismatch adds sigma 0.1-0.8 % (b). The replica must carry a drawn copy of the mux gate + route of a tap.",
        f"- Band bits: 2 bits leave +-{table_worst(fig['table'][2]):.0f} % of the +-30 % to the band alone "
        f"(3 bits: +-{table_worst(fig['table'][3]):.0f} %); settings 1-3 keep margin only with the route-matched load "
        "and 3 bits; the user must set the band pins right (a wrong band is a +-41 % tap error).",
        "- Replica length and compare rate: N up to 23 cells (80 ps in the lowest band); the starved cell also resets "
        "slowly (~0.5-1 ns a cell at low VC: the falling OUT goes through the NB-starved W 1 nfet), so REF's low half "
        "must hold the whole replica's reset (K >= 16 here).",
        f"- Power: the replica toggles at f_cmp all the time the LO runs: {h['i_replica_meas_ua']:.0f} uA measured at "
        f"31 MHz compare (hand switching {h['i_replica_hand_ua']:.0f} uA: the starved cell's crowbar and the PB mirrors "
        f"make the rest), plus ~{h['i_divider_hand_ua']:.0f} uA (hand) of LO squarer/divider that the present line does not need.",
        f"- No LO: REF stuck high pumps VC to 0 in tens of ns (line stops: no pulse); REF stuck low leaves VC on leakage "
        f"({low['leak_na']:.0f} nA at {low['corner']}, mostly the preset pfet): the tap drifts 1 % in "
        f"{_f(low['t_1pct_us'], '.2f')} us. An LO-present detector with a fallback bias (the present PTAT/CTAT one) "
        "is needed, so ctbv_bias stays.",
        f"- Disabled: {hot['i_vddr_ua'] + hot['i_vddm_ua']:.2f} uA at the hot fast corner (preset pfet + reset nfet "
        "leak path VDD->VC->VSS): the DLL bias must sit behind the existing hvt header (or use hvt devices), and the "
        "LO squarer/divider must be gated by EN at the LO input (else ~0.4 mA).",
        "- Start-up: at VC = 0 neither replica nor R-path launch cell passes an edge, the PFD sees nothing (dead "
        "start): VC is preset to VDD after EN; lock then takes ~1-2 us at tt, and loop gain per compare spans "
        "0.002-0.3 over the table (Icp per band/setting would even it out).",
    ]


def write_report(fig: dict) -> None:
    rows = summary_rows(fig)
    md = ["# Timing candidate: DLL on the LO (issue 12)", "",
          "Generated by `python -m qushape.arch.dll`. Ideal in the benches: supply, LO-derived REF/R edges (the",
          "squarer/divider is another helper's: its current is a hand C*V*f here), the trigger edge, the phase",
          "detector + charge pump (one B-source, Icp = %.0f uA, UP/DN mismatch %.0f %% over a %.0f ps reset pulse)." % (
              I_CP * 1e6, CP_MISMATCH * 100, T_RESET * 1e12),
          "Kit devices: replica and lines (`delay_cell`, `ctbv_line`), `dll_bias` (loop MIM %.0f pF, VC reset, NB filter,"
          % (C_LOOP * 1e12), "PB mirrors: `ngspice/arch_dll.spice`).", "",
          "| what | where | measured | hand | allocation | margin |", "|---|---|---|---|---|---|"]
    md += ["| " + " | ".join(r) + " |" for r in rows]
    md += ["", "## How the figures were made", "",
           "- (a), (b): the lock point of an ideal PD is where the replica tap equals the aim; a transfer bench forces "
           "VC (and NBM) to 11 values per corner, one replica (launch + 7 cells + dummy, 52.5 fF a tap) and the main "
           "lines (`ctbv_line`, 23 and 58 fF a tap) per value, one edge; the main/replica ratio is interpolated in "
           "log(replica tap). The closed loop's own static offset (c: PFD mismatch, kick-back) comes on top.",
           "- (c)-(h): the closed loop (behavioural PFD/CP into `dll_bias`), replica N and M, K from the 2-bit table; "
           "(c) from EN with the VC preset; its hand figure iterates V += Icp*err/C over the measured tt transfer with "
           "C = loop MIM + NB filter MOS cap + NB gates (the filter side lags during the slew, so it runs slow).",
           "- (d): started at the lock VC, corrected once by a 200 ns pre-run; 16 triggers slide by T_cmp/16; the "
           "spread is given less 5/N of the replica error at each trigger (the loop's own settling), raw beside it; "
           "the hand figure takes NBM's ripple with the output line idle.",
           f"- Monte Carlo: `setseed {SEED}+i; mc_source` for run i = 0..{MC_RUNS - 1}, tt mismatch section.",
           "", "## Weak points", ""] + weak_points(fig)
    md += ["", "## (M, N) per setting and band", ""]
    for bits in (2, 3):
        md += [f"### {bits} band bits (band error +-{band_error(bits) * 100:.1f} %, worst with integer M/N "
               f"{table_worst(fig['table'][bits]):.1f} %)", "",
               "| setting | band (GHz) | M | N | K | tap at band middle (ps) | error at band ends (%) |", "|---|---|---|---|---|---|---|"]
        md += [f"| {r['setting']} | {r['f_lo_ghz']:.3f}-{r['f_hi_ghz']:.3f} | {r['M']} | {r['N']} | {r['K']} | "
               f"{r['tap_mid_ps']:.1f} | {r['err_lo_pct']:+.1f} / {r['err_hi_pct']:+.1f} |" for r in fig["table"][bits]]
        md.append("")
    md += ["## Lock VC range and rails (a)", ""]
    for s, a in fig["a"].items():
        md.append(f"- setting {s}: VC at lock {a['vc_range'][0]:.3f}-{a['vc_range'][1]:.3f} V; loop at the rail "
                  f"(replica cannot run that fast) at {len(a['rails'])} of 51 points"
                  + (f" (e.g. {a['rails'][0]})" if a["rails"] else ""))
    atomic_write(project_root() / "reports" / "arch" / "dll.md", "\n".join(md) + "\n")
    atomic_write(project_root() / "reports" / "arch" / "dll.json", json.dumps({"rows": rows, **fig}, indent=1, default=float))


def main(argv=None) -> int:
    return study_main("python -m qushape.arch.dll", __doc__, lambda ap: None, _run, argv)


def _run(args) -> None:
    plan = full_plan()
    print("(a) transfer over the plan", file=sys.stderr)
    rows = sweep_transfer(plan, args.jobs)
    tt_rows = rows[plan.index(nominal())]
    ff_rows = rows[plan.index(hot_fast())]
    fig = {"table": {b: mn_table(b) for b in (2, 3)}, "a": figures_a(rows, plan), "fastest": fastest(rows, plan)}
    fig["a_matched"] = figures_a_matched(args.jobs)
    print("(b) Monte Carlo", file=sys.stderr)
    fig["b"] = figures_b(args.jobs)
    print("(c) lock", file=sys.stderr)
    fig["c"] = {k: {x: y for x, y in v.items() if x != "vc_trace"} for k, v in figures_c(tt_rows).items()}
    print("(d) ripple", file=sys.stderr)
    fig["d"] = figures_d(tt_rows)
    fig["e"] = figures_e(max(c["gain"] for c in fig["c"].values()))
    print("(f) no LO, (g) disabled", file=sys.stderr)
    fig["f"] = figures_f(tt_rows, ff_rows)
    fig["g"] = figures_g()
    fig["h"] = figures_h(fig["d"])
    write_report(fig)
    print("wrote reports/arch/dll.md, .json", file=sys.stderr)


if __name__ == "__main__":
    sys.exit(main())
