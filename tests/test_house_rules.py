"""House rules (issue 14): every ngspice run in a run folder of its own whose .spiceinit (one thread)
is the one that takes effect, never the user's; atomic writes that threads can share; a wrong kit and
a bad seed are one-line errors with exit code 2."""
import os
import subprocess
import sys
import threading
from pathlib import Path

import pytest

from qushape import cli, project_root, tools
from qushape.model.behav import params_from_design
from qushape.sim import corners, line_alone, ngspice, runner, va
from qushape.sim.corners import Corner, nominal
from qushape.tools import atomic_write, build_dir
from qushape.verify import pex

from .conftest import need

MARK = "USER_SPICEINIT_WAS_READ"


@pytest.fixture
def foreign_init(tmp_path, monkeypatch):
    """A HOME and a SPICE_USERINIT_DIR whose .spiceinit would show (and ask for 7 threads) if read."""
    for var in ("HOME", "SPICE_USERINIT_DIR"):
        d = tmp_path / var.lower()
        d.mkdir()
        (d / ".spiceinit").write_text(f"echo {MARK}\nset num_threads=7\n")
        monkeypatch.setenv(var, str(d))


def assert_run_folder(folder: Path, kit: bool, log: str) -> None:
    rc = folder / ".spiceinit"
    assert rc.is_file(), f"{folder} holds no .spiceinit"
    text = rc.read_text()
    assert text == ngspice.spiceinit_text(kit) and "set num_threads=1" in text.splitlines()
    assert ("set ngbehavior=hsa" in text.splitlines()) == kit
    assert MARK not in log, "ngspice read the user's .spiceinit"


# ---------------------------------------------------------------- the .spiceinit that takes effect
def deck(echo: str) -> str:
    return f"* probe\nR1 1 0 1k\nV1 1 0 1\n.control\nop\necho \"{echo}\"\nquit\n.endc\n.end\n"


DECK = deck("threads=$num_threads behaviour=$ngbehavior")   # ngbehavior: set by the kit's spinit only


@pytest.mark.parametrize("kit", [True, False])
def test_run_deck_takes_the_run_folder_spiceinit(tmp_path, foreign_init, kit):
    need("ngspice")
    run = tmp_path / "run"
    run.mkdir()
    (run / "probe.sp").write_text(DECK if kit else deck("threads=$num_threads"))
    log = ngspice.run_deck(run / "probe.sp", run, timeout=60, kit=kit)
    assert ("threads=1 behaviour=hsa" if kit else "threads=1") in log.splitlines()
    assert_run_folder(run, kit, log)
    assert (run / "probe.log").read_text() == log


def test_run_deck_with_empty_home(tmp_path, monkeypatch):
    """CI runs with an empty HOME."""
    need("ngspice")
    monkeypatch.setenv("HOME", "")
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    (tmp_path / "probe.sp").write_text(DECK)
    log = ngspice.run_deck(tmp_path / "probe.sp", tmp_path, timeout=60)
    assert "threads=1 behaviour=hsa" in log


def test_stale_spiceinit_is_replaced(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=8\n")
    ngspice.prepare_run(tmp_path)
    assert (tmp_path / ".spiceinit").read_text() == ngspice.spiceinit_text()


def test_bench_run_folders_hold_the_spiceinit():
    """runner.prepare_dir: the folder of every transistor bench (run_bench, benches, dac, rf, tapdelay)."""
    for c in (nominal(), Corner("ss", "hh", 125.0, 1.62)):
        d = runner.prepare_dir("house_probe", c, "_x")
        assert d.parent == build_dir("sim", "house_probe")
        assert (d / ".spiceinit").read_text() == ngspice.spiceinit_text()


# ---------------------------------------------------------------- the benches that read ~/.spiceinit before
def test_va_bench_runs_in_its_run_folder(foreign_init):
    need("openvaf")
    need("ngspice")
    w = va.run_va(params_from_design(0, 1e9), tag="house_probe", dt=2e-12)
    assert len(w["t"]) > 100
    run = build_dir("va", "house_probe")
    assert_run_folder(run, False, (run / "tb_va_shaper.log").read_text())
    assert not [p.name for p in run.parent.iterdir() if p.name.endswith(".tmp")]   # openvaf's temp renamed


def test_line_alone_bench_runs_in_its_run_folder(tmp_path, foreign_init):
    """An RC ladder in place of the delay line: the same deck, corner library and run folder."""
    need("ngspice")
    inc = tmp_path / "ladder.spice"
    pins = line_alone.PINS
    taps = ["IN"] + [f"T{i}" for i in range(6)]
    inc.write_text(f".subckt ctbv_line {' '.join(pins)}\n"
                   + "".join(f"R{i} {a} {b} 1k\n" for i, (a, b) in enumerate(zip(taps, taps[1:])))
                   + "RB NB PB 1meg\nRS VDD VSS 1meg\n.ends\n")
    run = tmp_path / "line"
    t = line_alone.intervals(inc, pins, run)
    assert len(t) == 5 and all(x > 0 for x in t)
    assert_run_folder(run, True, (run / "line.log").read_text())


def test_pex_smoke_bench_runs_in_its_run_folder(tmp_path, foreign_init):
    need("ngspice")
    net = tmp_path / "div.spice"
    net.write_text(".subckt div a b\nR1 a b 1k\nR2 b 0 1k\n.ends\n")
    run = tmp_path / "pex_sim"
    r = pex.simulate(net, "div", "V1 a 0 1.8\nX1 a b div\n.tran 1p 10p\n.meas tran vb find v(b) at=5p\n", run)
    assert r["ok"] and abs(r["meas"]["vb"] - 0.9) < 1e-6
    assert_run_folder(run, True, Path(r["log"]).read_text())


# ---------------------------------------------------------------- atomic writes
def _only(folder: Path) -> list:
    return sorted(p.name for p in folder.iterdir())


def test_atomic_write_threads_same_path(tmp_path):
    target = tmp_path / "shared.txt"
    payloads = [f"writer {k}\n" + (chr(ord("a") + k) * 400_000) + "\nend\n" for k in range(8)]
    start, errors = threading.Barrier(len(payloads)), []

    def write(text):
        start.wait()
        try:
            for _ in range(5):
                atomic_write(target, text)
        except Exception as exc:   # noqa: BLE001 - every failure is the test's finding
            errors.append(exc)

    threads = [threading.Thread(target=write, args=(p,)) for p in payloads]
    for th in threads:
        th.start()
    for th in threads:
        th.join()
    assert errors == []
    assert target.read_text() in payloads
    assert _only(tmp_path) == ["shared.txt"]


def test_atomic_write_failure_keeps_old_file_and_no_temp(tmp_path, monkeypatch):
    target = tmp_path / "keep.txt"
    atomic_write(target, "old\n")

    def broken(src, dst):
        raise OSError("disk full")

    monkeypatch.setattr(tools.os, "replace", broken)
    with pytest.raises(OSError):
        atomic_write(target, "new\n")
    monkeypatch.undo()
    assert target.read_text() == "old\n"
    assert _only(tmp_path) == ["keep.txt"]


def test_atomic_write_mode_follows_umask(tmp_path):
    atomic_write(tmp_path / "m.txt", b"bytes too\n")
    mask = os.umask(0)
    os.umask(mask)
    assert (tmp_path / "m.txt").stat().st_mode & 0o777 == 0o666 & ~mask
    assert (tmp_path / "m.txt").read_bytes() == b"bytes too\n"


def test_section_lib_threads_share_one_file(tmp_path, monkeypatch):
    """section_lib writes through atomic_write: threads of a sweep leave one whole library."""
    monkeypatch.setattr(corners, "build_dir", lambda *parts: tmp_path)
    written = []
    real = corners.atomic_write
    monkeypatch.setattr(corners, "atomic_write", lambda p, t: (written.append(p), real(p, t)))
    errors = []

    def one():
        try:
            corners.section_lib("ss_hh_mm")
        except Exception as exc:   # noqa: BLE001
            errors.append(exc)

    threads = [threading.Thread(target=one) for _ in range(8)]
    for th in threads:
        th.start()
    for th in threads:
        th.join()
    assert errors == [] and written and set(written) == {tmp_path / "ss_hh_mm.lib"}
    text = (tmp_path / "ss_hh_mm.lib").read_text()
    assert text.startswith("* qushape corner library, section ss_hh_mm only") and text.endswith(".endl ss_hh_mm\n")
    assert _only(tmp_path) == ["ss_hh_mm.lib"]


# ---------------------------------------------------------------- the real entry point: kit and seed
def cli_run(*args, **env):
    return subprocess.run([sys.executable, "-m", "qushape.cli", *args], capture_output=True, text=True,
                          env={**os.environ, **env}, cwd=project_root(), timeout=120)


def assert_one_line_exit_2(r, *words):
    assert r.returncode == 2, r.stderr
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("qushape: error:"), r.stderr
    assert "Traceback" not in r.stderr
    assert all(w in lines[0] for w in words), lines[0]


@pytest.mark.parametrize("args", [["sim", "mc", "--view", "schematic", "--runs", "1"], ["layout"]])
def test_wrong_kit_name_one_line_exit_2(args):
    assert_one_line_exit_2(cli_run(*args, PDK="nokit"), "PDK=nokit")


def test_pdk_root_without_kit_one_line_exit_2(tmp_path):
    assert_one_line_exit_2(cli_run("sim", "mc", "--view", "schematic", "--runs", "1", PDK_ROOT=str(tmp_path)),
                           str(tmp_path))


def test_pdk_root_unset_one_line_exit_2():
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    r = subprocess.run([sys.executable, "-m", "qushape.cli", "sim", "mc", "--view", "schematic", "--runs", "1"],
                       capture_output=True, text=True, env=env, cwd=project_root(), timeout=120)
    assert_one_line_exit_2(r, "PDK_ROOT")


@pytest.mark.parametrize("seed", ["-5", "0", "x", "1.5", str(cli.SEED_MAX + 1)])
def test_bad_seed_one_line_exit_2(seed):
    r = cli_run("sim", "mc", "--seed", seed)
    assert_one_line_exit_2(r, "--seed")
    assert r.stdout == ""


def test_bad_seed_main(capsys):
    assert cli.main(["sim", "mc", "--seed", "-5"]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "seed -5 out of range" in err[0]


def test_pulse_seeds_past_ngspice_limit(capsys):
    assert cli.main(["sim", "mc", "--view", "schematic", "--pulse", "--runs", "3",
                     "--seed", str(cli.SEED_MAX - 1)]) == 2
    assert "--pulse: seeds" in capsys.readouterr().err


def test_good_seed_parses():
    a = cli.build_parser().parse_args(["sim", "mc", "--seed", "1", "--runs", "2"])
    assert a.seed == 1 and a.runs == 2
    assert cli.build_parser().parse_args(["sim", "mc"]).seed == 7
