"""Measurements shared by every view (numpy model, Verilog-A twin, transistors).

Each takes plain arrays (time in s, volts or amps) so the source of the
waveform does not matter.
"""
from __future__ import annotations

import numpy as np
from scipy.optimize import curve_fit

from . import QushapeError


def crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool = True) -> np.ndarray:
    """Times where v crosses level, linearly interpolated."""
    s = np.sign(v - level)
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0))[0]
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def tap_delays(t: np.ndarray, taps: list, level: float) -> np.ndarray:
    """Delay of each tap interval T(k-1)->T(k) from the first rising crossing of each tap."""
    edges = []
    for k, v in enumerate(taps):
        c = crossings(t, np.asarray(v), level, rising=True)
        if c.size == 0:
            raise QushapeError(f"tap T{k} never crosses {level:.3g} V")
        edges.append(c[0])
    return np.diff(np.array(edges))


def monotonic(values) -> bool:
    return bool(np.all(np.diff(np.asarray(values)) > 0))


def weight_error(currents, weights) -> np.ndarray:
    """Per-cell weight error in %, RMS over runs about the nominal weight.

    currents: (runs, cells) or (cells,).  Each run is normalised to its own
    mean unit current (sum I / sum w), so a common scale drift is not an
    error but a cell that holds the wrong number of units is: the RMS over
    runs holds both the 1 sigma spread and any systematic error.
    """
    i = np.atleast_2d(np.asarray(currents, dtype=float))
    w = np.asarray(weights, dtype=float)
    if i.shape[1] != w.size:
        raise QushapeError(f"{i.shape[1]} cell currents for {w.size} weights")
    unit = i.sum(axis=1, keepdims=True) / w.sum()
    err = i / (w * unit) - 1.0
    return 100.0 * np.sqrt(np.mean(err ** 2, axis=0))


def _gauss(t, a, mu, s):
    return a * np.exp(-0.5 * ((t - mu) / s) ** 2)


def envelope_fit(t: np.ndarray, env: np.ndarray, sigma_hold: float | None = None) -> dict:
    """Gaussian fit of an envelope: sigma, centre, amplitude and RMS deviation.

    Two fits.  Free (amplitude, centre, sigma): `sigma`, `mu`, `amp` and
    `rms_free_pct`.  With `sigma_hold` (s), the spec's envelope-fit figure
    `rms_dev_pct`: amplitude and centre free, sigma held at the hand figure,
    so a wrong weight, which a free fit absorbs into its sigma, shows
    (docs/spec-review.md, measurement definitions).  Each RMS deviation is
    taken over |t - mu| <= 3 sigma of its own fit (the pulse; the baseline
    outside holds no shape information), in % of the envelope's peak.
    """
    env = np.asarray(env, dtype=float)
    peak = env.max()
    if peak <= 0:
        raise QushapeError("envelope has no positive peak")
    m0 = np.sum(env)
    mu0 = np.sum(t * env) / m0
    s0 = np.sqrt(max(np.sum((t - mu0) ** 2 * env) / m0, (t[1] - t[0]) ** 2))
    (a, mu, s), _ = curve_fit(_gauss, t, env, p0=[peak, mu0, s0], maxfev=20000)
    s = abs(s)
    out = {"sigma": s, "mu": mu, "amp": a, "rms_free_pct": _rms_pct(t, env, a, mu, s, peak)}
    if sigma_hold is not None:
        if not sigma_hold > 0:
            raise QushapeError(f"held sigma {sigma_hold!r} s is not positive")
        (ah, muh), _ = curve_fit(lambda x, aa, mm: _gauss(x, aa, mm, sigma_hold), t, env, p0=[a, mu], maxfev=20000)
        out.update({"mu_held": muh, "amp_held": ah, "sigma_held": sigma_hold,
                    "rms_dev_pct": _rms_pct(t, env, ah, muh, sigma_hold, peak)})
    return out


def _rms_pct(t, env, a, mu, s, peak) -> float:
    win = np.abs(t - mu) <= 3 * s
    return float(100.0 * np.sqrt(np.mean((env[win] - _gauss(t[win], a, mu, s)) ** 2)) / peak)


def spectrum(t: np.ndarray, v: np.ndarray, df: float = 2e6):
    """One-sided amplitude spectrum, zero-padded to a resolution df."""
    dt = t[1] - t[0]
    n = int(2 ** np.ceil(np.log2(max(1.0 / (df * dt), v.size))))
    f = np.fft.rfftfreq(n, dt)
    return f, np.abs(np.fft.rfft(v - 0.0, n)) * dt


def centre_and_bw(t: np.ndarray, v: np.ndarray, drop_db: float = 10.0) -> dict:
    """Centre frequency (mid of the -10 dB points) and -10 dB bandwidth of a pulse."""
    f, a = spectrum(t, v)
    pk = int(np.argmax(a))
    lvl = a[pk] * 10 ** (-drop_db / 20.0)
    lo = pk
    while lo > 0 and a[lo] > lvl:
        lo -= 1
    hi = pk
    while hi < a.size - 1 and a[hi] > lvl:
        hi += 1

    def edge(i0, i1):
        return f[i0] + (lvl - a[i0]) * (f[i1] - f[i0]) / (a[i1] - a[i0])

    fl = 0.0 if a[lo] > lvl else edge(lo, lo + 1)
    fh = edge(hi - 1, hi)
    return {"fc": 0.5 * (fl + fh), "bw": fh - fl, "fl": fl, "fh": fh, "fpeak": f[pk]}


def diff_peak(v: np.ndarray) -> float:
    return float(np.max(np.abs(v)))


def lo_leakage(t: np.ndarray, v: np.ndarray, t_quiet: float, t_pulse: tuple) -> float:
    """LO leakage in dB relative to the pulse peak.

    Leak amplitude is the peak |v| after t_quiet (pulse over and settled);
    the pulse peak is taken inside t_pulse = (start, stop).
    """
    quiet = np.abs(v[t >= t_quiet])
    pulse = np.abs(v[(t >= t_pulse[0]) & (t <= t_pulse[1])])
    if quiet.size == 0 or pulse.size == 0:
        raise QushapeError("waveform too short for the LO leakage windows")
    return float(20 * np.log10(max(quiet.max(), 1e-18) / pulse.max()))


def edge_jitter(edge_times) -> float:
    """RMS jitter of a set of edge times (s), about their mean."""
    e = np.asarray(edge_times, dtype=float)
    if e.size < 2:
        raise QushapeError("jitter needs at least two edges")
    return float(np.std(e, ddof=1))


def avg_current(t: np.ndarray, i: np.ndarray) -> float:
    """Time-averaged current (trapezoidal) over the whole record."""
    return float(np.trapezoid(i, t) / (t[-1] - t[0]))


def rel_diff(a: float, b: float) -> float:
    """|a - b| / |b| in %."""
    return float(100.0 * abs(a - b) / abs(b))




def iq_envelope(v_i: np.ndarray, v_q: np.ndarray, t: np.ndarray, f_lo: float) -> np.ndarray:
    """Envelope of an up-converted pulse seen only at the output, from two runs whose LO
    differs by 90 degrees (I: the bench's LO sin(2 pi f_lo t), Q: the same LO + 90 deg).

    I + jQ is turned back to baseband with the bench's own LO (times exp(+j 2 pi f_lo t)):
    the pulse becomes e(t) at a fixed phase and LO leakage a constant phasor, removed as
    the complex median of the record (the pulse fills a small part of it), after the
    offset of each run; the envelope
    is the magnitude.  Why two runs and not a demodulation of one: at 1 GHz LO the
    envelope (sigma 88 to 263 ps) is as wide in frequency as the carrier, so the 2 f_lo
    image of a one-run demodulation cannot be filtered off without widening the pulse
    (on the schematic it missed the tail-current sigma by 30 to 45 %).  With a quadrature
    pair the image cancels for a sinusoidal mixer; a switching mixer leaves a ripple at
    multiples of 4 f_lo.  Both records must share the time grid t.
    """
    v_i = np.asarray(v_i, dtype=float)
    v_q = np.asarray(v_q, dtype=float)
    t = np.asarray(t, dtype=float)
    if not (v_i.shape == v_q.shape == t.shape):
        raise QushapeError(f"I, Q and time records differ in length ({v_i.size}, {v_q.size}, {t.size})")
    # output offsets first (a constant in each run), then the LO leakage (a constant after derotation)
    z = ((v_i - np.median(v_i)) + 1j * (v_q - np.median(v_q))) * np.exp(2j * np.pi * f_lo * t)
    z -= np.median(z.real) + 1j * np.median(z.imag)
    return np.abs(z)
