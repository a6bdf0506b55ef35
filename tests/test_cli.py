"""Command line input checks"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run(tmp_path, *words):
    command = [sys.executable, "-m", "bleta", "--root", str(tmp_path), *words]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("words, message", [
    (["sweep", "--metric", "nokit", "--cell", "r3c7"], "unknown metric"),
    (["sweep", "--metric", "srrv", "--cell", "r16c0"], "bad cell"),
    (["sweep", "--metric", "srrv", "--cell", "nokit"], "bad cell"),
    (["sweep", "--metric", "wwtv", "--cell", "r3c7", "--side", "nokit"], "unknown side"),
    (["sweep", "--metric", "srrv", "--cell", "r3c7", "--corner", "nokit"], "unknown corner"),
    (["sweep", "--metric", "srrv", "--cell", "r3c7", "--temp", "warm"], "not a number"),
    (["leak", "--corner", "nokit"], "unknown corner"),
    (["sweep", "--cell", "r3c7"], "required"),
    (["nokit"], "invalid choice"),
    (["sweep", "--metric", "srrv", "--cell", "r3c7", "--view", "nokit"], "unknown view"),
])
def test_bad_input_gives_error_and_no_output(tmp_path, words, message):
    result = run(tmp_path, *words)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""
    assert not (tmp_path / "build").exists()


def test_missing_top_level_is_reported(tmp_path):
    result = run(tmp_path, "sweep", "--metric", "srrv", "--cell", "r3c7")
    assert result.returncode != 0
    assert "bleta_top.spice not found" in result.stderr
    assert not (tmp_path / "build").exists()


def test_model_sweep_without_the_model_is_reported(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "bleta_top.spice").write_text("* stand-in\n")
    (tmp_path / "benches" / "lib").mkdir(parents=True)
    (tmp_path / "benches" / "lib" / "smu.spice").write_text("* stand-in\n")
    result = run(tmp_path, "sweep", "--metric", "srrv", "--cell", "r3c7", "--view", "model")
    assert result.returncode != 0
    assert "bleta_path.lib not found; run make model first" in result.stderr
    assert not (tmp_path / "build").exists()


def test_missing_leak_bench_is_reported(tmp_path):
    result = run(tmp_path, "leak", "--corner", "ff_hot")
    assert result.returncode != 0
    assert "leak.sp not found" in result.stderr


def test_bench_deck_on_stdout(tmp_path):
    result = run(tmp_path, "bench", "--metric", "wwtv")
    assert result.returncode == 0
    assert result.stdout.startswith("* WWTV sweeps")


def make(tmp_path, target, *settings):
    tool = shutil.which("make")
    assert tool, "make not found on PATH"
    command = [tool, "--no-print-directory", "-f", "sweep.mk", target, f"ROOT={tmp_path}", *settings]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("target, settings, message", [
    ("sweep", ["METRIC=nokit"], "unknown metric"),
    ("sweep", ["CELL=r3c16"], "bad cell"),
    ("sweep", ["CELL=nokit"], "bad cell"),
    ("sweep", ["METRIC=wwtv", "SIDE=nokit"], "unknown side"),
    ("sweep", ["CORNER=nokit"], "unknown corner"),
    ("sweep", ["TEMP=warm"], "not a number"),
    ("leak", ["CORNER=nokit"], "unknown corner"),
    ("leak", ["CORNER=ff_hot", "TEMP=400"], "outside"),
])
def test_make_rejects_bad_settings(tmp_path, target, settings, message):
    result = make(tmp_path, target, *settings)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "build").exists()


def test_make_leaves_no_stale_result(tmp_path):
    # A bad setting must not leave an earlier run's result in place
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "bleta_top.spice").write_text("* stand-in\n")
    (tmp_path / "benches" / "lib").mkdir(parents=True)
    (tmp_path / "benches" / "lib" / "smu.spice").write_text("* stand-in\n")
    earlier = tmp_path / "build" / "sweep" / "srrv_r3c7_bl_blc_tt"
    earlier.mkdir(parents=True)
    (earlier / "result.txt").write_text("r3c7 srrv = 1.0 mV on bl (schematic)\n")
    result = make(tmp_path, "sweep", "SIDE=nokit")
    assert result.returncode != 0
    assert "unknown side" in result.stderr
    assert (earlier / "result.txt").read_text().startswith("r3c7")
    assert sorted(path.name for path in (tmp_path / "build" / "sweep").iterdir()) == [earlier.name]


@pytest.mark.parametrize("metric", ["srrv", "wwtv"])
def test_sweep_deck_loads_in_ngspice(tmp_path, metric):
    # make sweep runs on the schematic slice; every initial condition of its deck must name a node
    # of that netlist, or ngspice stops at the .ic line (a fresh-clone make sweep once did)
    from bleta import cli, corners, deck
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice not found on PATH"
    if not (ROOT / "build" / "netlist" / "mux_slice.spice").is_file():
        pytest.fail("build/netlist is missing: run make netlist first (make test does)")
    body = deck.deck(metric, cells=((3, 7),), modes=("tree",), view="schematic")
    text = cli.standalone(body, corners.resolve("tt", None), ROOT)
    head, _ = text.split(".control\n", 1)
    (tmp_path / "run.sp").write_text(head + ".control\nquit\n.endc\n.end\n")
    corners.write_spiceinit(tmp_path, ROOT)
    result = subprocess.run([ngspice, "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    log = result.stdout + result.stderr
    assert "non-existent node" not in log
    assert not [line for line in log.splitlines() if line.strip().startswith("Error")], log[-2000:]
    assert "v(xtop.xmux.xg0.xls0.in_b)=" in text
