"""Command line for sweeps and leakage"""

import argparse
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from bleta import corners, datasheet, deck, model
from bleta.finder import METRICS, SIDES, CurveError, combine
from bleta.match import load_side

PROJECT_ROOT = Path(__file__).resolve().parent.parent
SWEEP_VIEWS = ("schematic", "model")
MODEL_FILES = ("build/model/bleta_path.lib", "build/model/bleta_path.osdi")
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
    sweep.add_argument("--view", default="schematic",
                       help="schematic, or model to run the tree and then the bleta_path model")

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


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def command_sweep(args):
    check_metric_name(args.metric)
    row, column = deck.parse_cell(args.cell)
    if args.side is not None and args.side not in SIDES:
        raise UsageError(f"unknown side {args.side!r}; valid: {', '.join(SIDES)}")
    if args.view not in SWEEP_VIEWS:
        raise UsageError(f"unknown view {args.view!r}; valid: {', '.join(SWEEP_VIEWS)}")
    corner = corners.resolve(args.corner, args.temp)
    sides = (args.side,) if args.side else SIDES
    root = Path(args.root).resolve()
    needed_files = ["spice/bleta_top.spice", "benches/lib/smu.spice"]
    if args.view == "model":
        needed_files += MODEL_FILES
    for needed in needed_files:
        if not (root / needed).is_file():
            hint = "; run make model first" if needed in MODEL_FILES else ""
            raise UsageError(f"{root / needed} not found{hint}")
    if args.view == "model":
        return sweep_with_model(args.metric, row, column, sides, corner, args.temp, root)
    return sweep_tree(args.metric, row, column, sides, corner, args.temp, root)[0]


def sweep_tree(metric, row, column, sides, corner, temp, root):
    """The transistor sweep of make sweep; its exit status and its CPU seconds in ngspice."""
    # make sweep runs on the schematic slice
    body = deck.deck(metric, cells=((row, column),), sides=sides, modes=("tree",), view="schematic")
    text = standalone(body, corner, root)

    # Write the deck
    name = f"{metric}_{deck.cell_name(row, column)}_{'_'.join(sides)}_{corner_tag(corner, temp)}"
    folder = run_folder(root, name)
    (folder / "run.sp").write_text(text)
    corners.write_spiceinit(folder, root)
    say(f"deck {folder / 'run.sp'} at {corner.name}, {corner.vdd} V, {corners.format_number(corner.temp)} C")

    # Run and find the trip
    say(f"running ngspice on {len(sides)} sweep(s)")
    started = child_cpu()
    _, seconds = run_ngspice(folder)
    cpu_seconds = child_cpu() - started
    say(f"ngspice done in {seconds:.1f} s")
    results = {}
    for side in sides:
        results[side] = load_side(folder, metric, row, column, side, "tree", corner.vdd).result
        say(results[side].describe())

    lines = [results[side].describe() for side in sides]
    if len(sides) == 2:
        cell = combine(metric, results["bl"], results["blc"])
        lines.append(f"{deck.cell_name(row, column)} {cell.describe()}")
        say(lines[-1])
        failed = cell.failed
    else:
        failed = False
    (folder / "result.txt").write_text("\n".join(lines) + "\n")
    return (1 if failed else 0), cpu_seconds


def sweep_with_model(metric, row, column, sides, corner, temp, root):
    """The transistor sweep, then the same sweep with bl_mux as 32 bleta_path models."""
    tree_status, tree_cpu = sweep_tree(metric, row, column, sides, corner, temp, root)

    # Write the model deck
    library, osdi = (root / name for name in MODEL_FILES)
    body = deck.deck(metric, cells=((row, column),), sides=sides, modes=("tree",), view=deck.MODEL_VIEW)
    mux = f".lib {library} {corner.name}\n{model.model_mux(root)}\n"
    title, rest = body.split("\n", 1)
    text = standalone(f"{title}\n{mux}{rest}", corner, root)
    name = f"{metric}_{deck.cell_name(row, column)}_{'_'.join(sides)}_{corner_tag(corner, temp)}_model"
    folder = run_folder(root, name)
    (folder / "run.sp").write_text(text)
    corners.write_spiceinit(folder, root)
    with open(folder / ".spiceinit", "a") as init:
        init.write(f"osdi {osdi}\n")
    say(f"deck {folder / 'run.sp'} with the bleta_path card of {corner.name}")

    # Run and find the trip
    say(f"running ngspice on {len(sides)} model sweep(s)")
    started = child_cpu()
    _, seconds = run_ngspice(folder)
    model_cpu = child_cpu() - started
    say(f"ngspice done in {seconds:.1f} s")
    results = {side: load_side(folder, metric, row, column, side, "tree", corner.vdd, label="model").result
               for side in sides}
    lines = [results[side].describe() for side in sides]
    for line in lines:
        say(line)
    failed = False
    if len(sides) == 2:
        cell = combine(metric, results["bl"], results["blc"])
        lines.append(f"{deck.cell_name(row, column)} {cell.describe()}")
        say(lines[-1])
        failed = cell.failed

    # Compare the cost
    cost = (f"CPU time in ngspice: transistors {tree_cpu:.1f} s, model {model_cpu:.1f} s, "
            f"ratio {tree_cpu / max(model_cpu, 1e-9):.2f}")
    lines.append(cost)
    say(cost)
    (folder / "result.txt").write_text("\n".join(lines) + "\n")
    return 1 if failed or tree_status else 0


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
    except (CurveError, RuntimeError, subprocess.TimeoutExpired, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
