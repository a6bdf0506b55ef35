"""Error budget of a cell measurement"""

import math
import re
from dataclasses import dataclass

# Noise enters the budgets at three times its rms
NOISE_SIGMAS = 3

# The current-error testbench holds its line at 0.9 V, and an ohmic load turns a relative
# voltage error into the same relative current error.
OHMIC_LINE_V = 0.9


class BudgetError(ValueError):
    pass


@dataclass(frozen=True)
class Entry:
    source: str
    value: float | None
    basis: str

    def share(self, limit):
        return None if self.value is None else abs(self.value) / limit


@dataclass(frozen=True)
class Budget:
    title: str
    limit: float
    unit: str
    entries: tuple

    @property
    def total(self):
        return sum(abs(entry.value) for entry in self.entries if entry.value is not None)

    @property
    def met(self):
        return self.total <= self.limit


@dataclass(frozen=True)
class SmuModel:
    transconductance: float
    integrator_ohms: float
    current_limit: float
    output_ohms: float
    force_cable_ohms: float
    has_offset: bool

    @property
    def dc_gain(self):
        return self.transconductance * self.integrator_ohms


SPICE_SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
                  "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


def spice_number(text):
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        raise BudgetError(f"{text!r} is not a SPICE number")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SPICE_SUFFIXES.get(suffix, 1.0)


def parse_smu(text):
    """Loop and output-stage values of the bench SMU subcircuit."""
    elements = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] not in "*.+":
            elements[words[0].lower()] = line
    needed = ("gerror", "rinteg", "bout", "rforce_cable", "rforce_contact")
    missing = [name for name in needed if name not in elements]
    if missing:
        raise BudgetError(f"SMU model lacks {', '.join(missing)}")

    # Read the integrator
    transconductance = spice_number(elements["gerror"].split()[5])
    integrator_ohms = spice_number(elements["rinteg"].split()[3])

    # Read the output stage, I = limit * tanh(dV / (limit * R))
    stage = re.search(r"I\s*=\s*(\S+)\s*\*\s*tanh\(.*/\s*\(\s*(\S+)\s*\*\s*(\S+)\s*\)\s*\)", elements["bout"])
    if not stage or spice_number(stage.group(1)) != spice_number(stage.group(2)):
        raise BudgetError(f"SMU output stage not understood: {elements['bout'].strip()}")
    current_limit = spice_number(stage.group(1))
    output_ohms = spice_number(stage.group(3))
    cable = spice_number(elements["rforce_cable"].split()[3]) + spice_number(elements["rforce_contact"].split()[3])

    # Look for an offset source in the error amplifier's path
    has_offset = any(re.match(r"^v\w*offset", name) for name in elements)
    model = SmuModel(transconductance, integrator_ohms, current_limit, output_ohms, cable, has_offset)
    if not (model.transconductance > 0 and model.integrator_ohms > 0 and model.current_limit > 0):
        raise BudgetError(f"SMU model values out of range: {model}")
    return model


def leak_share_pct(leak_na, current):
    """Leakage as a percentage of the forced current."""
    if not current > 0:
        raise BudgetError(f"forced current must be positive, got {current}")
    return abs(leak_na) * 1e-9 / current * 100


def noise_mv(noise_rms_uv):
    return NOISE_SIGMAS * abs(noise_rms_uv) * 1e-3


# Measured SMU shortfall of the ierr bench at each budget current
SHORTFALL_FIGURES = {1e-6: "smu_shortfall_1ua_mv", 100e-6: "smu_shortfall_100ua_mv"}


def measurement_budgets(figures, smu, current):
    """Voltage-error and current-error budgets of one cell measurement at `current` amperes.

    `figures` maps names to (value, basis) pairs: verr_mv, noise_rms_uv, leak_switch_na,
    leak_clamp_na and smu_shortfall_1ua_mv or smu_shortfall_100ua_mv for the current, each the
    worst over the corners.
    """
    def figure(name):
        if name not in figures:
            raise BudgetError(f"the budget needs the figure {name}")
        value, basis = figures[name]
        if value is None or not math.isfinite(value):
            raise BudgetError(f"figure {name} is not a number: {value!r}")
        return value, basis

    verr, verr_basis = figure("verr_mv")
    noise, noise_basis = figure("noise_rms_uv")
    switch, switch_basis = figure("leak_switch_na")
    clamp, clamp_basis = figure("leak_clamp_na")
    if current not in SHORTFALL_FIGURES:
        raise BudgetError(f"no measured SMU shortfall at {current * 1e6:g} uA; the budgets are at 1 and 100 uA")
    loop, loop_basis = figure(SHORTFALL_FIGURES[current])
    offset_basis = ("the SMU model's offset source" if smu.has_offset else
                    "the SMU model holds no offset; a real SMU adds its own offset and gain error")

    # Sum the voltage error at the bit-line
    voltage = Budget(
        f"bit-line voltage error at {current * 1e6:g} uA", 2.0, "mV", (
            Entry("path resistance and Kelvin sense", abs(verr),
                  f"{verr_basis}, measured at 50 uA and set by the sense-path current, not the forced one"),
            Entry("off leakage of the 31 other lines", None, "flows in the force path, held by the Kelvin loop"),
            Entry("clamp leakage", None, "its drop in the sense path is inside the Kelvin figure"),
            Entry("sense-resistor noise", noise_mv(noise), f"{NOISE_SIGMAS} x rms, {noise_basis}"),
            Entry("bench SMU, finite loop gain", abs(loop), f"set point less sensed voltage, {loop_basis}"),
            Entry("bench SMU, offset", 0.0, offset_basis),
        ))

    # Sum the current error from pad to line
    current_budget = Budget(
        f"current error at {current * 1e6:g} uA", 1.0, "%", (
            Entry("path resistance and Kelvin sense", None, "the series path carries the whole current"),
            Entry("off leakage of the 31 other lines", leak_share_pct(switch, current), switch_basis),
            Entry("clamp leakage", leak_share_pct(clamp, current), clamp_basis),
            Entry("sense-resistor noise", noise_mv(noise) / (OHMIC_LINE_V * 1e3) * 100,
                  f"as voltage noise on an ohmic load at {OHMIC_LINE_V:g} V, {noise_basis}"),
            Entry("bench SMU, finite loop gain", abs(loop) / (OHMIC_LINE_V * 1e3) * 100,
                  f"as voltage error on an ohmic load at {OHMIC_LINE_V:g} V, {loop_basis}"),
            Entry("bench SMU, offset and meter", 0.0,
                  "the SMU model meters its current exactly; a real SMU adds its own meter error"),
        ))
    return voltage, current_budget


def trip_budget(metric, figures):
    """Budget of the tree-against-direct difference of an SRRV or WWTV figure, limit 10 mV.

    `figures` holds diff_mv (the worst simulated difference) and noise_rms_uv, as (value, basis).
    """
    for name in ("diff_mv", "noise_rms_uv"):
        if name not in figures or figures[name][0] is None or not math.isfinite(figures[name][0]):
            raise BudgetError(f"the {metric} budget needs the figure {name}")
    diff, diff_basis = figures["diff_mv"]
    noise, noise_basis = figures["noise_rms_uv"]
    return Budget(
        f"{metric.upper()} through the tree against direct", 10.0, "mV", (
            Entry("path resistance, Kelvin sense and leakage", abs(diff),
                  f"simulated difference with the whole circuit, {diff_basis}"),
            Entry("sense-resistor noise", noise_mv(noise),
                  f"{NOISE_SIGMAS} x rms, taken as a trip shift of equal size, {noise_basis}"),
            Entry("bench SMU", None, "the same SMU model serves both paths, so it is inside the simulated difference"),
        ))
