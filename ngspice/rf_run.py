#!/usr/bin/env python3
"""RF part (DAC + Gilbert mixer + output) benches: netlist with xschem, run ngspice decks
(ngspice/rf_*.cir templates) in parallel, measure, print tables.

  python3 ngspice/rf_run.py short            # CI short form: tt/27/1.8, ss/125/1.62, ff/-40/1.98
  python3 ngspice/rf_run.py full             # tt/ss/ff x -40/27/125 x 1.62/1.8/1.98 (+ ll/hh/hl/lh plan)
  python3 ngspice/rf_run.py mc [--runs 40 --seed 7]
  python3 ngspice/rf_run.py fault            # mixer tail device halved (temporary netlist copy)

Waveforms: build/rf/<job>/wave.txt (ngspice wrdata: columns are (time, value) pairs):
  mixer/envelope decks: vdiff=v(OUTP)-v(OUTN) [V], i(VAMA) DAC current into SA [A],
  i(VVDD) [A] (negative = drawn), id(tail A) [A], id(tail B) [A].
Needs numpy (and ngspice, xschem on PATH, PDK_ROOT set).
"""
import argparse, concurrent.futures as cf, json, math, os, re, shutil, subprocess, sys, time
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
LIB = f"{PDK}/sky130A/libs.tech/combined/sky130.lib.spice"
BUILD = os.path.join(ROOT, "build", "rf")
NET = os.path.join(BUILD, "net")
TPL = os.path.join(ROOT, "ngspice")
WEIGHTS = [1, 2, 4, 2, 1]
TAUS = [80e-12, 120e-12, 160e-12, 240e-12]
FLO = 1e9
ALO = 0.5           # LO amplitude per side at the source [V peak]; AC-coupled on chip
IREF = 20e-6
PER = 100e-9        # 10 MHz pulse rate
TAIL = "@m.xmix.xmta.msky130_fd_pr__nfet_01v8[id]"
TAILB = "@m.xmix.xmtb.msky130_fd_pr__nfet_01v8[id]"

REUSE = False      # --reuse: skip a job whose deck is unchanged and already ran
SCHEMATICS = ["dac_steer", "gilbert", "outstage", "gilbert_rf"]
BENCHES = ["tb_dac", "tb_mixer", "tb_leak"]


def netlist(outdir=NET):
    os.makedirs(outdir, exist_ok=True)
    rc = f"{PDK}/sky130A/libs.tech/xschem/xschemrc"
    xs = os.path.join(ROOT, "xschem")
    for name in SCHEMATICS + BENCHES:
        cmd = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", rc, "-o", outdir, "-N", name + ".spice", name + ".sch"]
        if name in SCHEMATICS:
            cmd[7:7] = ["--tcl", "set top_is_subckt 1"]
        r = subprocess.run(cmd, cwd=xs, capture_output=True, text=True)
        if r.returncode or not os.path.exists(os.path.join(outdir, name + ".spice")):
            sys.exit(f"xschem netlist failed for {name}: {r.stderr[-500:]}")
    return outdir


def fault_netlist(kind="tail"):
    """temporary copy of the netlists with a planted fault (never edits the design)"""
    out = os.path.join(BUILD, "net_fault_" + kind)
    shutil.rmtree(out, ignore_errors=True)
    shutil.copytree(NET, out)
    for f in os.listdir(out):
        p = os.path.join(out, f)
        s = open(p).read()
        if kind == "tail":   # mixer tail device XMTA halved (mult 72 -> 36)
            s2 = re.sub(r"^(XMTA .*?)mult=(\d+) m=(\d+)", lambda m: f"{m.group(1)}mult={int(m.group(2))//2} m={int(m.group(3))//2}",
                        s, flags=re.M | re.S)
        else:
            raise ValueError(kind)
        open(p, "w").write(s2)
    return out


def render(tpl, **kw):
    s = open(os.path.join(TPL, tpl)).read()
    for k, v in kw.items():
        s = s.replace("@" + k.upper() + "@", str(v))
    left = re.findall(r"@[A-Z_]+@", s)
    if left:
        raise KeyError(f"{tpl}: unset {left}")
    return s


def run_job(job):
    d = os.path.join(BUILD, "jobs", job["name"])
    os.makedirs(d, exist_ok=True)
    deckf = os.path.join(d, "deck.cir")
    if REUSE and os.path.exists(deckf) and open(deckf).read() == job["deck"] and os.path.exists(os.path.join(d, "log.txt")):
        return job, d, 0.0
    for f in ("wave.txt", "leak.txt", "log.txt"):      # wrdata appends in rf_leak.cir: start clean
        if os.path.exists(os.path.join(d, f)):
            os.remove(os.path.join(d, f))
    shutil.copy(f"{PDK}/sky130A/libs.tech/ngspice/spinit", os.path.join(d, ".spiceinit"))
    open(os.path.join(d, "deck.cir"), "w").write(job["deck"])
    t = time.time()
    r = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=d, capture_output=True, text=True, timeout=3000)
    open(os.path.join(d, "log.txt"), "w").write(r.stdout + r.stderr)
    return job, d, time.time() - t


def pool(jobs, n=None):
    n = n or os.cpu_count() or 2
    out = []
    with cf.ThreadPoolExecutor(n) as ex:
        futs = [ex.submit(run_job, j) for j in jobs]
        for i, f in enumerate(cf.as_completed(futs), 1):
            out.append(f.result())
            bar = "#" * (30 * i // len(jobs))
            print(f"\r[{bar:<30}] {i}/{len(jobs)}", end="", file=sys.stderr, flush=True)
    print(file=sys.stderr)
    return out


def readwave(path, ncol):
    a = np.loadtxt(path)
    return a[:, 0], [a[:, 2 * i + 1] for i in range(ncol)]


def corner_pdk(c):
    return c


# ----------------------------------------------------------------------------- mixer / envelope
def mixer_job(corner, temp, vdd, tau, dph, alo=ALO, net=NET, tag="", tlead=3e-9):
    """dph: LO phase offset [deg] from 'LO zero crossing at the envelope centre' (dph=0: worst case; 90: LO peak at centre)"""
    t0 = 6e-9
    tc = t0 + 2.5 * tau
    ph = round((dph - 360 * FLO * tc) % 360, 3)
    tlag = 0.6e-9
    tstop = t0 + 5 * tau + 2.0e-9
    name = f"mix{tag}_{corner}_{temp}_{vdd}_{int(tau*1e12)}_{dph}_{alo}" + ("" if tlead == 3e-9 else f"_lead{tlead*1e12:.0f}")
    deck = render("rf_mixer.cir", lib=LIB, corner=corner, net=net, temp=temp, vdd=vdd, tau=tau, ph=ph,
                  alo=alo, flo=FLO, t0=t0, tlead=tlead, tlag=tlag, tstop=tstop, iref=IREF, per=PER,
                  tail=TAIL, tailb=TAILB)
    return dict(name=name, deck=deck, kind="mixer", corner=corner, temp=temp, vdd=vdd, tau=tau, ph=dph, alo=alo,
                t0=t0, tlead=tlead, tlag=tlag, tstop=tstop)


def gauss_fit(t, y):
    from scipy.optimize import curve_fit
    i = int(np.argmax(y))
    yc = np.clip(y, 0, None)
    m1 = np.sum(t * yc) / np.sum(yc)
    s0 = math.sqrt(max(np.sum((t - m1) ** 2 * yc) / np.sum(yc), 1e-24))
    f = lambda x, a, mu, s: a * np.exp(-0.5 * ((x - mu) / s) ** 2)
    p, _ = curve_fit(f, t, y, p0=[y[i], m1, s0])
    rms = math.sqrt(np.mean((y - f(t, *p)) ** 2)) / max(y)
    return abs(p[2]), s0, rms


def lo_amp(t, v, t1, t2, f=FLO):
    m = (t >= t1) & (t <= t2)
    tt, vv = t[m], v[m]
    tu = np.linspace(t1, t2, 4000)
    vu = np.interp(tu, tt, vv)
    vu = vu - vu.mean()
    c = 2 * np.mean(vu * np.exp(-2j * math.pi * f * tu))
    return abs(c)


def measure_mixer(job, d):
    t, (vd, isa, idd, ta, tb) = readwave(os.path.join(d, "wave.txt"), 5)
    t0, tau = job["t0"], job["tau"]
    r = {}
    pulse = (t >= t0) & (t <= t0 + 5 * tau + 0.8e-9)
    r["vpk"] = float(np.max(np.abs(vd[pulse])))                      # diff output peak [V]
    r["leak_in"] = lo_amp(t, vd, t0 - 2e-9, t0 - 0.0e-9)             # LO amplitude, window open, no pulse
    ws = t0 - job["tlead"]
    r["leak_out"] = lo_amp(t, vd, ws - 2e-9, ws) if ws >= 2.2e-9 else lo_amp(t, vd, 0.2e-9, ws)
    # supply current: idle (window closed) before the window; average over one 100 ns period
    idle = (t > 0.3e-9) & (t < ws - 0.1e-9)
    i_idle = -float(np.mean(idd[idle]))
    we = t0 + 5 * tau + job["tlag"] + 0.5e-9
    seg = (t >= ws - 0.1e-9) & (t <= we)
    q = -np.trapezoid(idd[seg], t[seg])
    r["i_idle"] = i_idle
    r["i_win"] = float(-np.mean(idd[(t > t0 - 1e-9) & (t < t0)]))   # window open, before pulse
    r["i_avg"] = (q + i_idle * (PER - (we - ws + 0.1e-9))) / PER
    # envelope at the quad: tail A current minus its pedestal (LO static runs only)
    base = float(np.mean(ta[(t > t0 - 0.5e-9) & (t < t0)]))
    env = ta - base
    m = (t >= t0 - 0.5e-9) & (t <= t0 + 5 * tau + 1.0e-9)
    te, ye = t[m], env[m]
    r["env_pk"] = float(np.max(ye))
    try:
        s_fit, s_mom, rms = gauss_fit(te - t0, ye)
    except Exception:
        s_fit, s_mom, rms = float("nan"), float("nan"), float("nan")
    r["sigma_fit"], r["sigma_mom"], r["fit_rms"] = s_fit, s_mom, rms
    # level of each step at the quad (mean of tail-A current over the second half of each tap)
    lv = []
    for k in range(5):
        mm = (t >= t0 + (k + 0.5) * tau) & (t <= t0 + (k + 1) * tau)
        lv.append(float(np.mean(env[mm])))
    r["levels"] = lv
    return r


# ----------------------------------------------------------------------------- DAC DC + MC
def dac_job(corner, temp, vdd, runs=0, seed=7, net=NET, tag=""):
    lib = corner + ("_mm" if runs else "")
    name = f"dac{tag}_{lib}_{temp}_{vdd}_{runs}_{seed}"
    deck = render("rf_dac.cir", lib=LIB, corner=lib, net=net, temp=temp, vdd=vdd, iref=IREF,
                  runs=max(runs, 1), seed=seed, mc="1" if runs else "0")
    return dict(name=name, deck=deck, kind="dac", corner=corner, temp=temp, vdd=vdd, runs=runs)


def measure_dac(job, d):
    rows = []
    names = ["ped", "c1", "c2", "c3", "c4", "c5", "isup"]
    cur = {}
    for ln in open(os.path.join(d, "log.txt")):
        m = re.match(r"^(\w+)\s*=\s*(\S+)", ln)
        if m and m.group(1) in names:
            cur[m.group(1)] = float(m.group(2))
            if m.group(1) == "c5":
                rows.append([cur[n] for n in names]); cur = {}
    res = []
    for v in rows:
        ped, cells = v[0], [x - v[0] for x in v[1:6]]
        u = sum(cells) / sum(WEIGHTS)
        res.append(dict(ped=ped, cells=cells, unit=u, err=[c / (w * u) - 1 for c, w in zip(cells, WEIGHTS)], isup=v[6]))
    return res


# ----------------------------------------------------------------------------- leak bench (MC LO leakage, disabled current)
def leak_job(corner, temp, vdd, runs, seed=7, net=NET, mode="mc"):
    name = f"leak_{mode}_{corner}_{temp}_{vdd}_{runs}"
    if mode == "mc":
        corner = corner + "_mm"
    deck = render("rf_leak.cir", lib=LIB, corner=corner, net=net, temp=temp, vdd=vdd, iref=IREF, flo=FLO, alo=ALO,
                  runs=runs, seed=seed, en=0 if mode == "off" else 1, per=PER)
    return dict(name=name, deck=deck, kind="leak", mode=mode, corner=corner, temp=temp, vdd=vdd, runs=runs)


def measure_leak(job, d):
    if job["mode"] == "off":
        txt = open(os.path.join(d, "log.txt")).read()
        m = re.search(r"ioff\s*=\s*(\S+)", txt)
        return dict(ioff=-float(m.group(1)))
    a = np.loadtxt(os.path.join(d, "leak.txt"))
    cut = [0] + [i for i in range(1, len(a)) if a[i, 0] < a[i - 1, 0]] + [len(a)]
    out = [lo_amp(a[i:j, 0], a[i:j, 1], 1.0e-9, 3.0e-9) for i, j in zip(cut[:-1], cut[1:])]
    return dict(leak=out)


# ----------------------------------------------------------------------------- plans
PHASES = [0, 30, 60, 90, 120, 150]   # LO phase offsets [deg] from "LO zero crossing at the nominal envelope centre"; |peak| is 180-periodic
PVT = [(c, T, v) for c in ("tt", "ss", "ff") for T in (-40, 27, 125) for v in (1.62, 1.8, 1.98)]
RC_PLAN = [(c, T, v) for c in ("ll", "hh", "hl", "lh") for T in (-40, 125) for v in (1.62, 1.98)]
SHORT = [("tt", 27, 1.8), ("ss", 125, 1.62), ("ff", -40, 1.98)]


def db(x):
    return 20 * math.log10(max(x, 1e-30))


def run_corners(pvts, taus, phases, net=NET, tag=""):
    jobs = []
    for c, T, v in pvts:
        for tau in taus:
            jobs.append(mixer_job(c, T, v, tau, 0, alo=0.0, net=net, tag=tag))     # envelope (LO static)
            for ph in phases:
                jobs.append(mixer_job(c, T, v, tau, ph, net=net, tag=tag))
    res = []
    for job, d, dt in pool(jobs):
        try:
            r = measure_mixer(job, d)
        except Exception as e:
            r = dict(error=str(e))
        res.append(dict(job={k: job[k] for k in job if k != "deck"}, res=r))
    return res


def summarize_mixer(res):
    env = [x for x in res if x["job"]["alo"] == 0 and "error" not in x["res"]]
    mix = [x for x in res if x["job"]["alo"] > 0 and "error" not in x["res"]]
    err = [x for x in res if "error" in x["res"]]
    key = lambda x: (x["job"]["corner"], x["job"]["temp"], x["job"]["vdd"], x["job"]["tau"])
    worst = {}
    for x in mix:   # worst over LO phase for each PVT/tau
        k = key(x)
        if k not in worst or x["res"]["vpk"] < worst[k]["res"]["vpk"]:
            worst[k] = x
    best = {}
    for x in mix:
        k = key(x)
        best[k] = max(best.get(k, 0), x["res"]["vpk"])
    print("\nPVT corner          tau  |  vpk worst-phase  best  | LO leak in-window / closed (dB re worst pk) | I_win  I_avg@10MHz | env sigma_fit/tau  fit rms")
    envd = {key(x): x for x in env}
    rows = []
    for k in sorted(worst):
        w = worst[k]["res"]
        leak = max(x["res"]["leak_in"] for x in mix if key(x) == k)
        leako = max(x["res"]["leak_out"] for x in mix if key(x) == k)
        e = envd.get(k, {}).get("res", {})
        iavg = max(x["res"]["i_avg"] for x in mix if key(x) == k)
        row = dict(corner=k[0], temp=k[1], vdd=k[2], tau_ps=round(k[3] * 1e12), vpk_worst=w["vpk"], ph_worst=worst[k]["job"]["ph"],
                   vpk_best=best[k], leak_in_db=db(leak / w["vpk"]), leak_out_db=db(leako / w["vpk"]), i_win=w["i_win"],
                   i_avg=iavg, i_idle=w["i_idle"], sigma_fit_tau=e.get("sigma_fit", float("nan")) / k[3],
                   sigma_mom_tau=e.get("sigma_mom", float("nan")) / k[3], fit_rms=e.get("fit_rms", float("nan")),
                   levels=[l / (e["levels"][0] or 1) for l in e["levels"]] if e.get("levels") else None)
        rows.append(row)
        print(f"{k[0]:>2} {k[1]:>4}C {k[2]:.2f}V {row['tau_ps']:>4}ps | {w['vpk']*1e3:7.1f} mV (ph {row['ph_worst']:>3}) {best[k]*1e3:6.1f} |"
              f"  {row['leak_in_db']:6.1f} / {row['leak_out_db']:6.1f} dB | {row['i_win']*1e3:5.2f} mA {row['i_avg']*1e6:6.1f} uA |"
              f"  {row['sigma_fit_tau']:.3f} ({row['sigma_mom_tau']:.3f})  {row['fit_rms']*100:5.2f} %")
    for x in err:
        print("ERROR", x["job"]["name"], x["res"]["error"])
    return rows


def worst_table(rows):
    def w(field, fn=min):
        r = fn(rows, key=lambda r: r[field])
        return r[field], f"{r['corner']}/{r['temp']}C/{r['vdd']}V/{r['tau_ps']}ps"
    out = {}
    out["vpk_worst"] = w("vpk_worst", min)
    out["leak_in_db"] = w("leak_in_db", max)
    out["leak_out_db"] = w("leak_out_db", max)
    out["i_avg"] = w("i_avg", max)
    out["i_win"] = w("i_win", max)
    out["fit_rms"] = w("fit_rms", max)
    out["sigma_fit_tau_max"] = w("sigma_fit_tau", max)
    out["sigma_fit_tau_min"] = w("sigma_fit_tau", min)
    print("\nWorst cases:")
    for k, (v, c) in out.items():
        print(f"  {k:<18} {v:.4g}  at {c}")
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("what", choices=["short", "full", "rc", "mc", "fault", "dac", "off", "netlist", "leakmc", "winlead"])
    ap.add_argument("--runs", type=int, default=40)
    ap.add_argument("--seed", type=int, default=7)
    ap.add_argument("--json", default=None)
    ap.add_argument("--reuse", action="store_true")
    a = ap.parse_args()
    global REUSE
    REUSE = a.reuse
    netlist()
    if a.what == "netlist":
        print("netlists in", NET); return
    out = {}
    if a.what in ("short", "full", "rc"):
        pvts = {"short": SHORT, "full": PVT, "rc": RC_PLAN}[a.what]
        taus = TAUS if a.what == "full" else ([80e-12, 240e-12] if a.what == "short" else [80e-12])
        res = run_corners(pvts, taus, PHASES if a.what == "short" else [0, 60, 120])
        rows = summarize_mixer(res)
        out = dict(rows=rows, worst=worst_table(rows))
    elif a.what == "winlead":
        # how early must WIN rise before D1? peak vs lead time, and the resulting average supply current
        jobs = [mixer_job(c, T, v, tau, 90, tlead=tl, tag="_wl") for c, T, v in SHORT + [("ss", -40, 1.62)]
                for tau in (80e-12,) for tl in (0.2e-9, 0.4e-9, 0.7e-9, 1.0e-9, 3e-9)]
        res = {}
        for job, d, dt in pool(jobs):
            r = measure_mixer(job, d)
            res[(job["corner"], job["temp"], job["vdd"], job["tau"], job["tlead"])] = r
        print("\nPVT / tau           lead:  " + "  ".join(f"{tl*1e9:5.1f}ns" for tl in (0.2e-9, 0.4e-9, 0.7e-9, 1.0e-9, 3e-9)))
        rows = []
        for c, T, v in SHORT + [("ss", -40, 1.62)]:
            for tau in (80e-12,):
                ref = res[(c, T, v, tau, 3e-9)]["vpk"]
                line = [res[(c, T, v, tau, tl)] for tl in (0.2e-9, 0.4e-9, 0.7e-9, 1.0e-9, 3e-9)]
                print(f"{c} {T:>4}C {v:.2f}V {tau*1e12:4.0f}ps vpk/vpk(3ns): " + "  ".join(f"{x['vpk']/ref:6.3f}" for x in line)
                      + "   I_avg uA: " + " ".join(f"{x['i_avg']*1e6:5.0f}" for x in line))
                rows.append(dict(pvt=(c, T, v, tau), vpk=[x["vpk"] for x in line], i_avg=[x["i_avg"] for x in line], i_idle=line[0]["i_idle"]))
        out = dict(rows=rows)
    elif a.what == "fault":
        fnet = fault_netlist("tail")
        res = run_corners(SHORT, [80e-12, 240e-12], PHASES, net=fnet, tag="_fault")
        rows = summarize_mixer(res)
        out = dict(rows=rows, worst=worst_table(rows))
        worst = min(r["vpk_worst"] for r in rows)
        tt = [r["vpk_worst"] for r in rows if r["corner"] == "tt"]
        print(f"\nFAULT (XMTA halved): worst-phase peak = {worst*1e3:.1f} mV over the short corners, "
              f"{min(tt)*1e3:.1f} mV at tt -> {'CAUGHT (output-peak row < 100 mV)' if worst < 0.1 else 'NOT CAUGHT'}; "
              f"LO leakage with the fault {max(r['leak_in_db'] for r in rows):.1f} dB (row -30 dB)")
    elif a.what in ("dac", "mc"):
        if a.what == "dac":
            jobs = [dac_job(c, T, v) for c, T, v in PVT]
        else:
            jobs = [dac_job("tt", 27, 1.8, runs=a.runs, seed=a.seed)]
        rows = []
        for job, d, dt in pool(jobs):
            res = measure_dac(job, d)
            rows.append(dict(job={k: job[k] for k in job if k != "deck"}, res=res))
        if a.what == "dac":
            print("\nPVT corner       | unit uA | cell currents uA (1:2:4:2:1)           | weight err %            | pedestal uA")
            for r in sorted(rows, key=lambda r: (r["job"]["corner"], r["job"]["temp"], r["job"]["vdd"])):
                x = r["res"][0]; j = r["job"]
                print(f"{j['corner']} {j['temp']:>4}C {j['vdd']:.2f}V | {x['unit']*1e6:6.1f} | " + " ".join(f"{c*1e6:6.1f}" for c in x["cells"]) +
                      " | " + " ".join(f"{e*100:+5.2f}" for e in x["err"]) + f" | {x['ped']*1e6:5.1f}")
            wm = max(abs(e) for r in rows for e in r["res"][0]["err"])
            print(f"worst |systematic weight error| over PVT: {wm*100:.2f} %")
        else:
            res = rows[0]["res"]
            errs = np.array([x["err"] for x in res])
            sd = errs.std(axis=0, ddof=1)
            print(f"\nMC {len(res)} runs seed {a.seed} (tt_mm, 27C, 1.8V): weight error 1-sigma per cell (%):",
                  " ".join(f"{s*100:.3f}" for s in sd), f"| max {sd.max()*100:.3f} % (spec 2 %, margin {2/sd.max()/100:.1f}x)")
            print("  unit current mean/sd uA:", f"{np.mean([x['unit'] for x in res])*1e6:.2f} / {np.std([x['unit'] for x in res], ddof=1)*1e6:.2f}")
            out = dict(sd=sd.tolist(), errs=errs.tolist())
        out.setdefault("rows", rows)
    elif a.what == "off":
        jobs = [leak_job(c, T, v, 1, mode="off") for c, T, v in PVT]
        rows = []
        for job, d, dt in pool(jobs):
            rows.append(dict(job={k: job[k] for k in job if k != "deck"}, res=measure_leak(job, d)))
        w = max(rows, key=lambda r: r["res"]["ioff"])
        for r in sorted(rows, key=lambda r: -r["res"]["ioff"])[:5]:
            print(f"{r['job']['corner']} {r['job']['temp']}C {r['job']['vdd']}V  I(EN=0) = {r['res']['ioff']*1e9:.1f} nA")
        print(f"worst disabled current {w['res']['ioff']*1e9:.1f} nA (budget 300 nA)")
        out = dict(rows=rows)
    elif a.what == "leakmc":
        jobs = [leak_job(c, T, v, a.runs, seed=a.seed) for c, T, v in SHORT]
        rows = []
        for job, d, dt in pool(jobs):
            r = measure_leak(job, d)
            rows.append(dict(job={k: job[k] for k in job if k != "deck"}, res=r))
            L = np.array(r["leak"])
            print(f"{job['corner']} {job['temp']}C {job['vdd']}V: LO leak (window open, no pulse) over {len(L)} MC runs: "
                  f"mean {L.mean()*1e3:.3f} mV, max {L.max()*1e3:.3f} mV")
        out = dict(rows=rows)
    if a.json:
        json.dump(out, open(a.json, "w"), indent=1, default=float)


if __name__ == "__main__":
    main()
