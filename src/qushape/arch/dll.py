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

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .. import QushapeError, project_root
from ..gates import limits
from ..sim.corners import Corner, full_plan, nominal
from ..sim.line_alone import schematic_subckts
from ..sim.runner import run_bench, run_parallel
from ..sim.tapdelay import netlist
from ..tools import atomic_write, build_dir
from .bands import band_error, band_ratio, lo_range

# ------------------------------------------------------------------ design choices (hand)
N_MAX = 24              # replica cells (a tap mux picks cell N): the 80 ps setting in the lowest band needs 21-23
C_LOOP = 2e-12          # loop MIM, 2 fF/um2 -> 1000 um2
I_CP = 20e-6            # charge-pump current
CP_MISMATCH = 0.10      # UP/DN mismatch assumed for the PFD reset pulse
T_RESET = 100e-12       # PFD reset (both-on) pulse
T_CMP_AIM = 32e-9       # compare period aimed at: REF = LO / K, K a power of two per band
C_GATE = 23e-15         # mux/drive gate load on every tap
C_ROUTE = (0.0, 35e-15)  # route on a main-line tap: none (schematic) and the extraction's worst
C_REPLICA = C_GATE + 29.5e-15  # replica tap's design load: gate + the middle of the 24-35 fF route range
MIM_F_PER_UM2 = 2e-15
PIN_PITCH_NOTE = "band bits"
JITTER_LINE_PS = 0.78   # the line's own random jitter today (tt 125 C 1.62 V, setting 3)
PD_CP_AREA_UM2 = 400.0  # PFD (2 DFF + NAND) + CP (4 devices + bias) + REF/R counter, hand
DELAY_CELL_AREA_UM2 = 6.0 * 9.0  # one delay_cell in the line's row pitch, hand from the layout (ctbv_line)
C_PD_CP_SWITCHED = 60e-15  # PFD + CP + counter switched C per compare, hand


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


def lock_time(icp: float, c: float, k_dl: float, f_cmp: float, v_lock: float, duty: float,
              v_linear: float, tol: float = 0.01) -> float:
    """From EN (VC = 0): slew to v_lock - v_linear at Icp*duty, then settle v_linear to tol of the
    replica delay: ln(v_linear*K_DL/(tol*T_rep))... taken simply as ln(1/tol) compares per -ln(1-g)."""
    slew = c * max(v_lock - v_linear, 0.0) / (icp * duty)
    g = loop_gain(icp, c, k_dl)
    return slew + math.log(1 / tol) / -math.log(1 - g) / f_cmp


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
        body += [f"XBg{g} vcg{g} 0 pbrg{g} nbmg{g} pbmg{g} vddr 0 dll_bias", f"VFCg{g} vcg{g} 0 {vc}",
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
    return run_parallel([lambda c=c: cached(f"xfer{tag}_{c.tag}", transfer, c, loads) for c in corners],
                        f"transfer{tag}", jobs)
