"""Path model fit"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bleta import model
from bleta.model import ModelError

ROOT = Path(__file__).resolve().parent.parent


def line_grid():
    return np.round(np.arange(0, model.LINE_STOP + 1e-9, model.LINE_STEP), 6)


def test_resistance_coefficients_are_recovered():
    volts = line_grid()
    known = [800.0, 150.0, -40.0, 25.0, 6.0]
    ohms = model.resistance(known, volts)
    print("fitting a known quartic R(V) on every third point of the 20 mV grid")
    fitted = model.fit_resistance(volts, ohms)
    assert np.allclose(fitted, known, rtol=1e-6, atol=1e-6)
    error, _ = model.largest_error_pct(model.resistance(fitted, volts), ohms, "check")
    assert error < 1e-6


def test_resistance_fit_uses_every_third_point_only():
    volts = line_grid()
    ohms = 1000.0 + 100.0 * volts
    spoiled = ohms.copy()
    spoiled[1::3] *= 2
    fitted = model.fit_resistance(volts, spoiled)
    assert fitted[0] == pytest.approx(1000.0) and fitted[1] == pytest.approx(100.0)


@pytest.mark.parametrize("ohms, message", [
    ([1000.0, -5.0, 1000.0, 1000.0, 1000.0, 1000.0, 1000.0], "not positive"),
    ([1000.0, float("nan"), 1000.0, 1000.0, 1000.0, 1000.0, 1000.0], "not a number"),
    ([1000.0, 1000.0], "mismatched"),
])
def test_bad_resistance_curve_fails(ohms, message):
    with pytest.raises(ModelError, match=message):
        model.fit_resistance(np.linspace(0, 1.98, 7), ohms, degree=1, every=1)


@pytest.mark.parametrize("model_values, expected_index", [
    ([1.05, 0.70, 1.00], 1),
    ([0.70, 1.05, 1.00], 0),
])
def test_largest_error_picks_the_worst_point_in_either_order(model_values, expected_index):
    error, index = model.largest_error_pct(model_values, [1.0, 1.0, 1.0], "check")
    assert index == expected_index
    assert error == pytest.approx(30.0)


def test_largest_error_against_zero_reference_fails():
    with pytest.raises(ModelError, match="zero"):
        model.largest_error_pct([1.0, 2.0], [1.0, 0.0], "check")


@pytest.mark.parametrize("values, expected", [
    ([-3.0, 2.0, 1.0], -3.0),
    ([2.0, -3.0, 1.0], -3.0),
    ([1.0, 3.0, -2.0], 3.0),
    ([-2.0, 1.0, 3.0], 3.0),
])
def test_worst_keeps_the_sign_of_the_largest_magnitude(values, expected):
    assert model.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(ModelError):
        model.worst([])


def test_temperature_coefficient_is_recovered():
    reference = np.linspace(700, 1400, 34)
    second = reference * (1 + 0.004 * 58)
    assert model.fit_temperature_coefficient(reference, second, 58) == pytest.approx(0.004)
    assert model.fit_temperature_coefficient(second, reference, -58) == pytest.approx(
        (1 / (1 + 0.004 * 58) - 1) / -58)


def test_leak_shape_is_recovered():
    volts = np.array(model.PATH_LEVELS + (1.8,))
    amps = model.leak_shape(volts, -4e-10, 3e-10, 0.12)
    leak_zero, leak_full, v_leak = model.fit_leak_shape(volts, amps)
    assert (leak_zero, leak_full) == (pytest.approx(-4e-10), pytest.approx(3e-10))
    assert v_leak == pytest.approx(0.12, rel=0.03)


def test_leak_temperature_law_is_recovered():
    temps = np.array([0.0, 27.0, 55.0, 85.0])
    ratios = model.temperature_factor(temps, 85.0, 0.02, 400.0, 18.0)
    floor, t_floor, t_leak = model.fit_leak_temperature(85.0, temps, ratios)
    fitted = model.temperature_factor([40.0, 70.0], 85.0, floor, t_floor, t_leak)
    known = model.temperature_factor([40.0, 70.0], 85.0, 0.02, 400.0, 18.0)
    print(f"fitted floor {floor:.4f}, t_floor {t_floor:.1f}, t_leak {t_leak:.2f}")
    assert t_leak == pytest.approx(18.0, rel=0.05)
    assert np.allclose(fitted, known, rtol=0.03)


def test_leak_temperature_with_too_few_points_fails():
    with pytest.raises(ModelError, match="three other"):
        model.fit_leak_temperature(85.0, [55.0, 85.0], [0.3, 1.0])


def test_load_shape_is_recovered():
    volts = np.array([0.0, 0.9, 1.8])
    farads = model.cap_shape(volts, 16e-15, 10.8e-15, 0.25)
    c_off, c_off_high, v_cap = model.fit_cap(volts, farads)
    assert c_off == pytest.approx(16e-15)
    assert c_off_high == pytest.approx(10.8e-15, rel=0.01)
    assert v_cap == pytest.approx(0.25, rel=0.02)


def first_order(tau_on, tau_off, on_value=1e-3):
    time = np.arange(0, model.LAG_STOP, 0.05e-9)
    rise, fall = model.LAG_RISE + model.LAG_EDGE / 2, model.LAG_FALL + model.LAG_EDGE / 2
    state = np.where(time < rise, 0.0, 1 - np.exp(-(time - rise) / tau_on))
    at_fall = 1 - math.exp(-(fall - rise) / tau_on)
    state = np.where(time < fall, state, at_fall * np.exp(-(time - fall) / tau_off))
    return time, on_value * state


def test_lags_are_recovered():
    time, conductance = first_order(15e-9, 2e-9)
    tau_on, tau_off, on_value = model.fit_lag(time, conductance)
    assert tau_on == pytest.approx(15e-9, rel=0.02)
    assert tau_off == pytest.approx(2e-9, rel=0.05)
    assert on_value == pytest.approx(1e-3, rel=0.01)


def test_lag_of_a_path_that_never_conducts_fails():
    time, conductance = first_order(15e-9, 2e-9)
    with pytest.raises(ModelError, match="never conducts"):
        model.fit_lag(time, -conductance)


def test_leakage_temperatures_check_outside_the_fit():
    for corner_temp in (0.0, 27.0, 85.0):
        fit, check = model.leak_temperatures(corner_temp)
        assert corner_temp in fit and check not in fit
        assert min(fit) < check < max(fit)


def write(path, text):
    path.write_text(text)
    return path


def test_table_is_read(tmp_path):
    path = write(tmp_path / "force.dat", " v-sweep r_ohm\n 0 700\n 0.02 701\n 0.04 702\n")
    volts, ohms = model.read_table(path, 2)
    assert list(ohms) == [700, 701, 702]


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("", "fewer than two rows"),
    (" v-sweep r_ohm\n 0 700\n", "fewer than two rows"),
    (" v-sweep r_ohm\n 0 700\n 0.02 nan\n", "not finite"),
    (" v-sweep r_ohm\n 0 700\n 0.02 seven\n", "not a number"),
    (" v-sweep r_ohm\n 0 700\n 0.02\n", "columns"),
])
def test_missing_or_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "force.dat"
    if text is not None:
        write(path, text)
    with pytest.raises(ModelError, match=message):
        model.read_table(path, 2)


def leak_log(temps, drop=None, garble=None):
    lines = []
    for temp in temps:
        for lines_v in (0, 1.98):
            for path_v in model.PATH_LEVELS + (1.98,):
                total = "-0.5" if (temp, path_v, lines_v) != garble else "-0.5x"
                if (temp, path_v, lines_v) != drop:
                    lines.append(f"leak: temp {temp:g} path {path_v:g} lines {lines_v:g} total_na {total}")
    return "\n".join(lines)


def test_leak_log_is_read():
    levels = model.PATH_LEVELS + (1.98,)
    rows = model.parse_leak(leak_log([27.0, 85.0]), [27.0, 85.0], levels)
    assert len(rows[85.0]) == 12 and rows[27.0][(0.0, 1.98)] == pytest.approx(-0.5e-9)


@pytest.mark.parametrize("drop, garble, message", [
    ((85.0, 0.9, 1.98), None, "11 of 12"),
    (None, (27.0, 0.45, 0.0), "not a number"),
])
def test_missing_or_garbled_leak_line_fails(drop, garble, message):
    levels = model.PATH_LEVELS + (1.98,)
    log = leak_log([27.0, 85.0], drop=drop, garble=garble)
    with pytest.raises(ModelError, match=message):
        model.parse_leak(log, [27.0, 85.0], levels)


def test_missing_load_line_fails():
    log = "\n".join(f"cap: share {s:g} line {s * 1.8:g} c_ff 13.5" for s in model.CAP_SHARES[:-1])
    with pytest.raises(ModelError, match="4 of 5"):
        model.parse_cap(log, model.CAP_SHARES)


def test_card_has_one_parameter_a_line_with_its_run():
    card = model.format_card("tt", {"r0": (701.5, "path.sp"), "c_off": (1.35e-14, "cap.sp")}, "* card for tt")
    lines = card.splitlines()
    assert lines[1] == f".model {model.CARD} {model.MODULE}"
    assert lines[2].startswith("+ r0=701.5") and lines[2].endswith("$ path.sp")
    assert lines[3].startswith("+ c_off=1.35e-14") and lines[3].endswith("$ cap.sp")


def test_model_mux_has_a_path_for_every_line():
    text = model.model_mux(ROOT)
    instances = [line.split() for line in text.splitlines() if line.startswith("N")]
    assert len(instances) == 32
    assert instances[0][1:6] == ["FORCE", "SENSE", "BL0", "SEL1_0", "SEL2_0"]
    assert instances[31][1:6] == ["FORCE", "SENSE", "BLC15", "SEL1_31", "SEL2_3"]
    assert text.splitlines()[1].split()[2:] == model.mux_ports(ROOT)


def test_bench_without_its_includes_fails():
    with pytest.raises(ModelError, match="does not include"):
        model.place_mux("* title\nVdd vdd 0 1.8\n", "* mux", ROOT)


def test_bench_outside_signoff_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "bleta.model", "bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_failed_simulation_fails(tmp_path):
    write(tmp_path / "bad.sp", "* broken deck\nR1 a 0 nokit\n.control\nop\n.endc\n.end\n")
    with pytest.raises(ModelError, match="failed"):
        model.run_ngspice(tmp_path, "bad.sp")


def test_compiled_model_follows_its_equations(tmp_path):
    print("compiling model/bleta_path.va and running one path in ngspice")
    osdi = tmp_path / "bleta_path.osdi"
    model.compile_model(ROOT, osdi)
    model.spiceinit(tmp_path, osdi)
    card = model.format_card("tt", {
        "vdd": (1.8, "test"), "temp_fit": (27, "test"), "r0": (1000, "test"), "r1": (500, "test"),
        "tc_r": (0.01, "test"), "r_sense": (20e3, "test"), "leak_zero": (-2e-10, "test"),
        "leak_full": (1e-10, "test"), "v_leak": (0.2, "test"), "leak_floor": (0, "test"),
        "t_leak": (20, "test"), "c_off": (15e-15, "test"), "c_off_high": (15e-15, "test"),
    }, "* test card")
    write(tmp_path / "card.lib", card)
    write(tmp_path / "one.sp", "\n".join([
        "* one path",
        ".include card.lib",
        "Vsel sel 0 1.8",
        "Vforce force_src 0 1.05",
        "Rforce force_src force 1",
        "Vsense sense 0 1.0",
        "Vline line 0 1.0 ac 1",
        "Vmeter line bl 0",
        "N1 force sense bl sel sel bl_path",
        ".control",
        "op",
        'echo "on_amps $&i(vforce) $&i(vsense)"',
        "alter vsel dc = 0",
        "alter vforce dc = 0",
        "alter vsense dc = 0",
        "alter vline dc = 0",
        "ac lin 1 1meg 1meg",
        "let c_ff = imag(i(vmeter)) / (2 * pi * 1e6) * 1e15",
        'echo "off_load $&c_ff"',
        "option temp=47",
        "alter vsel dc = 1.8",
        "alter vforce dc = 0.05",
        "alter vline dc = 0",
        "op",
        'echo "hot_amps $&i(vforce)"',
        ".endc",
        ".end",
    ]) + "\n")
    log = model.run_ngspice(tmp_path, "one.sp")
    values = {}
    for line in log.splitlines():
        words = line.split()
        if words and words[0] in ("on_amps", "off_load", "hot_amps"):
            values[words[0]] = [float(word) for word in words[1:]]
    resistance = 1000 + 500 * 1.0
    leak = 1e-10 + (-2e-10 - 1e-10) * math.exp(-1.0 / 0.2)

    # Current leaves each source into the path, and the leakage is drawn from force
    assert -values["on_amps"][0] == pytest.approx(0.05 / (resistance + 1) + leak, rel=1e-3)
    assert values["on_amps"][1] == pytest.approx(0.0, abs=1e-12)
    assert values["off_load"][0] == pytest.approx(15.0, rel=1e-3)
    hot = 1000 * (1 + 0.01 * 20)
    assert -values["hot_amps"][0] == pytest.approx(0.05 / (hot + 1) - 2e-10 * math.exp(1.0), rel=1e-3)
