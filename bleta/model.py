"""Path model fit"""

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

PROJECT_ROOT = Path(__file__).resolve().parent.parent
SOURCE = Path("model") / "bleta_path.va"
MODULE = "bleta_path"
CARD = "bl_path"
RUN_SECONDS = 600

# Force-path sweep: the transistors and the model share the 20 mV grid, and the fit takes every
# third point, so two of every three compared points are not fitted
LINE_STOP = 1.98
LINE_STEP = 0.02
FIT_EVERY = 3
DEGREE = 4
SECOND_SWEEP_STEP = 0.06
SENSE_STEP = 0.18

# Leakage biases of benches/leak.sp, path levels besides VDD
PATH_LEVELS = (0.0, 0.45, 0.9, 1.35, 1.8)
TEMPERATURE_GRID = tuple(float(t) for t in range(0, 90, 5))
LEAK_FIT_TEMPS = (0.0, 27.0, 55.0, 85.0)

# Bit-line biases of the load, as shares of VDD; the middle two are checked, not fitted
CAP_SHARES = (0.0, 0.25, 0.5, 0.75, 1.0)
CAP_FIT_SHARES = (0.0, 0.5, 1.0)

# Select transient: level-1 select of BL0 rises at 10 ns and falls at 111 ns, 1 ns edges
LAG_RISE = 10e-9
LAG_FALL = 111e-9
LAG_EDGE = 1e-9
LAG_STOP = 220e-9
LAG_STEP = 0.1e-9

FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")


class ModelError(RuntimeError):
    pass


def say(text):
    print(text, flush=True)


# Temperatures

def leak_temperatures(corner_temp):
    """Fit temperatures of the leakage, and a check temperature between two of them."""
    corner_temp = float(corner_temp)
    fit = sorted(set(LEAK_FIT_TEMPS) | {corner_temp})
    check = 70.0 if corner_temp > 56 else 40.0
    return fit, check


def second_temperature(corner_temp):
    return 27.0 if float(corner_temp) > 56 else 85.0


# Fits

def check_curve(x, y, name):
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) == 0:
        raise ModelError(f"{name}: empty or mismatched curve")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ModelError(f"{name}: curve holds a value that is not a number")
    return x, y


def fit_resistance(volts, ohms, degree=DEGREE, every=FIT_EVERY):
    """Polynomial coefficients of R(V), lowest order first, from every n-th point."""
    volts, ohms = check_curve(volts, ohms, "path resistance")
    if np.any(ohms <= 0):
        raise ModelError("path resistance: a point is not positive")
    picked_volts, picked_ohms = volts[::every], ohms[::every]
    if len(picked_volts) <= degree + 1:
        raise ModelError(f"path resistance: {len(picked_volts)} fitted points for degree {degree}")
    return [float(c) for c in np.polynomial.polynomial.polyfit(picked_volts, picked_ohms, degree)]


def resistance(coefficients, volts):
    return np.polynomial.polynomial.polyval(np.asarray(volts, dtype=float), coefficients)


def fit_temperature_coefficient(reference_ohms, second_ohms, temp_step):
    """Linear coefficient (1/K) that takes the first curve to the second, least squares."""
    reference_ohms, second_ohms = check_curve(reference_ohms, second_ohms, "second-temperature resistance")
    if temp_step == 0:
        raise ModelError("second-temperature resistance: both sweeps at one temperature")
    return float(np.sum(reference_ohms * (second_ohms - reference_ohms))
                 / (temp_step * np.sum(reference_ohms ** 2)))


def largest_error_pct(model, reference, name):
    """Largest |model - reference| / |reference| in percent, and its index."""
    model, reference = check_curve(model, reference, name)
    if np.any(reference == 0):
        raise ModelError(f"{name}: a reference value is zero")
    errors = np.abs(model - reference) / np.abs(reference) * 100
    index = int(np.argmax(errors))
    return float(errors[index]), index


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = [float(v) for v in values]
    if not values:
        raise ModelError("no value to take the worst of")
    return max(values, key=abs)


def worst_by_path(rows):
    """Per path level, the signed current of larger magnitude over the line levels."""
    paths = sorted({path for path, _ in rows})
    return paths, [worst(rows[(p, lines)] for q, lines in rows if q == p) for p in paths]


def leak_shape(volts, leak_zero, leak_full, v_leak):
    volts = np.asarray(volts, dtype=float)
    return leak_full + (leak_zero - leak_full) * np.exp(-volts / v_leak)


def fit_leak_shape(volts, amps):
    """leak_zero, leak_full and v_leak from the worst current at each path level."""
    volts, amps = check_curve(volts, amps, "leakage against bias")
    order = np.argsort(volts)
    volts, amps = volts[order], amps[order]
    if len(volts) < 3 or volts[0] != 0:
        raise ModelError("leakage against bias: needs 0 V and two more levels")
    leak_zero, leak_full = float(amps[0]), float(amps[-1])
    scales = np.geomspace(0.005, 5.0, 400)
    errors = [np.sum((leak_shape(volts[1:-1], leak_zero, leak_full, s) - amps[1:-1]) ** 2) for s in scales]
    return leak_zero, leak_full, float(scales[int(np.argmin(errors))])


def temperature_factor(temps, temp_fit, floor, t_floor, t_leak):
    temps = np.asarray(temps, dtype=float)
    return floor * np.exp((temps - temp_fit) / t_floor) + (1 - floor) * np.exp((temps - temp_fit) / t_leak)


def fit_leak_temperature(temp_fit, temps, ratios):
    """Slow share, its e-fold temperature and that of the rest (K), from the worst leakage
    against its value at temp_fit, in relative least squares."""
    temps, ratios = check_curve(temps, ratios, "leakage against temperature")
    others = temps != temp_fit
    temps, ratios = temps[others], ratios[others]
    if len(temps) < 3 or np.any(ratios <= 0):
        raise ModelError("leakage against temperature: needs three other temperatures of one sign")
    step = temps - temp_fit
    fast = np.geomspace(2.0, 200.0, 160)
    slow = np.geomspace(5.0, 5000.0, 200)
    e_fast = np.exp(step[None, None, :] / fast[:, None, None])
    e_slow = np.exp(step[None, None, :] / slow[None, :, None])
    difference = (e_slow - e_fast) / ratios
    offset = (e_fast - ratios) / ratios
    floor = np.clip(-np.sum(offset * difference, axis=2) / np.maximum(np.sum(difference ** 2, axis=2), 1e-300),
                    0, 1)
    error = np.sum((offset + floor[:, :, None] * difference) ** 2, axis=2)
    error[slow[None, :] <= fast[:, None]] = np.inf
    i, j = np.unravel_index(int(np.argmin(error)), error.shape)
    return float(floor[i, j]), float(slow[j]), float(fast[i])


def cap_shape(volts, c_off, c_off_high, v_cap):
    volts = np.asarray(volts, dtype=float)
    return c_off_high + (c_off - c_off_high) * np.exp(-volts / v_cap)


def fit_cap(volts, farads):
    """c_off at 0 V, c_off_high far above it and v_cap, from three biases."""
    volts, farads = check_curve(volts, farads, "bit-line load")
    order = np.argsort(volts)
    volts, farads = volts[order], farads[order]
    if len(volts) != 3 or volts[0] != 0:
        raise ModelError("bit-line load: needs 0 V and two more biases")
    c_off = float(farads[0])
    scales = np.geomspace(0.01, 20.0, 800)
    best = None
    for v_cap in scales:
        decay = np.exp(-volts[1:] / v_cap)
        c_high = float(np.sum((farads[1:] - c_off * decay) * (1 - decay)) / np.sum((1 - decay) ** 2))
        error = float(np.sum((cap_shape(volts[1:], c_off, c_high, v_cap) - farads[1:]) ** 2))
        if best is None or error < best[0]:
            best = (error, c_high, float(v_cap))
    return c_off, best[1], best[2]


def last_crossing(time, values, level, start, stop, rising):
    """Last time within start..stop where values pass level in the given direction."""
    time, values = check_curve(time, values, "select transient")
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if len(inside) < 2:
        raise ModelError("select transient: too few points in a window")
    for k in inside[::-1][:-1]:
        before, after = values[k - 1], values[k]
        if (before < level <= after) if rising else (before > level >= after):
            return float(time[k - 1] + (level - before) / (after - before) * (time[k] - time[k - 1]))
    raise ModelError("select transient: the conductance never crosses half its on value")


def fit_lag(time, conductance, rise=LAG_RISE, fall=LAG_FALL, edge=LAG_EDGE):
    """tau_on and tau_off of a first-order lag, from the half-way times after each select edge."""
    time, conductance = check_curve(time, conductance, "select transient")
    on_window = (time > fall - 10e-9) & (time < fall)
    if not np.any(on_window):
        raise ModelError("select transient: no points before the falling edge")
    on_value = float(np.median(conductance[on_window]))
    if on_value <= 0:
        raise ModelError("select transient: the path never conducts")
    half = 0.5 * on_value
    t_on = last_crossing(time, conductance, half, rise, fall, rising=True) - (rise + edge / 2)
    t_off = last_crossing(time, conductance, half, fall, time[-1], rising=False) - (fall + edge / 2)
    if t_on <= 0 or t_off <= 0:
        raise ModelError("select transient: the conductance moves before its select")
    return t_on / math.log(2), t_off / math.log(2), on_value


# Reading simulator output

def read_table(path, columns):
    """Columns of a wrdata file with a header line, as float arrays."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise ModelError(f"{path}: fewer than two rows")
    header, rows = lines[0], lines[1:]
    if len(header) != columns or any(len(row) != columns for row in rows):
        raise ModelError(f"{path}: expected {columns} columns in every row")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise ModelError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: a value is not finite")
    return [data[:, k] for k in range(columns)]


LEAK_LINE = re.compile(r"^leak: temp (\S+) path (\S+) lines (\S+) total_na (\S+)$")
CAP_LINE = re.compile(r"^cap: share (\S+) line (\S+) c_ff (\S+)$")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{where}: {text!r} is not finite")
    return value


def parse_leak(log, temps, levels):
    """Currents (A) by temperature, path level and line level; every bias must be present."""
    rows = {}
    for line in log.splitlines():
        match = LEAK_LINE.match(line.strip())
        if match:
            temp, path, lines, total = (number(text, "leakage line") for text in match.groups())
            rows.setdefault(temp, {})[(round(path, 6), round(lines, 6))] = total * 1e-9
    expected = {(round(p, 6), round(q, 6)) for p in levels for q in (levels[0], levels[-1])}
    for temp in temps:
        if set(rows.get(float(temp), {})) != expected:
            raise ModelError(f"leakage at {temp:g} C: {len(rows.get(float(temp), {}))} of {len(expected)} biases")
    return rows


def parse_cap(log, shares):
    values = {}
    for line in log.splitlines():
        match = CAP_LINE.match(line.strip())
        if match:
            share, volts, c_ff = (number(text, "load line") for text in match.groups())
            values[round(share, 6)] = (volts, c_ff * 1e-15)
    if set(values) != {round(s, 6) for s in shares}:
        raise ModelError(f"bit-line load: {len(values)} of {len(shares)} biases")
    return [values[round(s, 6)] for s in shares]


def parse_figures(text):
    """name = number lines, as the benches print them."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = number(match.group(2), match.group(1))
    return figures


# Decks

def netlist_part(text, name):
    """A bench deck without its title, control block and end."""
    lines = text.splitlines()
    if ".control" not in [line.strip() for line in lines]:
        raise ModelError(f"{name} has no control block")
    body = lines[1:[line.strip() for line in lines].index(".control")]
    return "\n".join(body)


def mux_ports(root):
    first = (Path(root) / "spice" / "bl_mux.spice").read_text().split(".subckt", 1)
    if len(first) != 2:
        raise ModelError("spice/bl_mux.spice has no subcircuit")
    words = first[1].split("\n", 1)[0].split()
    if words[0] != "bl_mux":
        raise ModelError("spice/bl_mux.spice does not start with bl_mux")
    return words[1:]


def model_mux(root, card=CARD):
    """bl_mux made of 32 path models, with the ports of the transistor one."""
    ports = mux_ports(root)
    lines = [ports[k] for k in range(2, 34)]
    lines_out = ["* bl_mux as 32 path models", ".subckt bl_mux " + " ".join(ports)]
    for k, line in enumerate(lines):
        lines_out.append(f"N{line.lower()} FORCE SENSE {line} SEL1_{k} SEL2_{k // 8} {card}")
    lines_out.append(".ends bl_mux")
    return "\n".join(lines_out)


def place_mux(body, mux_text, root):
    """Put the transistor or model multiplexer where the bench includes it."""
    slice_line = ".include $ROOT/spice/mux_slice.spice"
    mux_line = ".include $ROOT/spice/bl_mux.spice"
    lines = body.splitlines()
    if slice_line not in lines or mux_line not in lines:
        raise ModelError("bench does not include mux_slice and bl_mux where expected")
    lines.remove(slice_line)
    lines[lines.index(mux_line)] = mux_text
    return "\n".join(lines).replace("$ROOT", str(root))


@dataclass
class Setting:
    root: Path
    folder: Path
    header: Path
    netlist: Path
    corner: str
    temp: float
    vdd: float


def deck_text(setting, title, bench, mux_text, extra, control):
    body = netlist_part((setting.root / "benches" / bench).read_text(), bench)
    body = place_mux(body, mux_text, setting.root)
    parts = [title, f".include {setting.header}", f".include {setting.netlist}", body, extra,
             ".control", "set wr_singlescale", "set wr_vecnames", control, ".endc", ".end"]
    return "\n".join(part for part in parts if part) + "\n"


def transistor_mux(setting):
    return f".include {setting.root / 'spice' / 'bl_mux.spice'}"


def model_mux_text(setting, card_path):
    return f".include {card_path}\n{model_mux(setting.root)}"


SENSE_SOURCE = """* sense pad fed 50 mV above the line through 1 kOhm, open while the force path is swept
Esense sense_set 0 line 0 1
Vsense_step sense_src sense_set 50m
Rsense sense_src sense 1e12"""


def path_control(prefix, second_temp=None):
    lines = [
        f"dc vline 0 {LINE_STOP:g} {LINE_STEP:g}",
        "let r_ohm = (v(force) - v(bl0)) / (-i(vmeter))",
        f"wrdata {prefix}force.dat r_ohm",
        "alter rforce = 1e12",
        "alter rsense = 1k",
        f"dc vline 0 {LINE_STOP:g} {SENSE_STEP:g}",
        "let r_ohm = (v(sense) - v(bl0)) / (-i(vmeter))",
        f"wrdata {prefix}sense.dat r_ohm",
    ]
    if second_temp is not None:
        lines += [
            "alter rforce = 1k",
            "alter rsense = 1e12",
            f"option temp={second_temp:g}",
            f"dc vline 0 {LINE_STOP:g} {SECOND_SWEEP_STEP:g}",
            "let r_ohm = (v(force) - v(bl0)) / (-i(vmeter))",
            f"wrdata {prefix}force_second.dat r_ohm",
        ]
    return "\n".join(lines)


def leak_control(temps):
    levels = " ".join(f"{v:g}" for v in PATH_LEVELS)
    return "\n".join([
        "let vdd_level = @vdd[dc]",
        'set vdd_level = "$&vdd_level"',
        f"foreach celsius {' '.join(f'{t:g}' for t in temps)}",
        "  option temp=$celsius",
        "  foreach lines_v 0 $vdd_level",
        f"    foreach path_v {levels} $vdd_level",
        "      alter vset dc = $path_v",
        "      alter vother dc = $lines_v",
        "      op",
        "      let total_na = (i(vforce) + i(vsense) + i(vline)) * 1e9",
        '      echo "leak: temp $celsius path $path_v lines $lines_v total_na $&total_na"',
        "    end",
        "  end",
        "end",
    ])


def cap_control(check_state):
    lines = [
        "op",
        'set vdd_value = "$&v(vdd_rail)"',
        'set vddh_value = "$&v(vddh_rail)"',
        f"foreach share {' '.join(f'{s:g}' for s in CAP_SHARES)}",
        "  let vline_dc = $share * $vdd_value",
        '  set line_bias = "$&vline_dc"',
        "  alter vline dc = $line_bias",
        "  op",
    ]
    if check_state:
        lines += [
            "  let on_level = v(xmux.xg0.on5) / $vddh_value",
            "  let on_b_level = v(xmux.xg0.on_b5) / $vddh_value",
            "  if on_level > 0.1 | on_b_level < 0.9",
            '    echo "error: BL5 switch not off"',
            "    quit 1",
            "  end",
        ]
    lines += [
        "  ac lin 1 10meg 10meg",
        "  let c_ff = imag(i(vmeter) / v(bl5)) / (2 * pi * real(frequency)) * 1e15",
        '  echo "cap: share $share line $line_bias c_ff $&c_ff"',
        "end",
    ]
    return "\n".join(lines)


LAG_SOURCE = f"""* level-1 select of BL0 pulsed with real edges, level 2 held on
Vsel_step vsel_step 0 pulse(0 {{vdd}} {LAG_RISE:g} {LAG_EDGE:g} {LAG_EDGE:g} {LAG_FALL - LAG_RISE - LAG_EDGE:g} 1)"""


def lag_control():
    # Feed the force pad through 100 Ohm with 200 mV across the path. Through the 1 kOhm of the dc
    # sweep the select edges kicked the force pad close to the line, and the current over that small
    # difference gave a false conductance for about 100 ns after each edge.
    # Take the current on the force side under Gear integration. The line current rang from step
    # to step under the default trapezoidal rule after the select fell.
    return "\n".join([
        "alter vline dc = 0.9",
        "alter rforce = 100",
        "alter vstep dc = 0.2",
        "option method=gear",
        f"tran {LAG_STEP:g} {LAG_STOP:g} 0 {LAG_STEP:g}",
        "let g_siemens = (-i(vstep)) / (v(force) - v(bl0))",
        "wrdata lag.dat g_siemens",
    ])


def lag_deck(setting):
    text = deck_text(setting, "* select transient of one path", "rpath.sp", transistor_mux(setting),
                     LAG_SOURCE, lag_control())
    old = "Rs1_0 sel1_0 vsel 1k"
    if old not in text:
        raise ModelError("rpath.sp no longer feeds sel1_0 from vsel")
    return text.replace(old, "Rs1_0 sel1_0 vsel_step 1k")


# Running

def spiceinit(folder, osdi):
    from bleta.corners import SPICEINIT
    lines = list(SPICEINIT) + [f"osdi {osdi}"]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def own_cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(folder, name):
    """Run one deck in folder; its log text, or ModelError."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise ModelError("ngspice not found on PATH")
    log_path = Path(folder) / f"{Path(name).stem}.log"
    with open(log_path, "w") as log:
        try:
            process = subprocess.run([ngspice, "-b", name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                     timeout=RUN_SECONDS)
        except subprocess.TimeoutExpired:
            raise ModelError(f"{name} ran longer than {RUN_SECONDS} s") from None
    text = log_path.read_text(errors="replace")
    if process.returncode != 0 or re.search(r"^\s*(Error|error)\b", text, re.MULTILINE):
        raise ModelError(f"{name} failed (exit {process.returncode}); see {log_path}")
    if re.search(r"no convergence|timestep too small|singular matrix", text, re.IGNORECASE):
        raise ModelError(f"{name} did not converge; see {log_path}")
    return text


def compile_model(root, target):
    openvaf = shutil.which("openvaf")
    if openvaf is None:
        raise ModelError("openvaf not found on PATH")
    source = Path(root) / SOURCE
    if not source.is_file():
        raise ModelError(f"{source} is missing")
    process = subprocess.run([openvaf, str(source), "-o", str(target)], capture_output=True, text=True,
                             timeout=RUN_SECONDS)
    if process.returncode != 0 or not Path(target).is_file():
        raise ModelError(f"openvaf failed on {source}: {process.stdout}{process.stderr}")


# Parameter card

def format_card(corner, parameters, title):
    """A .model card, one parameter on a line, each with the run that gives it."""
    lines = [title, f".model {CARD} {MODULE}"]
    width = max(len(f"{name}={value:.6g}") for name, (value, _) in parameters.items())
    for name, (value, source) in parameters.items():
        text = f"{name}={value:.6g}"
        lines.append(f"+ {text:<{width}}  $ {source}")
    return "\n".join(lines) + "\n"


def fit_corner(setting):
    """Transistor runs and the fit; parameters with their sources, and the measured curves."""
    folder = setting.folder
    second = second_temperature(setting.temp)
    fit_temps, check_temp = leak_temperatures(setting.temp)
    leak_temps = sorted(set(fit_temps) | {check_temp})

    # Write the transistor decks
    mux = transistor_mux(setting)
    decks = {
        "path.sp": deck_text(setting, "* force and sense path resistance", "rpath.sp", mux, SENSE_SOURCE,
                             path_control("", second)),
        "leak.sp": deck_text(setting, "* off leakage against bias and temperature", "leak.sp", mux, "",
                             leak_control(leak_temps)),
        "cap.sp": deck_text(setting, "* bit-line load of the off switches", "cload.sp", mux, "",
                            cap_control(check_state=True)),
        "lag.sp": lag_deck(setting),
    }
    logs = {}
    for name, text in decks.items():
        (folder / name).write_text(text)
        say(f"model: running {name} on the transistors")
        logs[name] = run_ngspice(folder, name)

    # Fit the force path
    volts, ohms = read_table(folder / "force.dat", 2)
    coefficients = fit_resistance(volts, ohms)
    second_volts, second_ohms = read_table(folder / "force_second.dat", 2)
    reference = np.interp(second_volts, volts, ohms)
    tc_r = fit_temperature_coefficient(reference, second_ohms, second - setting.temp)
    sense_volts, sense_ohms = read_table(folder / "sense.dat", 2)
    if np.any(sense_ohms <= 0):
        raise ModelError("sense path resistance: a point is not positive")
    r_sense = float(np.mean(sense_ohms))
    say(f"model: force path {ohms.min():.1f} to {ohms.max():.1f} Ohm, sense path {sense_ohms.min():.0f} "
        f"to {sense_ohms.max():.0f} Ohm")

    # Fit the leakage
    levels = PATH_LEVELS + (setting.vdd,)
    leak_rows = parse_leak(logs["leak.sp"], leak_temps, levels)
    paths, worst_amps = worst_by_path(leak_rows[setting.temp])
    leak_zero, leak_full, v_leak = fit_leak_shape(paths, worst_amps)
    worst_at = {temp: worst(leak_rows[temp].values()) for temp in leak_temps}
    reference_leak = worst_at[setting.temp]
    ratios = [abs(worst_at[t] / reference_leak) for t in fit_temps]
    leak_floor, t_floor, t_leak = fit_leak_temperature(setting.temp, fit_temps, ratios)

    # Fit the load
    loads = parse_cap(logs["cap.sp"], CAP_SHARES)
    fitted = [loads[CAP_SHARES.index(s)] for s in CAP_FIT_SHARES]
    c_off, c_off_high, v_cap = fit_cap([v for v, _ in fitted], [c for _, c in fitted])

    # Fit the lags
    time, conductance = read_table(folder / "lag.dat", 2)
    tau_on, tau_off, on_value = fit_lag(time, conductance)
    say(f"model: path on at {1 / on_value:.1f} Ohm in the transient, tau_on {tau_on * 1e9:.2f} ns, "
        f"tau_off {tau_off * 1e9:.2f} ns")

    temp_text = f"{setting.temp:g} C"
    parameters = {
        "vdd": (setting.vdd, f"corner supply of {setting.corner}"),
        "tau_on": (tau_on, "lag.sp, level-1 select rise"),
        "tau_off": (tau_off, "lag.sp, level-1 select fall"),
        "temp_fit": (setting.temp, f"corner temperature of {setting.corner}"),
    }
    for k, value in enumerate(coefficients):
        parameters[f"r{k}"] = (value, f"path.sp, force dc sweep at {temp_text}, every {FIT_EVERY}rd point")
    parameters["tc_r"] = (tc_r, f"path.sp, force dc sweep at {second:g} C against {temp_text}")
    parameters["g_off"] = (1e-15, "fixed, below the leakage of one off path")
    parameters["r_sense"] = (r_sense, f"path.sp, sense dc sweep at {temp_text}, mean")
    parameters["leak_zero"] = (leak_zero, f"leak.sp at {temp_text}, path 0 V, worst lines level")
    parameters["leak_full"] = (leak_full, f"leak.sp at {temp_text}, path at VDD, worst lines level")
    parameters["v_leak"] = (v_leak, f"leak.sp at {temp_text}, path levels between")
    fit_text = ", ".join(f"{t:g}" for t in fit_temps)
    parameters["leak_floor"] = (leak_floor, f"leak.sp at {fit_text} C, worst bias")
    parameters["t_floor"] = (t_floor, f"leak.sp at {fit_text} C, worst bias")
    parameters["t_leak"] = (t_leak, f"leak.sp at {fit_text} C, worst bias")
    parameters["c_off"] = (c_off, "cap.sp, select off, line at 0 V")
    parameters["c_off_high"] = (c_off_high, "cap.sp, select off, line at 0, VDD/2 and VDD")
    parameters["v_cap"] = (v_cap, "cap.sp, select off, line at 0, VDD/2 and VDD")

    measured = {
        "volts": volts, "ohms": ohms, "sense_ohms": sense_ohms,
        "leak_worst": worst_at, "check_temp": check_temp, "fit_temps": fit_temps,
        "loads": loads, "second_temp": second,
    }
    return parameters, measured


def check_corner(setting, card_path, measured):
    """Model runs over the same sweeps, and the errors against the transistors."""
    folder = setting.folder
    mux = model_mux_text(setting, card_path)
    temps = sorted(set(TEMPERATURE_GRID) | {setting.temp, measured["check_temp"]})
    decks = {
        "model_path.sp": deck_text(setting, "* force and sense path resistance of the model", "rpath.sp", mux,
                                   SENSE_SOURCE, path_control("model_")),
        "model_leak.sp": deck_text(setting, "* off leakage of the model", "leak.sp", mux, "", leak_control(temps)),
        "model_cap.sp": deck_text(setting, "* bit-line load of the model", "cload.sp", mux, "",
                                  cap_control(check_state=False)),
    }
    logs = {}
    for name, text in decks.items():
        (folder / name).write_text(text)
        say(f"model: running {name} on the model")
        logs[name] = run_ngspice(folder, name)

    # Compare the force path
    volts, ohms = read_table(folder / "model_force.dat", 2)
    if len(volts) != len(measured["volts"]) or np.max(np.abs(volts - measured["volts"])) > 1e-6:
        raise ModelError("model force sweep is not on the transistor grid")
    r_error, r_index = largest_error_pct(ohms, measured["ohms"], "path resistance")
    say(f"model: largest resistance error at {volts[r_index]:.2f} V, {ohms[r_index]:.1f} against "
        f"{measured['ohms'][r_index]:.1f} Ohm")

    # Compare the worst leakage at the corner and the check temperature
    levels = PATH_LEVELS + (setting.vdd,)
    rows = parse_leak(logs["model_leak.sp"], temps, levels)
    model_worst = {temp: worst(rows[temp].values()) for temp in temps}
    leak_errors = {}
    for temp in (setting.temp, measured["check_temp"]):
        leak_errors[temp], _ = largest_error_pct([abs(model_worst[temp])], [abs(measured["leak_worst"][temp])],
                                                 f"leakage at {temp:g} C")
        say(f"model: worst leakage at {temp:g} C {abs(model_worst[temp]) * 1e9:.4g} nA against "
            f"{abs(measured['leak_worst'][temp]) * 1e9:.4g} nA")

    # Compare the load at every bias and at the worst
    loads = parse_cap(logs["model_cap.sp"], CAP_SHARES)
    model_c = [c for _, c in loads]
    transistor_c = [c for _, c in measured["loads"]]
    c_error, c_index = largest_error_pct(model_c + [max(model_c)], transistor_c + [max(transistor_c)],
                                         "bit-line load")

    figures = {
        "r_error_pct": r_error,
        "leak_error_pct": max(leak_errors.values()),
        "c_error_pct": c_error,
        "r_max_kohm": float(np.max(ohms)) / 1000,
        "leak_na": abs(model_worst[setting.temp]) * 1e9,
        "c_added_ff": max(model_c) * 1e15,
    }
    curves = {
        "volts": volts, "model_ohms": ohms,
        "model_leak": {temp: model_worst[temp] for temp in TEMPERATURE_GRID},
        "leak_errors": leak_errors,
        "model_loads": loads,
    }
    return figures, curves


def plain(value):
    if isinstance(value, np.ndarray):
        return [float(v) for v in value]
    if isinstance(value, dict):
        return {str(k): plain(v) for k, v in value.items()}
    if isinstance(value, (list, tuple)):
        return [plain(v) for v in value]
    if isinstance(value, (np.floating, float)):
        return float(value)
    return value


def corner_record(setting, parameters, measured, figures, curves):
    return {
        "corner": setting.corner,
        "temp_c": setting.temp,
        "vdd": setting.vdd,
        "run_folder": str(setting.folder),
        "parameters": {name: value for name, (value, _) in parameters.items()},
        "sources": {name: source for name, (_, source) in parameters.items()},
        "errors": {name: figures[name] for name in ("r_error_pct", "leak_error_pct", "c_error_pct")},
        "figures": {name: figures[name] for name in ("r_max_kohm", "leak_na", "c_added_ff")},
        "resistance": {
            "volts": plain(measured["volts"]),
            "transistors_ohm": plain(measured["ohms"]),
            "model_ohm": plain(curves["model_ohms"]),
        },
        "leakage": {
            "temps_c": list(TEMPERATURE_GRID),
            "model_na": [abs(curves["model_leak"][t]) * 1e9 for t in TEMPERATURE_GRID],
            "transistors_temps_c": sorted(measured["leak_worst"]),
            "transistors_na": [abs(measured["leak_worst"][t]) * 1e9 for t in sorted(measured["leak_worst"])],
            "fit_temps_c": measured["fit_temps"],
            "check_temp_c": measured["check_temp"],
        },
        "load": {
            "volts": [v for v, _ in measured["loads"]],
            "transistors_ff": [c * 1e15 for _, c in measured["loads"]],
            "model_ff": [c * 1e15 for _, c in curves["model_loads"]],
        },
    }


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set; run this through signoff sim")
    return value


def command_bench(args):
    """One corner of the fit bench, as signoff runs it."""
    started, own_started = child_cpu(), own_cpu()
    root = Path(args.root).resolve()
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    setting = Setting(
        root=root, folder=folder,
        header=Path(environment("SIGNOFF_HEADER")), netlist=Path(environment("SIGNOFF_NETLIST")),
        corner=environment("SIGNOFF_CORNER"),
        temp=number(environment("SIGNOFF_TEMP"), "SIGNOFF_TEMP"),
        vdd=number(environment("SIGNOFF_VDD"), "SIGNOFF_VDD"),
    )
    for path in (setting.header, setting.netlist):
        if not path.is_file():
            raise ModelError(f"{path} is missing")
    say(f"model: corner {setting.corner}, {setting.vdd:g} V, {setting.temp:g} C, in {folder}")

    # Compile the model
    osdi = folder / f"{MODULE}.osdi"
    compile_model(root, osdi)
    spiceinit(folder, osdi)
    say(f"model: compiled {SOURCE} to {osdi}")

    # Fit, write the card and check it
    parameters, measured = fit_corner(setting)
    card_path = folder / f"{MODULE}.lib"
    card_path.write_text(format_card(setting.corner, parameters,
                                     f"* bleta_path card for {setting.corner}, generated by python3 -m bleta.model"))
    say(f"model: wrote {card_path}")
    figures, curves = check_corner(setting, card_path, measured)
    record = corner_record(setting, parameters, measured, figures, curves)
    (folder / "fit.json").write_text(json.dumps(record, indent=1) + "\n")

    tools = child_cpu() - started
    say(f"model: CPU time {tools + own_cpu() - own_started:.1f} s, of which {tools:.1f} s in ngspice and openvaf")
    for name, value in figures.items():
        say(f"{name} = {value:.6g}")
    return 0


def command_collect(args):
    """The per-corner runs of make model gathered into one library and one fit file."""
    runs = Path(args.runs)
    out = Path(args.out)
    corners = [c.strip() for c in args.corners.split(",") if c.strip()]
    out.mkdir(parents=True, exist_ok=True)
    sections, records = [], {}
    for corner in corners:
        folder = runs / corner
        record_path, card_path = folder / "fit.json", folder / f"{MODULE}.lib"
        for path in (record_path, card_path):
            if not path.is_file():
                raise ModelError(f"{path} is missing; the fit bench did not finish at {corner}")
        records[corner] = json.loads(record_path.read_text())
        records[corner]["run_folder"] = os.path.relpath(folder.resolve(), Path(args.root).resolve())
        card = card_path.read_text().split("\n", 1)[1]
        sections.append(f".lib {corner}\n{card}.endl {corner}\n")
        say(f"collect: {corner} r_error_pct {records[corner]['errors']['r_error_pct']:.3g}")
    title = "* bleta_path cards, one section per corner, generated by python3 -m bleta.model collect"
    (out / f"{MODULE}.lib").write_text(title + "\n\n" + "\n".join(sections))
    made = {"command": f"make model (python3 -m bleta.model collect --corners {args.corners})",
            "date": time.strftime("%Y-%m-%d")}
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=args.root, capture_output=True, text=True)
    if commit.returncode == 0 and commit.stdout.strip():
        made["commit"] = commit.stdout.strip()
    (out / "fit.json").write_text(json.dumps({**made, "corners": records}, indent=1) + "\n")
    compile_model(Path(args.root), out / f"{MODULE}.osdi")
    say(f"collect: wrote {out / (MODULE + '.lib')}, {out / 'fit.json'} and {out / (MODULE + '.osdi')}")
    return 0


def build_parser():
    parser = argparse.ArgumentParser(prog="python -m bleta.model", description="bleta_path fit")
    parser.add_argument("--root", default=str(PROJECT_ROOT))
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="fit and check one corner inside signoff sim")
    collect = commands.add_parser("collect", help="gather the corner runs of make model")
    collect.add_argument("--runs", required=True)
    collect.add_argument("--out", required=True)
    collect.add_argument("--corners", required=True)
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        return {"bench": command_bench, "collect": command_collect}[args.command](args)
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
