"""Command line for sweeps and leakage"""

import argparse
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from bleta import corners, datasheet, deck
from bleta.finder import METRICS, SIDES, CurveError, combine
from bleta.match import load_side

PROJECT_ROOT = Path(__file__).resolve().parent.parent
RUN_SECONDS = 3600
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class UsageError(ValueError):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(message)


def build_parser():
    parser = Parser(prog="python -m bleta", description="BLETA bit-line measurements")
    parser.add_argument("--root", default=str(PROJECT_ROOT), help="project root (default: this checkout)")
    commands = parser.add_subparsers(dest="command", required=True)

    sweep = commands.add_parser("sweep", help="SRRV or WWTV of one cell through the tree")
    sweep.add_argument("--metric", required=True)
    sweep.add_argument("--cell", required=True)
    sweep.add_argument("--side")
    sweep.add_argument("--corner", default="tt")
    sweep.add_argument("--temp")

    leak = commands.add_parser("leak", help="leakage at worst bias from benches/leak.sp")
    leak.add_argument("--corner", default="ff_hot")
    leak.add_argument("--temp")

    bench = commands.add_parser("bench", help="write the signoff bench deck of a metric")
    bench.add_argument("--metric", required=True)
    bench.add_argument("--out")

    sheet = commands.add_parser("datasheet", help="write doc/datasheet.md from sign-off runs and the path model")
    sheet.add_argument("--run", action="append", dest="runs",
                       help="sign-off run folder, repeatable, later ones win (default: build/signoff/bleta)")
    sheet.add_argument("--model", default="build/model/fit.json")
    sheet.add_argument("--config", default="signoff/bleta.toml")
    sheet.add_argument("--smu", default="benches/lib/smu.spice")
    sheet.add_argument("--out", default="doc/datasheet.md")

    record = commands.add_parser("record", help="write the command, commit and date of a run into its folder")
    record.add_argument("--folder", required=True)
    record.add_argument("command_line", help="the command that made the run")
    return parser


def say(text):
    print(text, flush=True)


def check_metric_name(metric):
    if metric not in METRICS:
        raise UsageError(f"unknown metric {metric!r}; valid: {', '.join(METRICS)}")


def run_folder(root, name):
    folder = Path(root) / "build" / "sweep" / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def corner_tag(corner, temp):
    return corner.name if temp is None else f"{corner.name}_{corners.format_number(corner.temp)}c"


def standalone(body, corner, root):
    """Header, leaf cells and the deck with $ROOT files inlined, minus the deck's own title."""
    deck_lines = body.split("\n", 1)[1] if "\n" in body else ""
    return corners.header(corner) + corners.cell_text(root) + corners.inline_root(deck_lines, root)


def run_ngspice(folder, deck_name="run.sp"):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice not found on PATH")
    started = time.monotonic()
    with open(folder / "run.log", "w") as log:
        process = subprocess.run([ngspice, "-b", deck_name], cwd=folder, stdout=log,
                                 stderr=subprocess.STDOUT, timeout=RUN_SECONDS)
    text = (folder / "run.log").read_text(errors="replace")
    if process.returncode != 0 or re.search(r"^\s*Error", text, re.MULTILINE):
        raise RuntimeError(f"ngspice failed (exit {process.returncode}); see {folder / 'run.log'}")
    return text, time.monotonic() - started


def command_sweep(args):
    check_metric_name(args.metric)
    row, column = deck.parse_cell(args.cell)
    if args.side is not None and args.side not in SIDES:
        raise UsageError(f"unknown side {args.side!r}; valid: {', '.join(SIDES)}")
    corner = corners.resolve(args.corner, args.temp)
    sides = (args.side,) if args.side else SIDES
    root = Path(args.root).resolve()
    for needed in ("spice/bleta_top.spice", "benches/lib/smu.spice"):
        if not (root / needed).is_file():
            raise UsageError(f"{root / needed} not found")
    # make sweep runs on the schematic slice
    body = deck.deck(args.metric, cells=((row, column),), sides=sides, modes=("tree",), view="schematic")
    text = standalone(body, corner, root)

    # Write the deck
    name = f"{args.metric}_{deck.cell_name(row, column)}_{'_'.join(sides)}_{corner_tag(corner, args.temp)}"
    folder = run_folder(root, name)
    (folder / "run.sp").write_text(text)
    corners.write_spiceinit(folder, root)
    say(f"deck {folder / 'run.sp'} at {corner.name}, {corner.vdd} V, {corners.format_number(corner.temp)} C")

    # Run and find the trip
    say(f"running ngspice on {len(sides)} sweep(s)")
    _, seconds = run_ngspice(folder)
    say(f"ngspice done in {seconds:.1f} s")
    results = {}
    for side in sides:
        results[side] = load_side(folder, args.metric, row, column, side, "tree", corner.vdd).result
        say(results[side].describe())

    lines = [results[side].describe() for side in sides]
    if len(sides) == 2:
        cell = combine(args.metric, results["bl"], results["blc"])
        lines.append(f"{deck.cell_name(row, column)} {cell.describe()}")
        say(lines[-1])
        failed = cell.failed
    else:
        failed = False
    (folder / "result.txt").write_text("\n".join(lines) + "\n")
    return 1 if failed else 0


def command_leak(args):
    corner = corners.resolve(args.corner, args.temp)
    root = Path(args.root).resolve()
    source = root / "benches" / "leak.sp"
    if not source.is_file():
        raise UsageError(f"{source} not found; the leakage bench is not in place")
    text = standalone(source.read_text(), corner, root)

    folder = run_folder(root, f"leak_{corner_tag(corner, args.temp)}")
    (folder / "run.sp").write_text(text)
    corners.write_spiceinit(folder, root)
    say(f"deck {folder / 'run.sp'} at {corner.name}, {corner.vdd} V, {corners.format_number(corner.temp)} C")
    log, seconds = run_ngspice(folder)
    say(f"ngspice done in {seconds:.1f} s")

    values = [match.groups() for match in map(FIGURE_LINE.match, log.splitlines()) if match]
    leak = [(name, value) for name, value in values if name.startswith("leak")]
    if not leak:
        raise RuntimeError(f"no leakage figure in {folder / 'run.log'}")
    for name, value in leak:
        say(f"{name} = {value} (schematic)")
    return 0


def command_bench(args):
    check_metric_name(args.metric)
    text = deck.bench(args.metric)
    if args.out:
        Path(args.out).write_text(text)
        say(f"wrote {args.out}")
    else:
        sys.stdout.write(text)
    return 0


def under_root(root, path):
    path = Path(path)
    return path if path.is_absolute() else Path(root) / path


def command_datasheet(args):
    root = Path(args.root).resolve()
    folders = [under_root(root, folder) for folder in (args.runs or ["build/signoff/bleta"])]
    return datasheet.generate(folders, under_root(root, args.model), under_root(root, args.config),
                              under_root(root, args.smu), under_root(root, args.out))


def command_record(args):
    root = Path(args.root).resolve()
    folder = under_root(root, args.folder)
    if not (folder / "spec" / "values.csv").is_file():
        raise UsageError(f"{folder} holds no spec/values.csv; record a run after it has finished")
    text = (f"command: {args.command_line}\ncommit: {datasheet.commit_text(root)}\n"
            f"date: {time.strftime('%Y-%m-%d', time.gmtime())}\n")
    (folder / "run.txt").write_text(text)
    say(f"wrote {folder / 'run.txt'}")
    return 0


def main(argv=None):
    parser = build_parser()
    try:
        args = parser.parse_args(argv)
        handler = {"sweep": command_sweep, "leak": command_leak, "bench": command_bench,
                   "datasheet": command_datasheet, "record": command_record}[args.command]
        return handler(args)
    except (UsageError, corners.CornerError, deck.DeckError, datasheet.DatasheetError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except (CurveError, RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
