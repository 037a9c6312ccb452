"""Datasheet figures as small PNGs (matplotlib, no display).  Every function
takes measured or simulated arrays; none holds a number of its own."""
from __future__ import annotations

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .. import measure  # noqa: E402
from ..tools import atomic_write  # noqa: E402

SIZE = (6.4, 3.4)
DPI = 90


def _save(fig, png: Path) -> Path:
    """Write atomically (qushape.tools.atomic_write: a temporary file of this writer's own, renamed)."""
    import io
    png = Path(png)
    buf = io.BytesIO()
    fig.tight_layout()
    fig.savefig(buf, dpi=DPI, format="png")
    plt.close(fig)
    atomic_write(png, buf.getvalue())
    return png


def _span(curves, frac: float = 0.02, pad: float = 0.3e-9) -> tuple:
    """x limits (ns) that hold every curve's part above frac of its own peak."""
    lo, hi = np.inf, -np.inf
    for t, y in curves:
        y = np.abs(np.asarray(y))
        on = np.nonzero(y > frac * y.max())[0] if y.max() > 0 else []
        if len(on):
            lo, hi = min(lo, t[on[0]]), max(hi, t[on[-1]])
    if not np.isfinite(lo):
        return None
    return 1e9 * (lo - pad), 1e9 * (hi + pad)


def envelopes(model: dict, transistor: dict, png: Path) -> Path:
    """model/transistor: {setting: (t, i)} of the commuted envelope current."""
    fig, ax = plt.subplots(figsize=SIZE)
    for s, (t, i) in sorted(model.items()):
        line, = ax.plot(1e9 * t, 1e3 * i, "--", lw=1, label=f"set {s} model")
        if s in transistor:
            tt, it = transistor[s]
            ax.plot(1e9 * tt, 1e3 * (it - np.median(it)), "-", lw=1.4, color=line.get_color(), label=f"set {s} tt")
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("commuted tail current (mA)")
    ax.set_title("Envelope per delay setting (LO 1 GHz)")
    span = _span(list(model.values()) + [(t, i - np.median(i)) for t, i in transistor.values()])
    if span:
        ax.set_xlim(*span)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    return _save(fig, png)


def pulse_spectrum(tr: dict, mo: dict, title: str, png: Path) -> Path:
    """Output pulse and its amplitude spectrum, transistor (tr) and model (mo)."""
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]))
    for w, lab, st in ((mo, "model", "--"), (tr, "transistor tt", "-")):
        a1.plot(1e9 * w["t"], 1e3 * w["vout"], st, lw=1, label=lab)
        f, a = measure.spectrum(w["t"], w["vout"])
        db = 20 * np.log10(np.maximum(a, 1e-30) / a.max())
        keep = f <= 6e9
        a2.plot(f[keep] / 1e9, db[keep], st, lw=1, label=lab)
    span = _span([(tr["t"], tr["vout"]), (mo["t"], mo["vout"])], frac=0.05)
    if span:
        a1.set_xlim(*span)
    a1.set_xlabel("time (ns)")
    a1.set_ylabel("V(OUTP)-V(OUTN) (mV)")
    a1.set_title(title, fontsize=9)
    a2.axhline(-10, color="k", lw=0.6, ls=":")
    a2.set_ylim(-40, 2)
    a2.set_xlabel("frequency (GHz)")
    a2.set_ylabel("amplitude (dB re peak)")
    a2.set_title("spectrum; dotted: -10 dB", fontsize=9)
    for a in (a1, a2):
        a.grid(alpha=0.3)
        a.legend(fontsize=7)
    return _save(fig, png)


def tap_delay(rows: list, targets_ps, tol_frac: float, png: Path) -> Path:
    """rows: {'corner', 'setting', 'tap_ps'} from qushape.sim.tapdelay.sweep."""
    corners = list(dict.fromkeys(str(r["corner"]) for r in rows))
    fig, ax = plt.subplots(figsize=SIZE)
    for s, tgt in enumerate(targets_ps):
        ax.axhspan(tgt * (1 - tol_frac), tgt * (1 + tol_frac), color=f"C{s}", alpha=0.08)
        ax.axhline(tgt, color=f"C{s}", lw=0.6, ls=":")
        pts = [(corners.index(str(r["corner"])), r["tap_ps"]) for r in rows if r["setting"] == s and r["tap_ps"]]
        if pts:
            x, y = zip(*pts)
            ax.plot(x, y, "o-", color=f"C{s}", ms=4, label=f"set {s} ({tgt:g} ps)")
    ax.set_xticks(range(len(corners)))
    ax.set_xticklabels(corners, fontsize=7, rotation=15)
    ax.set_ylabel("tap delay (ps)")
    ax.set_title(f"Tap delay over corners; bands: target +-{100 * tol_frac:.0f} %", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    return _save(fig, png)


def weight_hist(currents: np.ndarray, weights, limit_pct: float, png: Path) -> Path:
    """Histogram of each cell's weight error over the Monte Carlo runs."""
    i = np.atleast_2d(currents)
    w = np.asarray(weights, dtype=float)
    unit = i.sum(axis=1, keepdims=True) / w.sum()
    err = 100 * (i / (w * unit) - 1)
    rms = measure.weight_error(i, w)
    fig, ax = plt.subplots(figsize=SIZE)
    bins = np.linspace(min(err.min(), -limit_pct * 2), max(err.max(), limit_pct * 2), 25)
    for k in range(err.shape[1]):
        ax.hist(err[:, k], bins=bins, histtype="step", lw=1.2, label=f"cell {k + 1} (w{w[k]:g}): {rms[k]:.2f} % rms")
    for x in (-limit_pct, limit_pct):
        ax.axvline(x, color="k", lw=0.6, ls=":")
    ax.set_xlabel("weight error (%)")
    ax.set_ylabel("runs")
    ax.set_title(f"DAC weight error, {i.shape[0]} Monte Carlo runs; dotted: +-{limit_pct:g} % (1 sigma limit)", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    return _save(fig, png)
