"""RF half on its own benches (DAC + Gilbert mixer + output stage, ideal D1..D5
drive): xschem/tb_mixer.sch, tb_leak.sch with the control decks
ngspice/rf_mixer.cir and rf_leak.cir.  (Was ngspice/rf_run.py; the corner
header, the parallel runner and the measurements are the package's own.)

    python -m qushape.sim.rf short|full|rc|fault|off|leakmc|leaksplit|winlead [--jobs N]

prints per-corner tables; the spec rows themselves are `qushape sim corners`.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from .. import QushapeError, measure, project_root
from ..tables import load_design
from .corners import Corner, full_plan, gate_corners, mc_plan, nominal, pulse_period, row_lo, section_lib
from .ngspice import run_deck
from .runner import prepare_dir, run_parallel

IREF = 20e-6        # bench reference current into IREF_DAC (the PTAT block's nominal)
ALO = 0.5           # LO amplitude per side at the source, V peak
FLO = row_lo("out_peak")
PERIOD = pulse_period()
TAIL = "@m.xmix.xmta.msky130_fd_pr__nfet_01v8[id]"
TAILB = "@m.xmix.xmtb.msky130_fd_pr__nfet_01v8[id]"


def render(template: str, **vals) -> str:
    """Fill @KEY@ fields of an ngspice/rf_*.cir deck; an unset field is an error."""
    text = (project_root() / "ngspice" / template).read_text()
    vals = {k.upper(): v for k, v in vals.items()}
    left = sorted(set(re.findall(r"@([A-Z0-9_]+)@", text)) - set(vals))
    if left:
        raise QushapeError(f"{template}: unset fields {', '.join(left)}")
    return re.sub(r"@([A-Z0-9_]+)@", lambda m: str(vals[m.group(1)]), text)


def _run(bench: str, deck: str, c: Corner, extra: str, clean=()) -> tuple:
    run = prepare_dir(bench, c, extra)
    for f in clean:                      # decks that append (wrdata + appendwrite) start clean
        (run / f).unlink(missing_ok=True)
    (run / f"{bench}.cir").write_text(deck)
    return run_deck(run / f"{bench}.cir", run, timeout=3000), run


def lo_phasor(t, v, t1, t2, f=FLO) -> complex:
    """Complex amplitude of the f component of v over [t1, t2]."""
    tu = np.linspace(t1, t2, 4000, endpoint=False)
    vu = np.interp(tu, t, v)
    vu = vu - vu.mean()
    return complex(2 * np.mean(vu * np.exp(-2j * np.pi * f * tu)))


def lo_amplitude(t, v, t1, t2, f=FLO) -> float:
    """Amplitude of the f component of v over [t1, t2]."""
    return abs(lo_phasor(t, v, t1, t2, f))


def mc_records(a: np.ndarray) -> list:
    """The runs of an appended Monte Carlo wrdata table: a new record starts where time falls back."""
    cuts = [0] + [k for k in range(1, len(a)) if a[k, 0] < a[k - 1, 0]] + [len(a)]
    return [a[i:j] for i, j in zip(cuts[:-1], cuts[1:])]


# ---------------------------------------------------------------- mixer with ideal drive
def mixer(c: Corner, net_dir: Path, tau: float, dph: float, alo: float = ALO, tlead: float = 3e-9,
          tag: str = "") -> dict:
    """One pulse through DAC + mixer + output.  dph: LO phase offset from 'LO zero
    crossing at the envelope centre' (0: worst; 90: crest at the centre)."""
    t0, tlag = 6e-9, 0.6e-9
    ph = round((dph - 360 * FLO * (t0 + 2.5 * tau)) % 360, 3)
    tstop = t0 + 5 * tau + 2.0e-9
    deck = render("rf_mixer.cir", lib=section_lib(c.section), corner=c.section, net=net_dir, temp=c.temp, vdd=c.vdd,
                  tau=tau, ph=ph, alo=alo, flo=FLO, t0=t0, tlead=tlead, tlag=tlag, tstop=tstop, iref=IREF,
                  per=PERIOD, tail=TAIL, tailb=TAILB)
    _, run = _run("tb_mixer", deck, c, f"_tau{tau * 1e12:.0f}_ph{dph:g}_alo{alo:g}_lead{tlead * 1e12:.0f}{tag}")
    a = np.loadtxt(run / "wave.txt", ndmin=2)       # (time, value) column pairs
    t, vd, idd, ta = a[:, 0], a[:, 1], a[:, 5], a[:, 7]   # vdiff, i(vama), i(vvdd), tail A, tail B
    r = {}
    pulse = (t >= t0) & (t <= t0 + 5 * tau + 0.8e-9)
    r["vpk"] = measure.diff_peak(vd[pulse])
    r["leak_in"] = lo_amplitude(t, vd, t0 - 2e-9, t0)            # window open, no pulse yet
    ws = t0 - tlead
    r["leak_out"] = lo_amplitude(t, vd, ws - 2e-9, ws) if ws >= 2.2e-9 else lo_amplitude(t, vd, 0.2e-9, ws)
    idle = (t > 0.3e-9) & (t < ws - 0.1e-9)
    i_idle = -float(np.mean(idd[idle]))
    we = t0 + 5 * tau + tlag + 0.5e-9
    seg = (t >= ws - 0.1e-9) & (t <= we)
    q = -float(np.trapezoid(idd[seg], t[seg]))
    r["i_idle"], r["i_win"] = i_idle, -float(np.mean(idd[(t > t0 - 1e-9) & (t < t0)]))
    r["i_avg"] = (q + i_idle * (PERIOD - (we - ws + 0.1e-9))) / PERIOD
    # envelope at the quad: tail A current above its pedestal (meaningful with the LO static, alo=0)
    env = ta - float(np.mean(ta[(t > t0 - 0.5e-9) & (t < t0)]))
    m = (t >= t0 - 0.5e-9) & (t <= t0 + 5 * tau + 1.0e-9)
    try:
        fit = measure.envelope_fit(t[m] - t0, env[m])
        r["sigma_fit"], r["fit_rms_pct"] = fit["sigma"], fit["rms_dev_pct"]
    except (QushapeError, RuntimeError):
        r["sigma_fit"], r["fit_rms_pct"] = float("nan"), float("nan")
    r["levels"] = [float(np.mean(env[(t >= t0 + (k + 0.5) * tau) & (t <= t0 + (k + 1) * tau)])) for k in range(5)]
    return r


# ---------------------------------------------------------------- LO leakage (MC) and disabled current, tb_leak
def leak_mc(c: Corner, net_dir: Path, runs: int, seed: int, f_lo: float = FLO, extra: str = "") -> list:
    """LO amplitude at the output, window open and no pulse, one per Monte Carlo run;
    net_dir holds the tb_leak.spice to run (``extra`` names its run folder)."""
    mc = Corner(c.fet, c.rc, c.temp, c.vdd, mm=True)
    deck = render("rf_leak.cir", lib=section_lib(mc.section), corner=mc.section, net=net_dir, temp=c.temp,
                  vdd=c.vdd, en=1, iref=IREF, per=PERIOD, alo=ALO, flo=f_lo, seed=seed, runs=runs)
    _, run = _run("tb_leak", deck, mc, f"_mc{runs}_seed{seed}{extra}", clean=("leak.txt",))
    a = np.loadtxt(run / "leak.txt", ndmin=2)
    amps = [lo_amplitude(r[:, 0], r[:, 1], 1.0e-9, 3.0e-9, f_lo) for r in mc_records(a)]
    if len(amps) != runs:
        raise QushapeError(f"tb_leak: {len(amps)} records for {runs} Monte Carlo runs")
    return amps


def extracted_leak_dir() -> Path:
    """Folder holding a tb_leak.spice whose gilbert_rf is the Magic extraction of the laid-out
    RF half (build/layout/gilbert_rf/gilbert_rf.gds from `qushape layout`)."""
    from ..tools import build_dir
    from ..verify.pex import bench_with_extracted
    from .tapdelay import netlist as tb_netlist
    gds = build_dir("layout", "gilbert_rf") / "gilbert_rf.gds"
    return bench_with_extracted(tb_netlist("tb_leak"), "gilbert_rf", gds, build_dir("net", "extracted_leak")).parent


def leak_split(c: Corner, net_dir: Path, runs: int, seed: int) -> dict:
    """leak_mc with the tail and mirror-diode currents of every run: the LO amplitude is fitted
    (complex, least squares) on the tail difference dI = I(XMTA) - I(XMTB), and dI is split into
    the part from the diode currents (pedestal sources + switches) and the part from the x K mirror
    ratios (diode-to-tail mismatch). Returns rms/max leak and the rms leak each part explains."""
    mc = Corner(c.fet, c.rc, c.temp, c.vdd, mm=True)
    dev = lambda x: f"@m.xrf.xmix.{x}.msky130_fd_pr__nfet_01v8[id]"   # noqa: E731
    deck = render("rf_leaksplit.cir", lib=section_lib(mc.section), corner=mc.section, net=net_dir, temp=c.temp,
                  vdd=c.vdd, iref=IREF, per=PERIOD, alo=ALO, flo=FLO, seed=seed, runs=runs,
                  ta=dev("xmta"), tb=dev("xmtb"), da=dev("xmda"), db=dev("xmdb"))
    _, run = _run("tb_leak", deck, mc, f"_split{runs}_seed{seed}", clean=("split.txt",))
    a = np.loadtxt(run / "split.txt", ndmin=2)
    ph, cur = [], []
    for r in mc_records(a):
        t = r[:, 0]
        ph.append(lo_phasor(t, r[:, 1], 1.0e-9, 3.0e-9))
        m = t >= 1.0e-9
        cur.append([float(np.trapezoid(r[:, k][m], t[m]) / (t[m][-1] - t[m][0])) for k in (3, 5, 7, 9)])
    if len(ph) != runs:
        raise QushapeError(f"tb_leak: {len(ph)} records for {runs} Monte Carlo runs")
    ph, (ta, tb, da, db) = np.array(ph), np.abs(np.array(cur)).T
    di = ta - tb
    g = complex(np.sum(ph * di) / np.sum(di * di))          # V per A of tail difference
    ka, kb = ta / da, tb / db
    d_ped = (da - db) * (ka + kb) / 2                         # diode-current (pedestal) part of dI
    d_mir = (ka - kb) * (da + db) / 2                         # mirror-ratio part of dI
    rms = lambda x: float(np.sqrt(np.mean(np.abs(x) ** 2)))  # noqa: E731
    return {"leak_rms": rms(ph), "leak_max": float(np.max(np.abs(ph))), "gain_v_per_a": abs(g),
            "residual_rms": rms(ph - g * di), "pedestal_rms": abs(g) * float(np.std(d_ped)),
            "mirror_rms": abs(g) * float(np.std(d_mir)), "k_mismatch_pct": 100 * float(np.std((ka - kb) / ka)),
            "tail_ua": 1e6 * float(np.mean(ta)), "diode_ua": 1e6 * float(np.mean(da))}


def rf_off(c: Corner, net_dir: Path) -> float:
    """Supply current of the RF half with EN low (operating point), A."""
    deck = render("rf_leak.cir", lib=section_lib(c.section), corner=c.section, net=net_dir, temp=c.temp, vdd=c.vdd,
                  en=0, iref=IREF, per=PERIOD, alo=ALO, flo=FLO, seed=7, runs=1)
    log, _ = _run("tb_leak", deck, c, "_off")
    m = re.search(r"^ioff\s*=\s*(\S+)", log, flags=re.M)
    if not m:
        raise QushapeError("tb_leak: no ioff in the log")
    return -float(m.group(1))


# ---------------------------------------------------------------- command line (exploration tables)
def _nets(fault: str | None = None) -> Path:
    from .benches import tb_netlist
    from .shaper import plant
    net = tb_netlist("tb_mixer")
    tb_netlist("tb_leak")
    if fault:
        d = net.parent / f"fault_{fault}"
        d.mkdir(exist_ok=True)
        plant(net, fault).replace(d / "tb_mixer.spice")
        return d
    return net.parent


def _pvt(kind: str) -> list:
    """Corners of an exploration run, from the spec's plans: short = the gate corners, rc = the nominal FETs
    with each R/C extreme, full = the FET corners with typical R/C."""
    nom = nominal()
    if kind == "short":
        return gate_corners()
    if kind == "rc":
        return [c for c in full_plan() if c.fet == nom.fet and c.rc != nom.rc]
    return [c for c in full_plan() if c.rc == nom.rc]


def _table(jobs_in: list, res: list) -> None:
    print(f"{'corner':<22} {'tau':>4} | {'vpk worst mV':>12} {'best':>6} | {'leak in/out dB':>15} | "
          f"{'I_avg uA':>8} | {'sigma/tau':>9} {'fit %':>6}")
    groups = {}
    for (c, tau, dph, alo), r in zip(jobs_in, res):
        groups.setdefault((str(c), tau), []).append((dph, alo, r))
    for (c, tau), g in groups.items():
        mix = [r for dph, alo, r in g if alo > 0]
        env = [r for dph, alo, r in g if alo == 0]
        if not mix:
            continue
        w = min(r["vpk"] for r in mix)
        li = 20 * np.log10(max(max(r["leak_in"] for r in mix), 1e-15) / w)
        lo = 20 * np.log10(max(max(r["leak_out"] for r in mix), 1e-15) / w)
        e = env[0] if env else {"sigma_fit": float("nan"), "fit_rms_pct": float("nan")}
        print(f"{c:<22} {tau * 1e12:>4.0f} | {1e3 * w:>12.1f} {1e3 * max(r['vpk'] for r in mix):>6.1f} | "
              f"{li:>7.1f}/{lo:>7.1f} | {1e6 * max(r['i_avg'] for r in mix):>8.1f} | "
              f"{e['sigma_fit'] / tau:>9.3f} {e['fit_rms_pct']:>6.2f}")


def main(argv=None) -> int:
    from ..cli import _seed
    ap = argparse.ArgumentParser(prog="python -m qushape.sim.rf", description=__doc__.splitlines()[0])
    ap.add_argument("what", choices=["short", "full", "rc", "fault", "off", "leakmc", "leaksplit", "winlead"])
    runs, seed = mc_plan("lo_leakage")
    ap.add_argument("--runs", type=int, default=runs)
    ap.add_argument("--seed", type=_seed, default=seed)
    ap.add_argument("--jobs", type=int, default=None)
    a = ap.parse_args(argv)
    try:
        net = _nets("tail_half" if a.what == "fault" else None)
        if a.what in ("short", "full", "rc", "fault"):
            st = [1e-12 * x for x in load_design()["delay"]["settings_ps"]]
            taus = {"full": st, "rc": st[:1]}.get(a.what, (st[0], st[-1]))
            phases = (0, 30, 60, 90, 120, 150) if a.what in ("short", "fault") else (0, 60, 120)
            pvt = _pvt("short" if a.what == "fault" else a.what)
            jobs = [(c, tau, dph, alo) for c in pvt for tau in taus
                    for dph, alo in [(0, 0.0)] + [(ph, ALO) for ph in phases]]
            res = run_parallel([lambda j=j: mixer(j[0], net, j[1], j[2], j[3], tag="_" + a.what if a.what == "fault" else "")
                                for j in jobs], f"rf {a.what}", a.jobs)
            _table(jobs, res)
        elif a.what == "winlead":
            leads = (0.2e-9, 0.4e-9, 0.7e-9, 1.0e-9, 3e-9)
            jobs = [(c, tl) for c in _pvt("short") for tl in leads]
            tau0 = 1e-12 * load_design()["delay"]["settings_ps"][0]
            res = run_parallel([lambda j=j: mixer(j[0], net, tau0, 90, tlead=j[1]) for j in jobs], "rf winlead", a.jobs)
            for (c, tl), r in zip(jobs, res):
                print(f"{str(c):<22} lead {tl * 1e9:4.1f} ns: vpk {1e3 * r['vpk']:6.1f} mV, I_avg {1e6 * r['i_avg']:6.1f} uA")
        elif a.what == "off":
            pvt = _pvt("full")
            res = run_parallel([lambda c=c: rf_off(c, net) for c in pvt], "rf off", a.jobs)
            for c, i in sorted(zip(pvt, res), key=lambda x: -x[1])[:5]:
                print(f"{str(c):<22} I(EN=0) = {1e9 * i:.1f} nA")
        elif a.what == "leaksplit":
            c = nominal()
            r = leak_split(c, net, a.runs, a.seed)
            print(f"{str(c)} MC {a.runs} runs seed {a.seed}: LO leak rms {1e3 * r['leak_rms']:.3f} mV, max "
                  f"{1e3 * r['leak_max']:.3f} mV; tail {r['tail_ua']:.0f} uA, diode {r['diode_ua']:.0f} uA\n"
                  f"  rms leak from the mirror ratios (sigma {r['k_mismatch_pct']:.2f} %) {1e3 * r['mirror_rms']:.3f} mV, "
                  f"from the diode currents (pedestal sources) {1e3 * r['pedestal_rms']:.3f} mV, "
                  f"not explained by the tail difference (quad, loads) {1e3 * r['residual_rms']:.3f} mV")
        else:
            pvt = _pvt("short")
            res = run_parallel([lambda c=c: leak_mc(c, net, a.runs, a.seed) for c in pvt], "rf leakmc", a.jobs)
            for c, amps in zip(pvt, res):
                print(f"{str(c):<22} LO leak over {len(amps)} runs: mean {1e3 * np.mean(amps):.3f} mV, "
                      f"max {1e3 * max(amps):.3f} mV")
    except QushapeError as exc:
        print(f"qushape: error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
