"""Corner table and deck header"""

import os
from dataclasses import dataclass, replace
from pathlib import Path


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    vddh: float
    rescap: str = "nom"


CORNERS = {
    corner.name: corner
    for corner in (
        Corner("tt", "tt", 1.8, 27, 5.0),
        Corner("ss_cold", "ss", 1.62, 0, 4.5, "high"),
        Corner("ff_hot", "ff", 1.98, 85, 5.5, "low"),
        Corner("fs_cold", "fs", 1.62, 0, 5.5),
        Corner("sf_hot", "sf", 1.62, 85, 4.5),
    )
}

PROCESSES = {corner.process: corner for corner in CORNERS.values()}

# leaf cells that signoff supplies to a deck
LEAF_CELLS = (
    "tg_force", "tg_sense", "level_shifter", "pad_clamp", "sense_resistor",
    "sram_cell", "precharge", "write_driver", "sense_amp", "wl_shifter", "wl_boost_driver",
)

# signoff runs ngspice with these settings in its .spiceinit
SPICEINIT = (
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
)

# kit standard cells, for the logic input buffers of bleta_top
STANDARD_CELLS = ("sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")

MODEL_FILES = (
    "models_global.spice", "models_fet.spice", "models_bjt.spice", "models_diodes.spice",
    "models_resistors.spice", "models_capacitors.spice",
)


class CornerError(ValueError):
    pass


def resolve(name, temp=None):
    """A corner from its own name or its process name, with an optional temperature."""
    key = str(name).strip().lower()
    corner = CORNERS.get(key) or PROCESSES.get(key)
    if corner is None:
        valid = ", ".join(list(CORNERS) + list(PROCESSES))
        raise CornerError(f"unknown corner {name!r}; valid: {valid}")
    if temp is not None:
        try:
            value = float(temp)
        except (TypeError, ValueError):
            raise CornerError(f"temperature {temp!r} is not a number") from None
        if not -55 <= value <= 150:
            raise CornerError(f"temperature {value} C is outside -55 to 150 C")
        corner = replace(corner, temp=value)
    return corner


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError("PDK_ROOT is not set")
    return Path(root)


def model_root():
    combined = pdk_root() / "sky130A" / "libs.tech" / "combined"
    if not combined.is_dir():
        raise CornerError(f"kit models not found at {combined}")
    return combined


def rescap_files(rescap):
    if rescap == "nom":
        return "res_nom", "cap_nom", "res_typical__cap_typical"
    return f"res_{rescap}", f"cap_{rescap}", f"res_{rescap}__cap_{rescap}"


def format_number(value):
    return f"{value:g}" if float(value) != int(value) else f"{int(value)}"


def header(corner, seed=1, mismatch=False):
    """Model, temperature and parameter lines for a stand-alone ngspice run."""
    combined = model_root()
    continuous = combined / "continuous"
    corner_dir = combined / "corners"
    res, cap, rescap = rescap_files(corner.rescap)

    title = f"* run at {corner.process}, {corner.vdd} V, {format_number(corner.temp)} C"
    if corner.rescap != "nom":
        title += f", res {corner.rescap}, cap {corner.rescap}"
    lines = [
        title,
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {continuous / f'parameters_fet_{corner.process}.spice'}",
        f".include {continuous / f'parameters_{res}.spice'}",
        f".include {continuous / f'parameters_{cap}.spice'}",
    ]
    lines += [f".include {continuous / name}" for name in MODEL_FILES]
    lines += [
        f".include {corner_dir / f'{corner.process}.spice'}",
        f".include {corner_dir / corner.process / 'specialized_cells.spice'}",
        f".include {combined / 'rescap' / f'{rescap}.spice'}",
        f".include {combined / 'rescap' / f'{rescap}__lin.spice'}",
        f".option seed={int(seed)}",
        f".temp {format_number(corner.temp)}",
        f".param vdd={corner.vdd}",
        f".param vddh={corner.vddh}",
        f".include {standard_cells()}",
    ]
    return "\n".join(lines) + "\n"


def standard_cells():
    path = pdk_root().joinpath(*STANDARD_CELLS)
    if not path.is_file():
        raise CornerError(f"standard cells not found at {path}")
    return path


def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _number(text):
    try:
        return float(text)
    except ValueError:
        return None


def kit_units(line):
    """Kit device values in um, as signoff gives them to ngspice."""
    words = line.split()
    if not words or words[0][0] not in "Xx" or not any("sky130_fd_pr__" in word for word in words):
        return line
    values = {}
    for i, word in enumerate(words):
        key, sign, value = word.partition("=")
        if sign:
            values[key.lower()] = (i, value)

    # Scale W and L given in metres
    for key in ("w", "l"):
        if key in values and 0 < (_number(values[key][1]) or 0) < 1e-3:
            i, value = values[key]
            words[i] = f"{key}={float(value) * 1e6:.6g}"

    # Scale diode area and perimeter given in pm
    if any("__diode_" in word for word in words) and (_number(values.get("area", (0, "0"))[1]) or 0) > 1e7:
        for key, scale in (("area", 1e12), ("perim", 1e6)):
            if key in values and _number(values[key][1]):
                i, value = values[key]
                words[i] = f"{key}={float(value) / scale:.6g}"
    return " ".join(words)


def cell_text(root, cells=LEAF_CELLS):
    """Leaf subcircuits from build/netlist, in the units signoff hands to ngspice."""
    netlist = Path(root) / "build" / "netlist"
    missing = [cell for cell in cells if not (netlist / f"{cell}.spice").is_file()]
    if missing:
        raise CornerError(f"leaf netlists missing in {netlist}: {', '.join(missing)}")
    out = []
    for cell in cells:
        out.append(f"* from build/netlist/{cell}.spice")
        out += [kit_units(line) for line in join_continuations((netlist / f"{cell}.spice").read_text())]
    return "\n".join(out) + "\n"


def inline_root(text, root, depth=0):
    """Inline `.include $ROOT/...` files as signoff does, so the deck runs on its own."""
    if depth > 8:
        raise CornerError("includes nest deeper than 8 levels")
    out = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            path = Path(root) / words[1][len("$ROOT/"):]
            if not path.is_file():
                raise CornerError(f"included file {path} not found")
            out.append(f"* from {words[1]}")
            out.append(inline_root(path.read_text(), root, depth + 1).rstrip("\n"))
        else:
            out.append(line.replace("$ROOT", str(root)))
    return "\n".join(out) + "\n"


def write_spiceinit(folder, root):
    lines = list(SPICEINIT) + [f"setcs sourcepath = ( $sourcepath '{root}' )"]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")
