"""Command line: bad input gives one line and exit code 2; good input runs."""
import json
import subprocess
import sys

import pytest


def run(*args):
    return subprocess.run([sys.executable, "-m", "qushape.cli", *args], capture_output=True, text=True)


@pytest.mark.parametrize("args", [
    ["frobnicate"],
    ["sim", "envelope", "--setting", "5"],
    ["sim", "envelope", "--corner", "xx"],
    ["sim", "mc", "--runs", "0"],
    ["sim", "envelope", "--temp", "200"],
])
def test_bad_input_one_line_exit_2(args):
    r = run(*args)
    assert r.returncode == 2
    assert r.stdout == ""
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("qushape: error:")


def test_spec_json_has_rows_and_user_figures():
    r = run("spec", "--json")
    assert r.returncode == 0
    rows = json.loads(r.stdout)["rows"]
    assert len(rows) >= 11
    assert all(row["user"] for row in rows)


def test_spec_text_prints_user_and_hand():
    r = run("spec")
    assert r.returncode == 0
    assert "user figure" in r.stdout and "tap_delay" in r.stdout and "axial" in r.stdout


def test_sim_envelope_behavioural():
    r = run("sim", "envelope", "--setting", "2")
    assert r.returncode == 0
    assert "envelope sigma" in r.stdout and "DAC cell 3" in r.stdout
