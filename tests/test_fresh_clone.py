"""Main job on a fresh clone"""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def tracked_files():
    git = shutil.which("git")
    if git is None or not (ROOT / ".git").exists():
        pytest.fail("git or the repository is missing, so a fresh clone cannot be made")
    listing = subprocess.run([git, "ls-files", "-co", "--exclude-standard"], cwd=ROOT,
                             capture_output=True, text=True, check=True)
    return [line for line in listing.stdout.splitlines() if line]


@pytest.fixture
def fresh_copy(tmp_path):
    # Copy what a clone holds, without build/
    copy = tmp_path / "clone"
    for name in tracked_files():
        source = ROOT / name
        if not source.is_file():
            continue
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, target)
    assert not (copy / "build").exists()
    return copy


def dry_run(folder, target):
    make = shutil.which("make")
    assert make, "make not found on PATH"
    result = subprocess.run([make, "-n", "--no-print-directory", target], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def runs_bleta(line, command):
    words = line.split()
    return "bleta" in words and command in words[words.index("bleta"):]


@pytest.mark.parametrize("target", ["sweep", "leak"])
def test_first_commands_build_the_netlists_first(fresh_copy, target):
    print(f"make -n {target} in a fresh copy at {fresh_copy}")
    lines = dry_run(fresh_copy, target)
    runs = [i for i, line in enumerate(lines) if runs_bleta(line, target)]
    assert runs, f"make -n {target} does not run the measurement"
    schematics = sorted(path.stem for path in (fresh_copy / "schematic").glob("*.sch"))
    assert schematics, "no leaf schematics in the copy"
    for cell in schematics:
        builds = [i for i, line in enumerate(lines) if line.startswith("xschem") and f"schematic/{cell}.sch" in line]
        assert builds, f"make -n {target} on a fresh clone does not netlist {cell}"
        assert builds[0] < runs[0], f"{cell} is netlisted after the {target} run starts"


def test_model_builds_netlists_and_layout_first(fresh_copy):
    print(f"make -n model in a fresh copy at {fresh_copy}")
    lines = dry_run(fresh_copy, "model")
    fits = [i for i, line in enumerate(lines) if line.startswith("signoff sim") and " model " in line]
    assert fits, "make -n model does not run the fit bench"
    assert "--out build/model/runs" in lines[fits[0]]
    layout = [i for i, line in enumerate(lines) if line.startswith("magic") and "layout/mux_slice.tcl" in line]
    netlists = [i for i, line in enumerate(lines) if line.startswith("xschem")]
    assert layout and layout[0] < fits[0], "the slice is not drawn before the fit"
    assert netlists and max(netlists) < fits[0], "a leaf is netlisted after the fit starts"
    assert any("bleta.model collect" in line for line in lines[fits[0]:])
