"""Load the specification table and the design parameters (both YAML data)."""
from __future__ import annotations

from functools import lru_cache

import yaml

from . import QushapeError, project_root


@lru_cache(maxsize=None)
def load_design() -> dict:
    with open(project_root() / "spec" / "design.yaml") as fh:
        return yaml.safe_load(fh)


@lru_cache(maxsize=None)
def load_spec() -> dict:
    with open(project_root() / "spec" / "shaper.yaml") as fh:
        return yaml.safe_load(fh)


def load_budget() -> dict:
    """spec/budget.yaml: per block, today's figure and its allocation (docs/architecture.md)."""
    with open(project_root() / "spec" / "budget.yaml") as fh:
        return yaml.safe_load(fh)


def spec_row(name: str) -> dict:
    for row in load_spec()["rows"]:
        if row["name"] == name:
            return row
    raise QushapeError(f"no spec row named {name!r}")


def tau_s(setting: int) -> float:
    """Tap delay of a setting (0..3) in seconds."""
    settings = load_design()["delay"]["settings_ps"]
    if not isinstance(setting, int) or not 0 <= setting < len(settings):
        raise QushapeError(f"setting {setting!r} out of range: choose 0..{len(settings) - 1}")
    return settings[setting] * 1e-12
