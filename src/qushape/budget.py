"""The budget (spec/budget.yaml) held against its limits: each column's allocations combined as the
column says (sum, root sum square, or CI workers side by side) must fit the limit, which is a spec
row's (through qushape.gates) or a value with its reason; each column's today figures must add up to
the total measured for it."""
from __future__ import annotations

import math

from .gates import limits

TOTAL_TOL = 0.005   # today's figures against the measured total: rounding of the per-block figures


def limit(col: dict) -> float:
    """The column's limit: its spec row's maximum, or its own cap (value and reason)."""
    return float(limits(col["row"])["max"]) if "row" in col else float(col["cap"]["value"])


def combined(col: dict, key: str) -> float:
    """The column's blocks' `key` figures (today or allocation) combined as the column says."""
    how = col["combine"]
    if how == "workers":   # install, then the workers side by side: the larger worker sets the wall time
        per = [sum(f[key] for f in files.values()) for files in col["workers"].values()]
        return col["install"][key] + max(per, default=0.0)
    vals = [b[key] for b in col["blocks"].values()]
    if how == "sum":
        return float(sum(vals))
    if how == "rss":
        return math.sqrt(sum(v * v for v in vals))
    raise ValueError(f"unknown combine {how!r}")


def problems(budget: dict) -> list:
    """Every column whose allocations exceed its limit or whose today figures miss the measured total."""
    out = []
    for name, col in budget.items():
        alloc, lim = combined(col, "allocation"), limit(col)
        if alloc > lim:
            out.append(f"{name}: allocations combine to {alloc:.4g}, over the limit {lim:.4g}")
        today = combined(col, "today")
        if abs(today - col["total_today"]) > TOTAL_TOL * abs(col["total_today"]) + 1e-9:
            out.append(f"{name}: today's figures combine to {today:.4g}, not the measured {col['total_today']:.4g}")
    return out
