"""Benchmark: one behavioural envelope+spectrum evaluation (numpy) against one
Verilog-A ngspice run of the same pulse.  Prints the times and their ratio."""
import time

from qushape import measure
from qushape.model.behav import params_from_design, simulate
from qushape.sim.va import compile_va, run_va


def numpy_once(p):
    w = simulate(p)
    measure.envelope_fit(w["t"], w["env"])
    measure.centre_and_bw(w["t"], w["vout"])


def va_once(p):
    w = run_va(p, tag="bench")
    measure.envelope_fit(w["t"], w["env"])
    measure.centre_and_bw(w["t"], w["vout"])


def best_of(fn, n):
    best = float("inf")
    for _ in range(n):
        t0 = time.perf_counter()
        fn()
        best = min(best, time.perf_counter() - t0)
    return best


if __name__ == "__main__":
    p = params_from_design(1, 1e9)
    compile_va()
    t_np = best_of(lambda: numpy_once(p), 20)
    t_va = best_of(lambda: va_once(p), 5)
    print(f"numpy model   envelope+spectrum: {1e3*t_np:8.2f} ms (best of 20)")
    print(f"Verilog-A run envelope+spectrum: {1e3*t_va:8.2f} ms (best of 5, ngspice + OpenVAF model)")
    print(f"ratio VA/numpy: {t_va/t_np:.0f}x")
