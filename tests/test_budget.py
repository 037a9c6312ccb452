"""spec/budget.yaml summed against its limits (qushape.budget), and the check shown to fail just past
each limit, for each kind of column (sum, root sum square, CI workers)."""
import copy

import pytest

from qushape import gates
from qushape.budget import combined, limit, problems
from qushape.tables import load_budget

BUDGET = load_budget()
COLUMNS = list(BUDGET)


def test_the_budget_fits_and_adds_up():
    assert problems(BUDGET) == []


def test_spec_rows_give_the_limits_of_their_columns():
    assert limit(BUDGET["supply_ma"]) == gates.limits("supply_avg")["max"] == 2.0
    assert limit(BUDGET["area_mm2"]) == gates.limits("area")["max"] == 0.1
    assert limit(BUDGET["jitter_ps"]) == gates.limits("jitter")["max"] == 2.0
    assert limit(BUDGET["ci_minutes"]) == 60.0


def test_ci_column_names_every_test_file():
    from qushape import project_root
    files = {p.name for p in (project_root() / "tests").glob("test_*.py")}
    listed = {f for w in BUDGET["ci_minutes"]["workers"].values() for f in w}
    assert listed == files


def _with(col: str, block: str, key: str, value: float) -> dict:
    b = copy.deepcopy(BUDGET)
    blocks = b[col]["blocks"] if "blocks" in b[col] else b[col]["workers"]["gate"]
    blocks[block][key] = value
    return b


def _slack(col: str) -> float:
    return limit(BUDGET[col]) - combined(BUDGET[col], "allocation")


@pytest.mark.parametrize("col,block", [("supply_ma", "reserve"), ("area_mm2", "reserve"), ("tap_load_ff", "gates")])
def test_a_sum_just_past_its_limit_fails(col, block):
    b = BUDGET[col]["blocks"][block]["allocation"]
    assert problems(_with(col, block, "allocation", b + _slack(col) * 1.001 + 1e-6))
    assert not any(p.startswith(col) for p in problems(_with(col, block, "allocation", b + _slack(col) * 0.999)))


def test_a_root_sum_square_just_past_its_limit_fails():
    col, block = "jitter_ps", "line"
    others = sum(v["allocation"] ** 2 for k, v in BUDGET[col]["blocks"].items() if k != block)
    edge = (limit(BUDGET[col]) ** 2 - others) ** 0.5
    assert problems(_with(col, block, "allocation", edge * 1.001))
    assert not any(p.startswith(col) for p in problems(_with(col, block, "allocation", edge * 0.999)))
    # a plain sum of the same allocations would already be over: the column is rss, not sum
    assert sum(v["allocation"] for v in BUDGET[col]["blocks"].values()) > limit(BUDGET[col])


def test_the_slower_ci_worker_sets_the_wall_time():
    col = BUDGET["ci_minutes"]
    gate = sum(f["allocation"] for f in col["workers"]["gate"].values())
    rest = sum(f["allocation"] for f in col["workers"]["rest"].values())
    assert combined(col, "allocation") == pytest.approx(col["install"]["allocation"] + max(gate, rest))
    (first,) = list(col["workers"]["gate"])[:1]
    past = limit(col) - col["install"]["allocation"] - gate + 0.01
    b = _with("ci_minutes", first, "allocation", col["workers"]["gate"][first]["allocation"] + past
              + max(0.0, rest - gate))
    assert problems(b)


def test_today_figures_must_add_up_to_the_measured_total():
    col = "supply_ma"
    b = _with(col, "dac_steer", "today", BUDGET[col]["blocks"]["dac_steer"]["today"] * 1.02)
    assert any("not the measured" in p for p in problems(b))
