"""What each qushape command does; cli.py only parses."""
from __future__ import annotations

import json
import sys

import numpy as np

from . import QushapeError, project_root
from .tables import load_design
from .tools import atomic_write


def progress(done: int, total: int, what: str = "") -> None:
    bar = "#" * int(30 * done / total)
    print(f"\r[{bar:<30}] {done}/{total} {what}", end="" if done < total else "\n", file=sys.stderr, flush=True)


# ---------------------------------------------------------------- spec
def cmd_spec(args) -> int:
    from .spec import spectrum_rows, table
    rows = table()
    if args.json:
        print(json.dumps({"rows": rows, "spectrum": spectrum_rows()}, indent=1, default=float))
        return 0
    print(format_spec(rows))
    print()
    print(format_spectrum(spectrum_rows()))
    return 0


def format_spec(rows) -> str:
    head = f"{'row':<21} {'user figure':<34} {'our limit':<34} {'hand':>10} {'margin':>8}  basis"
    lines = [head, "-" * len(head)]
    for r in rows:
        m = "" if r["margin"] is None else f"{r['margin']:+.1f}{' dB' if r['unit'] == 'dB' else '%'}"
        lines.append(f"{r['name']:<21} {r['user']:<34} {r['limit']:<34} {r['hand']:>8.4g} {r['hand_unit'].split()[0][:3]:<3}"
                     f"{m:>8}  {r['hand_note']}")
        if r["revised"]:
            lines.append(f"{'':<21} revised: {r['revised']}")
        if r["added"]:
            lines.append(f"{'':<21} added: {r['added']}")
    return "\n".join(lines)


def format_spectrum(rows) -> str:
    lines = ["hand spectrum (Gaussian envelope on the LO, crest aligned; axial resolution c/(2 BW)):",
             f"{'set':>3} {'tau ps':>6} {'LO GHz':>6} {'sigma ps':>8} {'fc GHz':>7} {'BW GHz':>7} {'axial cm':>8}"]
    for r in rows:
        lines.append(f"{r['setting']:>3} {r['tau_ps']:>6} {r['lo_ghz']:>6} {r['sigma_ps']:>8.1f} {r['fc_ghz']:>7.3f}"
                     f" {r['bw_ghz']:>7.3f} {r['axial_cm']:>8.2f}")
    return "\n".join(lines)


def cmd_open(args) -> int:
    from pathlib import Path
    from .gates import figures_from_report, format_open, propose
    if args.propose:
        if not Path(args.propose).is_file():
            raise QushapeError(f"report {args.propose} not found")
        print(propose(figures_from_report(args.propose)))
        return 0
    print(format_open())
    return 0


# ---------------------------------------------------------------- behavioural
def cmd_char(args) -> int:
    from .behavioural import sweep
    rows = sweep(run_va=not args.no_va, progress=lambda i, n: progress(i, n, "behavioural sweep"))
    text = format_char(rows)
    print(text)
    atomic_write(project_root() / "reports" / "behavioural.md", "# Behavioural view\n\n```\n" + text + "\n```\n")
    return 0


def format_char(rows) -> str:
    keys = ("sigma_ps", "rms_dev_pct", "fc_ghz", "bw_ghz", "axial_cm", "peak_mv", "leak_db")
    lines = [f"{'set':>3} {'LO':>4} {'view':<6} " + " ".join(f"{k:>11}" for k in keys)]
    for r in rows:
        for view in ("model", "va"):
            if view in r:
                lines.append(f"{r['setting']:>3} {r['lo_ghz']:>4} {view:<6} "
                             + " ".join(f"{r[view][k]:>11.4g}" for k in keys))
    return "\n".join(lines)


def cmd_sim(args) -> int:
    if args.bench == "corners":
        return sim_corners(args)
    if args.bench == "check":
        return sim_check(args)
    if args.view == "extracted" and args.bench != "envelope":
        if args.pulse:
            raise QushapeError("sim mc --view extracted --pulse: the pulse Monte Carlo runs on the schematic view only")
        return sim_mc_schematic(args)
    if args.view in ("schematic", "extracted") and args.bench == "envelope":
        return sim_envelope_schematic(args)
    if args.view == "schematic":
        return sim_envelope_schematic(args) if args.bench == "envelope" else sim_mc_schematic(args)
    if args.bench == "envelope":
        return sim_envelope_behavioural(args)
    return sim_mc_behavioural(args)


def sim_check(args) -> int:
    """The CI gate on the schematic: every simulated row at the spec's gate corners, the planted faults,
    and the run held to the open-figures list; exit 1 on any disagreement or a fault not caught."""
    from .gates import format_open, reconcile
    from .sim import sweep
    out = sweep.run(sweep.parse_rows(None), short=True, jobs=args.jobs, resume=args.resume, faults=True)
    _print_rows(out["rows"])
    problems = reconcile(out["figures"])
    problems += [f"planted fault {f['fault']} NOT CAUGHT: {f['figures']}" for f in out["faults"] if not f["caught"]]
    print(f"wrote {out['report'].with_suffix('.md')} and .json")
    print(format_open())
    for p in problems:
        print(f"GATE: {p}")
    print("gate: the run agrees with the open-figures list" if not problems else f"gate: {len(problems)} problem(s)")
    return 1 if problems else 0


def _print_rows(res: dict) -> None:
    for name, r in res.items():
        if r["pass"] is None:
            continue
        m = "-" if r["margin_pct"] is None else f"{r['margin_pct']:+.3g} {r['margin_unit']}"
        w = "-" if r["worst"] is None else f"{r['worst']:.4g} {r['worst_unit']}"
        print(f"{name:<21} {w:>14}  margin {m:<18} {'PASS' if r['pass'] else 'FAIL'}  at {r['corner']}")


def sim_corners(args) -> int:
    from .sim import sweep
    rows = sweep.parse_rows(args.rows)
    out = sweep.run(rows, short=args.short, jobs=args.jobs, resume=args.resume, report=args.report)
    res = out["rows"]
    _print_rows(res)
    print(f"wrote {out['report'].with_suffix('.md')} and .json")
    return 0 if all(r["pass"] for r in res.values() if r["pass"] is not None) else 1


def envelope_rc(fet: str, rc: str | None) -> tuple:
    """(R/C pair, where it came from) for `sim envelope`: the one given, else the pair the spec's
    gate corners put with this FET corner (tt/typ, ss/hh, ff/ll), else typ (sf, fs)."""
    if rc is not None:
        return rc, "given by --rc"
    from .tables import load_spec
    pairs = {g["process"]: g["rc"] for g in load_spec()["gate"]["corners"]}
    if fet in pairs:
        return pairs[fet], f"paired with {fet} in spec/shaper.yaml gate.corners"
    return "typ", f"{fet} has no gate corner in spec/shaper.yaml: typical"


def gate_line(label: str, value: str, v) -> str:
    """One printed figure with its gate verdict (qushape.gates.judge)."""
    return (f"  {label:<22} {value:<44} limit {v.limit:<18} margin {v.margin:+7.1f} {v.margin_unit:<10} "
            f"{'PASS' if v.ok else 'FAIL'}")


def cell_errors_pct(cells, weights) -> np.ndarray:
    """Signed error of each cell current against its nominal share of the total, %."""
    i, w = np.asarray(cells, dtype=float), np.asarray(weights, dtype=float)
    return 100.0 * (i / (w * i.sum() / w.sum()) - 1.0)


def reference_text(iref, cells, weights) -> str:
    """The ptat_ref current into IREF_DAC and the unit current per unit of it (the DAC's mirror gain)."""
    unit = float(np.sum(cells)) / float(np.sum(weights))
    return f"{1e6*iref:.2f} uA from ptat_ref into IREF_DAC; unit cell {1e6*unit:.1f} uA = {unit/iref:.2f} x IREF"


def _verdict_text(verdicts) -> str:
    bad = sum(not v.ok for v in verdicts)
    return (f"all {len(verdicts)} figures pass" if not bad else f"{bad} of {len(verdicts)} figures FAIL")


def sim_envelope_behavioural(args) -> int:
    from .behavioural import pulse_figures
    from .gates import judge
    from .model.behav import params_from_design, simulate
    from .spec import hand_envelope_sigma
    p = params_from_design(args.setting)
    w = simulate(p)
    print(f"behavioural view, setting {args.setting} (corner {args.corner}{'/' + args.rc if args.rc else ''}, "
          f"{args.temp:g} C, {args.vdd:g} V are transistor conditions; the model is nominal)")
    vs = []

    def show(label, value, v):
        vs.append(v)
        print(gate_line(label, value, v))

    for k, x in enumerate(1e12 * np.diff(w["taps"])):
        show(f"tap T{k}->T{k+1}", f"{x:.1f} ps", judge("tap_delay", x, setting=args.setting))
    # DC current of each cell when steered on alone (what the transistor bench measures)
    cells = [wk * (1 + ek) * p.iunit for wk, ek in zip(p.weights, p.cell_err)]
    for k, (cur, e) in enumerate(zip(cells, cell_errors_pct(cells, p.weights))):
        show(f"DAC cell {k+1} (w {p.weights[k]:g})", f"{1e6*cur:.1f} uA, weight error {e:+.2f} %",
             judge("dac_weight_error", abs(e)))
    hs = hand_envelope_sigma(load_design())["value"]
    fit = pulse_figures(p, w)   # the model's own figures: the envelope fit with sigma held, and free
    dev = 100 * (fit["sigma_over_tau"] / hs - 1)
    show("envelope sigma", f"{fit['sigma_ps']:.1f} ps = {fit['sigma_over_tau']:.3f} tau ({dev:+.1f} % of hand {hs:.3f})",
         judge("envelope_sigma", dev))
    show("RMS dev from Gaussian", f"{fit['rms_dev_pct']:.2f} % of peak, sigma held at hand (free fit "
         f"{fit['rms_free_pct']:.2f} %)", judge("envelope_rms_dev", fit["rms_dev_pct"]))
    print(_verdict_text(vs))
    return 0 if all(v.ok for v in vs) else 1


def sim_envelope_schematic(args) -> int:
    """Transistor view (schematic, or --view extracted: the PEX netlist in the same bench, envelope from the
    outputs' I/Q pair): the whole-shaper pulse at its worst LO phase and tb_dac at the same corner; every printed
    figure is held to its spec row, exit 1 when one fails."""
    import os
    from .sim import benches, dac
    from .sim.corners import Corner, row_lo
    rc, why = envelope_rc(args.corner, args.rc)
    c = Corner(args.corner, rc, args.temp, args.vdd)
    workers = min(4, len(os.sched_getaffinity(0)))
    if args.view == "extracted":
        from .sim.extracted import pex_bench_net, search_point
        print(f"extracted view (PEX netlist, ngspice), setting {args.setting}, {c}; R/C pair {rc} ({why})")
        f = search_point(c, args.setting, pex_bench_net(), "_envelope", jobs=workers)
        f["runs"] = f["lo_runs"]
        note = "sigma and RMS from the worse of two I/Q output pairs"
    else:
        print(f"schematic view (transistors, ngspice), setting {args.setting}, {c}; R/C pair {rc} ({why})")
        f = benches.shaper_search(c, args.setting, benches.netlists(("shaper",)), f_lo=row_lo("out_peak"),
                                  workers=workers, tag="_envelope")
        note = "sigma and RMS are the worst over them"
    d = dac.dac_currents(c, view=args.view)
    vs = envelope_lines(f, d.cells[0], d.iref[0], args.setting)
    print(f"({f['runs']} pulse runs over LO phase; {note}; LO offset from the zero at the envelope centre; DAC weight "
          "error: this corner's cells against the 1-sigma MC row's limit)")
    print(_verdict_text(vs))
    return 0 if all(v.ok for v in vs) else 1


def envelope_lines(f: dict, cells, iref: float, setting: int) -> list:
    """Print the envelope command's figures, each with its gate; returns the verdicts. ``iref``: the
    ptat_ref current into IREF_DAC the cells were measured with (printed beside them, not gated)."""
    from .gates import judge
    weights = load_design()["dac"]["weights"]
    vs = []

    def show(label, value, v):
        vs.append(v)
        print(gate_line(label, value, v))

    show("tap delay", f"{f['tau_ps']:.1f} ps (D1..D5 drive edges)", judge("tap_delay", f["tau_ps"], setting=setting))
    for k, (cur, e) in enumerate(zip(cells, cell_errors_pct(cells, weights))):
        show(f"DAC cell {k+1} (w {weights[k]:g})", f"{1e6*cur:.1f} uA, weight error {e:+.2f} %",
             judge("dac_weight_error", abs(e)))
    print(f"  {'DAC reference':<22} {reference_text(iref, cells, weights)}")
    show("envelope sigma", f"{f['sigma_ps']:.1f} ps = {f['sigma_over_tau']:.3f} tau ({f['sigma_dev_pct']:+.1f} % of hand)",
         judge("envelope_sigma", f["sigma_dev_pct"]))
    show("RMS dev from Gaussian", f"{f['rms_dev_pct']:.2f} % of peak, sigma held at hand (free fit "
         f"{f['rms_free_pct']:.2f} %)", judge("envelope_rms_dev", f["rms_dev_pct"]))
    show("output peak", f"{f['peak_mv']:.1f} mV worst LO ({f['worst_offset_deg']:+g} deg), crest {f['peak_crest_mv']:.1f}",
         judge("out_peak", f["peak_mv"]))
    return vs


def sim_mc_schematic(args) -> int:
    from .gates import judge
    from .sim.corners import nominal
    from .sim.dac import dac_currents, weight_error
    view = getattr(args, "view", "schematic")
    if args.pulse:
        from .cli import SEED_MAX
        if args.seed + args.runs - 1 > SEED_MAX:   # pulse run k has seed+k; ngspice skips a seed past INT_MAX
            raise QushapeError(f"--pulse: seeds {args.seed}..{args.seed + args.runs - 1} pass {SEED_MAX}")
    d = dac_currents(nominal(), runs=args.runs, seed=args.seed, view=view)
    cur = d.cells
    err = weight_error(cur)
    print(f"{view} DAC Monte Carlo ({nominal()}, device mismatch): {len(cur)} runs, seed {args.seed}")
    vs = [judge("dac_weight_error", e) for e in err]
    for k, (e, v) in enumerate(zip(err, vs)):
        print(gate_line(f"cell {k+1}", f"{1e6*cur[:, k].mean():.1f} uA mean, weight error {e:.2f} % (1 sigma RMS)", v))
    sd = f"; IREF sd {1e6*d.iref.std(ddof=1):.2f} uA over the runs" if len(d.iref) > 1 else ""
    print(f"  reference: {reference_text(d.iref.mean(), cur.mean(axis=0), load_design()['dac']['weights'])}{sd}")
    ok = all(v.ok for v in vs)
    if args.pulse:
        ok = _pulse_mc(args) and ok
    return 0 if ok else 1


def _pulse_mc(args) -> bool:
    """Whole-shaper pulse with mismatch (tt_mm): spread of sigma/tau, fit and peak; run k has seed+k.
    Each run is at LO phase 0 (not the worst phase): the peak is printed, not gated."""
    import numpy as np
    from .gates import judge, worst
    from .sim.corners import corner_lib, nominal, row_lo
    from .sim.runner import run_parallel
    from .sim.shaper import netlist, pulse, pulse_figures
    c = nominal(mm=True)
    f_lo = row_lo("out_peak")
    corner_lib()
    net = netlist()   # once: parallel runs must not re-netlist the shared file under each other
    jobs = [lambda k=k: pulse(c, args.setting, f_lo=f_lo, net=net, seed=args.seed + k) for k in range(args.runs)]
    figs = [pulse_figures(w) for w in run_parallel(jobs, f"pulse MC setting {args.setting}")]
    st = np.array([f["sigma_over_tau"] for f in figs])
    pk = np.array([f["peak_mv"] for f in figs])
    sd = lambda x: x.std(ddof=1) if len(x) > 1 else 0.0
    print(f"schematic pulse Monte Carlo ({c}, setting {args.setting}, LO {f_lo / 1e9:g} GHz, phase 0): "
          f"{len(figs)} runs, seeds {args.seed}..{args.seed + args.runs - 1}")
    vs = []
    for row, key, label in (("envelope_sigma", "sigma_dev_pct", "sigma/tau dev"), ("envelope_rms_dev", "rms_dev_pct",
                                                                                   "fit RMS (held)")):
        k = worst(row, {i: f[key] for i, f in enumerate(figs)})
        vs.append(judge(row, figs[k][key]))
        print(gate_line(f"worst {label}", f"{figs[k][key]:+.2f} % (seed {args.seed + k})", vs[-1]))
    print(f"  sigma/tau  mean {st.mean():.3f}  sd {sd(st):.3f}")
    print(f"  peak       mean {pk.mean():.1f} mV  sd {sd(pk):.1f} mV  min {pk.min():.1f} mV (LO phase 0, not gated)")
    return all(v.ok for v in vs)


def sim_mc_behavioural(args) -> int:
    from .behavioural import model_mc
    from .gates import judge
    res = model_mc(args.runs, args.seed)
    print(f"behavioural DAC Monte Carlo: {args.runs} runs, seed {args.seed}")
    vs = [judge("dac_weight_error", e) for e in res["weight_err_pct"]]
    for k, (e, v) in enumerate(zip(res["weight_err_pct"], vs)):
        print(gate_line(f"cell {k+1}", f"weight error {e:.2f} % (1 sigma RMS)", v))
    s = res["sigma_over_tau"]
    print(f"  sigma/tau: mean {s.mean():.4f}, spread {s.std(ddof=1) if s.size > 1 else 0.0:.4f}")
    return 0 if all(v.ok for v in vs) else 1


def cmd_agree(args) -> int:
    if args.view != "va":
        return agree_transistor(args)
    from .behavioural import sweep
    from .gates import judge, worst
    from .measure import rel_diff
    rows = sweep(run_va=True, progress=lambda i, n: progress(i, n, "model vs Verilog-A"))
    diffs = {}
    print(f"{'set':>3} {'LO':>4} {'sigma m/va ps':>17} {'d%':>6} {'fc m/va GHz':>15} {'d%':>6} {'BW m/va GHz':>15} {'d%':>6}")
    for r in rows:
        m, v = r["model"], r["va"]
        ds, df, db = (rel_diff(v[k], m[k]) for k in ("sigma_ps", "fc_ghz", "bw_ghz"))
        diffs.update({(r["setting"], r["lo_ghz"], "sigma"): ds, (r["setting"], r["lo_ghz"], "BW"): db})
        print(f"{r['setting']:>3} {r['lo_ghz']:>4} {m['sigma_ps']:>8.2f}/{v['sigma_ps']:<8.2f} {ds:>6.2f} "
              f"{m['fc_ghz']:>7.3f}/{v['fc_ghz']:<7.3f} {df:>6.2f} {m['bw_ghz']:>7.3f}/{v['bw_ghz']:<7.3f} {db:>6.2f}")
    k = worst("agreement", diffs)
    v = judge("agreement", diffs[k])
    print(f"worst sigma/BW difference {diffs[k]:.2f} % (set{k[0]} LO {k[1]:g} GHz {k[2]}; limit {v.limit}, margin {v.margin:+.2f} {v.margin_unit})")
    return 0 if v.ok else 1


def agree_transistor(args) -> int:
    """--view schematic|extracted: pulse benches against the behavioural model (issue 5)."""
    from . import agree
    settings = tuple(sorted(set(args.setting))) if args.setting else tuple(range(len(load_design()["delay"]["settings_ps"])))
    rows = agree.run(args.view, settings=settings, los=sorted(set(args.lo)) if args.lo else None, jobs=args.jobs)
    text = agree.table(rows, args.view)
    print(text)
    if not args.setting and not args.lo:  # only the whole sweep is the report
        from .sim.corners import nominal
        atomic_write(project_root() / "reports" / f"agree-{args.view}.md", agree.report_md(rows, args.view, str(nominal())))
    from .gates import judge
    return 0 if judge("agreement", agree.worst(rows)).ok else 1


def cmd_views(args) -> int:
    from .views.write import write_views
    res = write_views(short=args.short, jobs=args.jobs)
    root = project_root()
    for p in res["written"]:
        print(f"wrote {p.relative_to(root) if p.is_relative_to(root) else p}")
    for k, v in res["datasheet"]["notes"].items():
        print(f"datasheet: {k} not included: {v}")
    for k, v in res["skipped"].items():
        print(f"skipped {k}: {v}")
    # a datasheet section left out (its run failed, or no layout) is as much a gap as a skipped view
    return 1 if res["skipped"] or res["datasheet"]["notes"] else 0


def cmd_layout(args) -> int:
    from .verify import signoff
    r = signoff.layout(args.floorplan)
    print(signoff.format_layout(r))
    return 0 if r["area_ok"] else 1


def cmd_drc(args) -> int:
    from .verify import signoff
    r = signoff.drc(args.floorplan)
    print(signoff.format_drc(r))
    return 0 if r["ok"] else 1


def cmd_lvs(args) -> int:
    from .verify import signoff
    r = signoff.lvs(args.floorplan)
    print(signoff.format_lvs(r))
    return 0 if r["ok"] else 1


def cmd_pex(args) -> int:
    from .verify import signoff
    r = signoff.pex(args.floorplan, mode="full" if args.full_rc else "signal")
    print(signoff.format_pex(r))
    return 0 if r["ok"] else 1


def cmd_later(args) -> int:
    raise QushapeError(f"'{args.cmd}' needs the transistor layout, which is not built yet in this release")


def dispatch(args) -> int:
    table = {"spec": cmd_spec, "open": cmd_open, "char": cmd_char, "sim": cmd_sim, "agree": cmd_agree, "views": cmd_views,
             "layout": cmd_layout, "drc": cmd_drc, "lvs": cmd_lvs, "pex": cmd_pex}
    return table.get(args.cmd, cmd_later)(args)
