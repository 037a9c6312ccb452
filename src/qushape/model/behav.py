"""Numpy behavioural model of the shaper.

trigger -> taps T0..T5 (tap delay tau) -> DAC cell k conducts from T(k-1) to
T(k) with tanh edges (finite edge rate) -> envelope current -> Gilbert mixer
(tanh switching of a sinusoidal LO, LO feed-through) -> differential current
into (2 R_L || 100 ohm) with the output pole.  Every parameter comes from
spec/design.yaml and the hand analysis; nothing is fitted to a transistor
waveform.  The Verilog-A twin (shaper.va) writes the same equations.
"""
from __future__ import annotations

from dataclasses import dataclass, field, replace

import numpy as np
from scipy.signal import lfilter

from .. import QushapeError
from ..tables import load_design, tau_s

TANH_RISE = 2.0 * np.arctanh(0.8)  # 10-90 % rise of 0.5(1+tanh(t/t0)) in units of t0
R_CM = 1.0e6  # bench common-mode resistors (each side to ground), also in the VA bench


@dataclass(frozen=True)
class ShaperParams:
    tau: float                     # tap delay, s
    weights: tuple                 # DAC weights in units
    iunit: float                   # DAC unit current, A
    t0: float                      # tanh edge time constant, s
    t_trig: float                  # trigger edge, s
    t_first: float                 # trigger to T0, s
    i_tail: float                  # mixer tail current, A
    eta: float                     # tail fraction steered at nominal envelope peak
    r_load: float                  # res_high_po load per side, ohm
    r_ext: float                   # external differential load, ohm
    c_side: float                  # capacitance per output side at the quad drains, F
    c_couple: float                # series output coupling MIM per side, F
    lo_amp: float                  # LO differential amplitude, V
    lo_vsw: float                  # switching softness, V
    f_lo: float                    # Hz
    lo_phase_deg: float            # SIN phase of the LO source, degrees
    lo_leak: float                 # LO feed-through as a fraction of i_tail
    cell_err: tuple = field(default=(0.0, 0.0, 0.0, 0.0, 0.0))  # relative error per cell

    @property
    def peak_units(self) -> float:
        """Nominal envelope peak in units: the mixer is scaled to it."""
        return float(max(load_design()["dac"]["weights"]))

    @property
    def r_diff(self) -> float:
        """Differential resistance the quad sees at mid-band (coupling cap shorted)."""
        return 1.0 / (1.0 / (2 * self.r_load) + 1.0 / self.r_out)

    @property
    def r_out(self) -> float:
        """External load in parallel with the bench's common-mode resistors."""
        return 1.0 / (1.0 / self.r_ext + 1.0 / (2 * R_CM))

    @property
    def t_hp(self) -> float:
        """Time constant of the output coupling high-pass."""
        return (2 * self.r_load + self.r_out) * self.c_couple / 2.0

    @property
    def t_end(self) -> float:
        """Last tap edge: the envelope is over."""
        return self.t_trig + self.t_first + len(self.weights) * self.tau

    @property
    def t_centre(self) -> float:
        n = len(self.weights)
        return self.t_trig + self.t_first + 0.5 * n * self.tau


def params_from_design(setting: int = 1, f_lo: float | None = None, lo_phase_deg: float | None = None,
                       weights=None, i_tail_scale: float = 1.0, t_trig: float = 0.2e-9,
                       tau: float | None = None) -> ShaperParams:
    """Model parameters for one delay setting from spec/design.yaml.

    tau (s) replaces the setting's design tap delay (the model at a corner's measured timing).
    lo_phase_deg=None aligns the LO crest with the envelope centre (trigger
    coherent with the LO, as in the radar).  f_lo None: the out_peak row's LO.
    """
    if f_lo is None:
        from ..sim.corners import row_lo
        f_lo = row_lo("out_peak")
    if not 0.1e9 <= f_lo <= 10e9:
        raise QushapeError(f"LO frequency {f_lo:g} Hz outside 0.1-10 GHz")
    d = load_design()
    tau = tau_s(setting) if tau is None else float(tau)
    dac, mix, dl = d["dac"], d["mixer"], d["delay"]
    w = tuple(float(x) for x in (weights if weights is not None else dac["weights"]))
    p = ShaperParams(
        tau=tau, weights=w, iunit=dac["iunit_ua"] * 1e-6,
        t0=dl["edge_rise_frac"] * tau / TANH_RISE, t_trig=t_trig,
        t_first=dl["t_first_ps"] * 1e-12,
        i_tail=mix["i_tail_ma"] * 1e-3 * i_tail_scale, eta=mix["eta"],
        r_load=mix["r_load_ohm"], r_ext=mix["r_ext_diff_ohm"], c_side=mix["c_out_ff"] * 1e-15,
        c_couple=mix["c_couple_pf"] * 1e-12,
        lo_amp=mix["lo"]["amp_v"], lo_vsw=mix["lo"]["vsw"], f_lo=f_lo, lo_phase_deg=0.0,
        lo_leak=lo_leak_fraction(d),
    )
    if lo_phase_deg is None:
        # crest of A*sin(2 pi f t + phi) at the envelope centre
        lo_phase_deg = np.degrees(np.pi / 2 - 2 * np.pi * f_lo * p.t_centre) % 360.0
    return replace(p, lo_phase_deg=float(lo_phase_deg))


def lo_leak_fraction(d: dict) -> float:
    """Nominal LO feed-through of the model: the 1 sigma tail mismatch current
    as a fraction of the tail (the spec check uses 3 sigma)."""
    from ..spec import pedestal_tail_a, tail_sigma_delta  # hand analysis owns the formula
    return tail_sigma_delta(d) * pedestal_tail_a(d) / (d["mixer"]["i_tail_ma"] * 1e-3)


def time_grid(p: ShaperParams, dt: float = 0.5e-12, t_stop: float | None = None) -> np.ndarray:
    if t_stop is None:
        t_stop = p.t_end + 8 * p.t_hp + 2e-9
    return np.arange(0.0, t_stop, dt)


def tap_times(p: ShaperParams) -> np.ndarray:
    """Times of taps T0..Tn."""
    return p.t_trig + p.t_first + p.tau * np.arange(len(p.weights) + 1)


def dac_currents(p: ShaperParams, t: np.ndarray) -> np.ndarray:
    """Current of each DAC cell (rows) over t: one tap interval each, tanh edges."""
    taps = tap_times(p)
    out = np.empty((len(p.weights), t.size))
    for k, (wk, ek) in enumerate(zip(p.weights, p.cell_err)):
        on = 0.5 * (np.tanh((t - taps[k]) / p.t0) - np.tanh((t - taps[k + 1]) / p.t0))
        out[k] = wk * (1.0 + ek) * p.iunit * on
    return out


def lo_voltage(p: ShaperParams, t: np.ndarray) -> np.ndarray:
    return p.lo_amp * np.sin(2 * np.pi * p.f_lo * t + np.radians(p.lo_phase_deg))


def lo_switch(p: ShaperParams, v_lo: np.ndarray) -> np.ndarray:
    """Commutation function of the switching quad, +-1 for a hard LO."""
    return np.tanh(v_lo / p.lo_vsw)


def output_current(p: ShaperParams, env: np.ndarray, sw: np.ndarray) -> np.ndarray:
    """Differential current i_p - i_n of the quad."""
    steer = p.eta * p.i_tail * env / (p.peak_units * p.iunit)
    return (steer + p.lo_leak * p.i_tail) * sw


def output_voltage(p: ShaperParams, t: np.ndarray, i_d: np.ndarray) -> np.ndarray:
    """Differential output across the external load.

    Half-circuit made differential: Norton source i_d/2 into 2 R_L || C_side/2
    at the quad drains, then the coupling MIM (C_couple/2 in the differential
    loop) in series with the load.  States: drain voltage v_a and the voltage
    u across the coupling cap.  Discretised with the trapezoidal rule, as
    ngspice integrates, so both views share the network exactly.
    """
    h = float(t[1] - t[0])
    if not np.allclose(np.diff(t), h, rtol=1e-6, atol=0.0):
        raise ValueError("output_voltage needs a uniform time grid")
    r1, c1 = 2 * p.r_load, p.c_side / 2.0
    r2, cc = p.r_out, p.c_couple / 2.0
    a = np.array([[-(1 / r1 + 1 / r2) / c1, 1 / (r2 * c1)],
                  [1 / (r2 * cc), -1 / (r2 * cc)]])
    b = np.array([[1 / c1], [0.0]])
    c = np.array([[1.0, -1.0]])
    bd, ad = _bilinear(a, b, c, h)
    return lfilter(bd, ad, 0.5 * i_d)


def _bilinear(a, b, c, h):
    """Trapezoidal (bilinear) discretisation of a SISO state-space system."""
    from scipy.signal import cont2discrete, ss2tf
    ad, bd, cd, dd, _ = cont2discrete((a, b, c, np.zeros((1, 1))), h, method="bilinear")
    num, den = ss2tf(ad, bd, cd, dd)
    return num[0], den


def simulate(p: ShaperParams, t: np.ndarray | None = None) -> dict:
    """All waveforms of the model on one time grid."""
    if t is None:
        t = time_grid(p)
    cells = dac_currents(p, t)
    env = cells.sum(axis=0)
    v_lo = lo_voltage(p, t)
    i_d = output_current(p, env, lo_switch(p, v_lo))
    return {"t": t, "cells": cells, "env": env, "v_lo": v_lo, "i_d": i_d,
            "vout": output_voltage(p, t, i_d), "taps": tap_times(p)}


def with_mismatch(p: ShaperParams, rng: np.random.Generator, sigma_unit: float, m: int) -> ShaperParams:
    """One Monte Carlo draw: each cell's error from Pelgrom on its unit count."""
    err = tuple(rng.normal(0.0, sigma_unit / np.sqrt(w * m)) for w in p.weights)
    return replace(p, cell_err=err)
