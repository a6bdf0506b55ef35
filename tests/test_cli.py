"""Command line input checks"""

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


def test_missing_leak_bench_is_reported(tmp_path):
    result = run(tmp_path, "leak", "--corner", "ff_hot")
    assert result.returncode != 0
    assert "leak.sp not found" in result.stderr


def test_bench_deck_on_stdout(tmp_path):
    result = run(tmp_path, "bench", "--metric", "wwtv")
    assert result.returncode == 0
    assert result.stdout.startswith("* WWTV sweeps")
