"""Hold measured figures against the specification table and write a report.

A result is {row, value, corner, per_corner?}.  `verdicts` joins results with
the table (user figure, our limit, hand figure) and computes margins; the
report is written atomically.
"""
from __future__ import annotations

from pathlib import Path

from ..spec import margin, table
from ..tools import atomic_write


def verdicts(results: list) -> list:
    rows = {r["name"]: r for r in table()}
    out = []
    for res in results:
        row = rows[res["row"]]
        lim = _limit(res["row"])
        m = margin(lim, res["value"], row["unit"])
        out.append({**row, "worst": res["value"], "corner": res.get("corner", ""), "margin": m,
                    "pass": m is not None and m >= 0, "detail": res.get("detail", "")})
    return out


def _limit(name: str) -> dict:
    from ..tables import spec_row
    return spec_row(name)["limit"]


def markdown(title: str, vs: list, notes: str = "") -> str:
    lines = [f"# {title}", "",
             "| row | user figure | our limit | hand | worst measured | at | margin | verdict |",
             "|---|---|---|---|---|---|---|---|"]
    for v in vs:
        mu = " dB" if v["unit"] == "dB" else "%"
        lines.append(f"| {v['name']} | {v['user']} | {v['limit']} | {v['hand']:.4g} {v['hand_unit']} | "
                     f"{v['worst']:.4g} {v['unit']} | {v['corner']} | {v['margin']:+.1f}{mu} | "
                     f"{'PASS' if v['pass'] else 'FAIL'} |")
    if notes:
        lines += ["", notes]
    return "\n".join(lines) + "\n"


def write_report(path: Path, title: str, vs: list, notes: str = "") -> None:
    atomic_write(path, markdown(title, vs, notes))
