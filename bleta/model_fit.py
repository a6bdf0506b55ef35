"""Path model fit results"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

# keys of fit.json, in one place so that a change of the fit's output is one edit here
CORNERS_KEY = "corners"
PARAMETERS_KEY = "parameters"
RESISTANCE_KEY = "resistance"
RESISTANCE_V_KEY = "volts"
RESISTANCE_MODEL_KEY = "model_ohm"
RESISTANCE_DEVICE_KEY = "transistors_ohm"
LEAKAGE_KEY = "leakage"
LEAKAGE_TEMP_KEY = "temps_c"
LEAKAGE_MODEL_KEY = "model_na"
LEAKAGE_DEVICE_TEMP_KEY = "transistors_temps_c"
LEAKAGE_DEVICE_KEY = "transistors_na"
ERRORS_KEY = "errors"
RUN_KEY = "run_folder"


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class ModelCorner:
    name: str
    parameters: dict
    voltage: tuple
    model_ohm: tuple
    transistor_ohm: tuple
    temp_c: tuple
    leak_na: tuple
    errors: dict
    run: str
    transistor_temp_c: tuple = ()
    transistor_leak_na: tuple = ()


def _numbers(value, where):
    if not isinstance(value, list) or not value:
        raise ModelError(f"{where} must be a non-empty list of numbers")
    out = []
    for item in value:
        if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
            raise ModelError(f"{where} holds {item!r}, not a finite number")
        out.append(float(item))
    return tuple(out)


def _section(data, key, where):
    if not isinstance(data, dict) or key not in data:
        raise ModelError(f"{where} lacks the key {key!r}")
    return data[key]


def _scalars(value, where):
    if not isinstance(value, dict) or not value:
        raise ModelError(f"{where} must be a non-empty table of numbers")
    for key, item in value.items():
        if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
            raise ModelError(f"{where}.{key} is {item!r}, not a finite number")
    return {key: float(item) for key, item in value.items()}


RECORD_KEYS = ("command", "commit", "date")


def fit_record(path):
    """Command, commit and date of the fit where fit.json records them."""
    data = json.loads(Path(path).read_text())
    return {key: str(data[key]) for key in RECORD_KEYS if key in data}


def load_fit(path):
    """Corners of fit.json, checked for every key the datasheet reads."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"model fit {path} not found; run `make model` first")
    try:
        data = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ModelError(f"model fit {path} is not JSON: {error}") from None
    corners = _section(data, CORNERS_KEY, str(path))
    if not isinstance(corners, dict) or not corners:
        raise ModelError(f"{path}: {CORNERS_KEY} must be a non-empty table of corners")

    out = {}
    for name, corner in corners.items():
        where = f"{path}: {CORNERS_KEY}.{name}"

        # Take the resistance curves
        resistance = _section(corner, RESISTANCE_KEY, where)
        voltage = _numbers(_section(resistance, RESISTANCE_V_KEY, where), f"{where}.{RESISTANCE_KEY}.{RESISTANCE_V_KEY}")
        model = _numbers(_section(resistance, RESISTANCE_MODEL_KEY, where), f"{where}.{RESISTANCE_KEY}.{RESISTANCE_MODEL_KEY}")
        device = _numbers(_section(resistance, RESISTANCE_DEVICE_KEY, where), f"{where}.{RESISTANCE_KEY}.{RESISTANCE_DEVICE_KEY}")
        if not len(voltage) == len(model) == len(device):
            raise ModelError(f"{where}.{RESISTANCE_KEY}: curves of {len(voltage)}, {len(model)} and {len(device)} points")

        # Take the leakage curve
        leakage = _section(corner, LEAKAGE_KEY, where)
        temp = _numbers(_section(leakage, LEAKAGE_TEMP_KEY, where), f"{where}.{LEAKAGE_KEY}.{LEAKAGE_TEMP_KEY}")
        leak = _numbers(_section(leakage, LEAKAGE_MODEL_KEY, where), f"{where}.{LEAKAGE_KEY}.{LEAKAGE_MODEL_KEY}")
        if len(temp) != len(leak):
            raise ModelError(f"{where}.{LEAKAGE_KEY}: {len(temp)} temperatures and {len(leak)} leakages")

        # Take the transistors' leakage points where the fit gives them
        device_temp, device_leak = (), ()
        if LEAKAGE_DEVICE_TEMP_KEY in leakage or LEAKAGE_DEVICE_KEY in leakage:
            device_temp = _numbers(_section(leakage, LEAKAGE_DEVICE_TEMP_KEY, where), f"{where}.{LEAKAGE_KEY}.{LEAKAGE_DEVICE_TEMP_KEY}")
            device_leak = _numbers(_section(leakage, LEAKAGE_DEVICE_KEY, where), f"{where}.{LEAKAGE_KEY}.{LEAKAGE_DEVICE_KEY}")
            if len(device_temp) != len(device_leak):
                raise ModelError(f"{where}.{LEAKAGE_KEY}: {len(device_temp)} transistor temperatures and "
                                 f"{len(device_leak)} leakages")

        run = _section(corner, RUN_KEY, where)
        if not isinstance(run, str) or not run.strip():
            raise ModelError(f"{where}.{RUN_KEY} must name the run folder")
        out[name] = ModelCorner(name, _scalars(_section(corner, PARAMETERS_KEY, where), f"{where}.{PARAMETERS_KEY}"),
                                voltage, model, device, temp, leak,
                                _scalars(_section(corner, ERRORS_KEY, where), f"{where}.{ERRORS_KEY}"), run,
                                device_temp, device_leak)
    return out
