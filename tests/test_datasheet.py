"""Datasheet and error budget tests"""

import json
from pathlib import Path

import pytest

from bleta import budget, datasheet
from bleta.model_fit import ModelError, load_fit

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

SMU = budget.SmuModel(transconductance=125e-6, integrator_ohms=100e6, current_limit=150e-6,
                      output_ohms=100.0, force_cable_ohms=1.5, has_offset=False)

MAX_ROW = datasheet.SpecRow("voltage_error", "verr.error_mv", "bit-line voltage error", "mV", None, 2.0, False)
MIN_ROW = datasheet.SpecRow("break_before_make", "bbm.r_min_mohm", "smallest resistance", "MOhm", 1.0, None, False)

FIGURES = {
    "verr_mv": (0.006, "verr"),
    "noise_rms_uv": (1.5, "noise"),
    "leak_switch_na": (-0.4, "leak switch"),
    "leak_clamp_na": (0.2, "leak clamp"),
    "smu_shortfall_1ua_mv": (0.072, "ierr 1 uA"),
    "smu_shortfall_100ua_mv": (0.084, "ierr 100 uA"),
}


def value(row, corner, number, label="schematic"):
    return datasheet.Value(row, corner, number, "mV", label)


def test_parse_smu_reads_the_bench_smu():
    print("parse: benches/lib/smu.spice")
    smu = budget.parse_smu((ROOT / "benches" / "lib" / "smu.spice").read_text())
    assert smu == SMU
    assert smu.dc_gain == pytest.approx(12500)


@pytest.mark.parametrize("drop", ["Rinteg", "Bout", "Gerror"])
def test_parse_smu_fails_on_missing_element(drop):
    print(f"parse: SMU without {drop}")
    text = (ROOT / "benches" / "lib" / "smu.spice").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith(drop + " "))
    with pytest.raises(budget.BudgetError):
        budget.parse_smu(text)


def test_parse_smu_fails_on_garbled_number():
    print("parse: SMU with a garbled transconductance")
    text = (ROOT / "benches" / "lib" / "smu.spice").read_text().replace("sensed 125u", "sensed 12x5u")
    with pytest.raises(budget.BudgetError, match="not a SPICE number"):
        budget.parse_smu(text)


# Budget arithmetic

def test_leak_share():
    print("leak share: 0.5 nA of 1 uA and of 100 uA")
    assert budget.leak_share_pct(0.5, 1e-6) == pytest.approx(0.05)
    assert budget.leak_share_pct(-0.5, 100e-6) == pytest.approx(0.0005)


def test_measurement_budget_at_one_microampere():
    print("budget: 1 uA, every entry against a hand sum")
    voltage, current = budget.measurement_budgets(FIGURES, SMU, 1e-6)
    loop = 0.072
    assert voltage.limit == 2.0 and current.limit == 1.0
    assert voltage.total == pytest.approx(0.006 + 3 * 1.5e-3 + loop, rel=1e-9)

    # Check the leakage entries keep their size, not their sign
    shares = {entry.source: entry.value for entry in current.entries}
    assert shares["off leakage of the 31 other lines"] == pytest.approx(0.04)
    assert shares["clamp leakage"] == pytest.approx(0.02)
    expected = 0.04 + 0.02 + 3 * 1.5e-3 / 900 * 100 + loop / 900 * 100
    assert current.total == pytest.approx(expected, rel=1e-9)
    assert voltage.met and current.met


def test_measurement_budget_scales_leakage_with_current():
    print("budget: leakage share falls a hundredfold from 1 uA to 100 uA")
    _, small = budget.measurement_budgets(FIGURES, SMU, 1e-6)
    _, large = budget.measurement_budgets(FIGURES, SMU, 100e-6)
    small_leak = {entry.source: entry.value for entry in small.entries}["clamp leakage"]
    large_leak = {entry.source: entry.value for entry in large.entries}["clamp leakage"]
    assert small_leak / large_leak == pytest.approx(100)


def test_measurement_budget_takes_the_shortfall_of_its_current():
    print("budget: the measured SMU shortfall at 1 uA and at 100 uA, each its own")
    at_one, _ = budget.measurement_budgets(FIGURES, SMU, 1e-6)
    at_hundred, _ = budget.measurement_budgets(FIGURES, SMU, 100e-6)
    loop_one = {entry.source: entry.value for entry in at_one.entries}["bench SMU, finite loop gain"]
    loop_hundred = {entry.source: entry.value for entry in at_hundred.entries}["bench SMU, finite loop gain"]
    assert loop_one == pytest.approx(0.072)
    assert loop_hundred == pytest.approx(0.084)


def test_budget_refuses_a_current_with_no_measured_shortfall():
    print("budget: 10 uA has no shortfall figure")
    with pytest.raises(budget.BudgetError, match="shortfall"):
        budget.measurement_budgets(FIGURES, SMU, 10e-6)


def test_budget_over_limit_is_not_met():
    print("budget: 2 mV of Kelvin error alone is over the limit")
    figures = dict(FIGURES, verr_mv=(2.0, "verr"))
    voltage, _ = budget.measurement_budgets(figures, SMU, 1e-6)
    assert not voltage.met


@pytest.mark.parametrize("broken", [{"verr_mv": (float("nan"), "verr")}, {"noise_rms_uv": (None, "noise")}])
def test_budget_refuses_bad_figure(broken):
    print(f"budget: bad figure {broken}")
    with pytest.raises(budget.BudgetError):
        budget.measurement_budgets(dict(FIGURES, **broken), SMU, 1e-6)


def test_budget_refuses_missing_figure():
    print("budget: no noise figure")
    figures = {key: item for key, item in FIGURES.items() if key != "noise_rms_uv"}
    with pytest.raises(budget.BudgetError, match="noise_rms_uv"):
        budget.measurement_budgets(figures, SMU, 1e-6)


def test_trip_budget():
    print("trip budget: 2.6 mV difference and 1.5 uV rms noise")
    result = budget.trip_budget("srrv", {"diff_mv": (2.6, "srrv"), "noise_rms_uv": (1.5, "noise")})
    assert result.total == pytest.approx(2.6 + 0.0045)
    assert result.limit == 10.0 and result.met


# Worst corner

@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_max_row_in_both_orders(order):
    print(f"worst: max row, order {order}")
    values = [value("voltage_error", "tt", 0.0032), value("voltage_error", "sf_hot", 0.0058)][::order]
    assert datasheet.worst_value(values, MAX_ROW).corner == "sf_hot"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_min_row_in_both_orders(order):
    print(f"worst: min row, order {order}")
    values = [value("break_before_make", "fs_cold", 3.90), value("break_before_make", "sf_hot", 7.71)][::order]
    assert datasheet.worst_value(values, MIN_ROW).corner == "fs_cold"


def write_leak_log(folder, corner, switch, clamp):
    log = folder / "spec" / "leak" / corner / "run.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(f"leak: path 0 V\nleak_na = 1\nleak_switch_na = {switch}\nleak_clamp_max_na = {clamp}\n")


def write_ierr_log(folder, corner, one, hundred):
    log = folder / "spec" / "ierr" / corner / "run.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(f"error_pct = 0.01\nsmu_shortfall_1ua_mv = {one}\nsmu_shortfall_100ua_mv = {hundred}\n")


@pytest.mark.parametrize("order", [1, -1])
def test_budget_figures_pick_worst_corner_in_both_orders(tmp_path, order):
    print(f"budget figures: two corners, order {order}")
    rows = {"voltage_error": MAX_ROW,
            "sense_noise": datasheet.SpecRow("sense_noise", "noise.noise_rms_uv", "noise", "uV", None, 20.0, False),
            "path_resistance": datasheet.SpecRow("path_resistance", "rpath.r_max_kohm", "r", "kOhm", None, 3.0, False)}
    entries = [("tt", -0.1, 0.01, 0.003, 1.2, 1.4, 0.071, 0.090), ("ff_hot", -0.4, 0.03, 0.005, 1.3, 1.5, 0.073, 0.080)][::order]
    run = datasheet.Run(tmp_path, "A", "cmd", "abc", "2026-01-01", [], {})
    collected = {}
    for corner, switch, clamp, verr, noise, rpath, one, hundred in entries:
        write_leak_log(tmp_path, corner, switch, clamp)
        write_ierr_log(tmp_path, corner, one, hundred)
        for name, number in (("voltage_error", verr), ("sense_noise", noise), ("path_resistance", rpath)):
            collected.setdefault(name, {})[corner] = (value(name, corner, number), run)
    figures = datasheet.budget_figures(collected, [run], rows)
    assert figures["leak_switch_na"][0] == pytest.approx(-0.4)
    assert figures["leak_clamp_na"][0] == pytest.approx(0.03)
    assert figures["verr_mv"][0] == pytest.approx(0.005)
    assert figures["noise_rms_uv"][0] == pytest.approx(1.3)
    assert figures["smu_shortfall_1ua_mv"][0] == pytest.approx(0.073)
    assert figures["smu_shortfall_100ua_mv"][0] == pytest.approx(0.090)
    assert "tt" in figures["smu_shortfall_100ua_mv"][1]
    assert "ff_hot" in figures["leak_switch_na"][1]


def test_budget_figures_fail_without_leak_logs(tmp_path):
    print("budget figures: no leak bench log")
    run = datasheet.Run(tmp_path, "A", "cmd", "abc", "2026-01-01", [], {})
    collected = {name: {"tt": (value(name, "tt", 1.0), run)}
                 for name in ("voltage_error", "sense_noise", "path_resistance")}
    with pytest.raises(datasheet.DatasheetError, match="leak"):
        datasheet.budget_figures(collected, [run], {})


def test_budget_figures_fail_without_ierr_logs(tmp_path):
    print("budget figures: no ierr bench log")
    run = datasheet.Run(tmp_path, "A", "cmd", "abc", "2026-01-01", [], {})
    write_leak_log(tmp_path, "tt", -0.1, 0.01)
    collected = {name: {"tt": (value(name, "tt", 1.0), run)}
                 for name in ("voltage_error", "sense_noise", "path_resistance")}
    with pytest.raises(datasheet.DatasheetError, match="ierr"):
        datasheet.budget_figures(collected, [run], {})


# Run folders

GOOD_VALUES = "row,where,value,unit,netlist\nvoltage_error,tt,0.0032,mV,schematic\nvoltage_error,sf_hot,0.0058,mV,extracted\n"
GOOD_TABLE = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
              "|---|---|---|---|---|---|---|---|\n"
              "| bit-line voltage error | at most 2 | 0.0058 | mV | sf_hot | 0.0032 | 0.0058 | met |\n")


def make_run(folder, values=GOOD_VALUES, table=GOOD_TABLE, record=True):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    if values is not None:
        (folder / "spec" / "values.csv").write_text(values)
    if table is not None:
        (folder / "spec" / "table.md").write_text(table)
    if record:
        (folder / "run.txt").write_text("command: signoff sim x\ncommit: abc1234\ndate: 2026-12-24\n")
    return folder


def test_read_run(tmp_path):
    print("run: good folder")
    run = datasheet.read_run(make_run(tmp_path), "A")
    assert [item.corner for item in run.values] == ["tt", "sf_hot"]
    assert run.values[1].label == "extracted"
    datasheet.check_against_table(run, {"voltage_error": MAX_ROW})


def test_read_run_with_flow_figures(tmp_path):
    print("run: flow figures marked configured")
    values = "row,where,value,unit,netlist\nflow_setup_slack,tt,65.5,ns,configured\n"
    table = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
             "|---|---|---|---|---|---|---|---|\n"
             "| setup slack | at least 0 | 65.5 | ns | tt | 65.5 | 65.5 | met |\n")
    run = datasheet.read_run(make_run(tmp_path, values=values, table=table), "A")
    assert run.values[0].label == "configured"
    assert datasheet.LABEL_MARKS[run.values[0].label] == "F"


@pytest.mark.parametrize("values, message", [
    (None, "not found"),
    ("", "header"),
    ("row,where,value,unit\nvoltage_error,tt,1,mV\n", "header"),
    ("row,where,value,unit,netlist\nvoltage_error,tt,abc,mV,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\nvoltage_error,tt,nan,mV,schematic\n", "not finite"),
    ("row,where,value,unit,netlist\nvoltage_error,tt,1,mV\n", "fields"),
    ("row,where,value,unit,netlist\nvoltage_error,tt,1,mV,layout\n", "netlist"),
    ("row,where,value,unit,netlist\n", "no figures"),
])
def test_missing_or_garbled_values_fail(tmp_path, values, message):
    print(f"run: bad values.csv ({message})")
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_run(make_run(tmp_path, values=values), "A")


@pytest.mark.parametrize("table, message", [
    (None, "not found"),
    ("| Row | Limit |\n|---|---|\n| a | b |\n", "header"),
    (GOOD_TABLE.replace("| 0.0058 | mV |", "| high | mV |"), "not a number"),
    (GOOD_TABLE.replace("| met |", "| met"), "cells"),
])
def test_missing_or_garbled_table_fails(tmp_path, table, message):
    print(f"run: bad table.md ({message})")
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_run(make_run(tmp_path, table=table), "A")


def test_missing_record_fails(tmp_path):
    print("run: no run.txt")
    with pytest.raises(datasheet.DatasheetError, match="run.txt"):
        datasheet.read_run(make_run(tmp_path, record=False), "A")


def test_table_disagreeing_with_values_fails(tmp_path):
    print("run: table.md worst differs from values.csv")
    run = datasheet.read_run(make_run(tmp_path, table=GOOD_TABLE.replace("| 0.0058 | mV |", "| 0.0032 | mV |")), "A")
    with pytest.raises(datasheet.DatasheetError, match="worst"):
        datasheet.check_against_table(run, {"voltage_error": MAX_ROW})


def test_results_section_lists_rows_not_run(tmp_path):
    print("results: a row with no figure is listed, not dropped")
    run = datasheet.read_run(make_run(tmp_path), "A")
    rows = {"voltage_error": MAX_ROW, "break_before_make": MIN_ROW}
    text = datasheet.results_section(datasheet.collect([run], rows), rows, {"tt": {}, "sf_hot": {}})
    assert "0.0058 E (A)" in text and "0.0032 S (A)" in text
    assert "- break_before_make" in text
    assert "sf_hot (met)" in text


def test_configuration_rows():
    print("config: the project's rows and corners")
    rows, corners = datasheet.read_config(ROOT / "signoff" / "bleta.toml")
    assert rows["leakage"].maximum == 2 and rows["break_before_make"].minimum == 1
    assert rows["sense_noise"].figure == "noise.noise_rms_uv"
    assert set(corners) == {"tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot"}


# Path model

def test_model_fixture_loads():
    print("model: fixture")
    model = load_fit(CASES / "model_fit.json")
    assert set(model) == {"tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot"}
    assert model["tt"].model_ohm[-1] == pytest.approx(1420.0)
    assert len(model["sf_hot"].temp_c) == len(model["sf_hot"].leak_na)


@pytest.mark.parametrize("change, message", [
    (lambda data: data["corners"]["tt"].pop("resistance"), "resistance"),
    (lambda data: data["corners"]["tt"]["leakage"].update(model_na=[1.0]), "leakages"),
    (lambda data: data["corners"]["tt"]["resistance"]["model_ohm"].__setitem__(0, "x"), "finite"),
    (lambda data: data["corners"]["tt"].update(run_folder=""), "run_folder"),
    (lambda data: data.pop("corners"), "corners"),
])
def test_model_garbled_fails(tmp_path, change, message):
    print(f"model: garbled ({message})")
    data = json.loads((CASES / "model_fit.json").read_text())
    change(data)
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError, match=message):
        load_fit(path)


def test_model_missing_or_not_json_fails(tmp_path):
    print("model: missing and not JSON")
    with pytest.raises(ModelError, match="not found"):
        load_fit(tmp_path / "fit.json")
    (tmp_path / "fit.json").write_text("{corners")
    with pytest.raises(ModelError, match="not JSON"):
        load_fit(tmp_path / "fit.json")


def test_condition_is_split_from_corner(tmp_path):
    print("run: a row run at temp=85 keeps its corner and condition apart")
    values = GOOD_VALUES + "path_resistance_hot,ss_cold temp=85 vdd=1.98,2.58,kOhm,schematic\n"
    run = datasheet.read_run(make_run(tmp_path, values=values), "A")
    hot = run.values[-1]
    assert (hot.corner, hot.condition, hot.place) == ("ss_cold", "temp=85 vdd=1.98", "ss_cold temp=85 vdd=1.98")


@pytest.mark.parametrize("order", [1, -1])
def test_results_judge_only_the_row_corners(tmp_path, order):
    print(f"results: a row named at ff_hot is judged there, order {order}")
    lines = ["leakage,ff_hot,0.43,nA,schematic", "leakage,sf_hot,0.63,nA,schematic"][::order]
    values = "row,where,value,unit,netlist\n" + "\n".join(lines) + "\n"
    table = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
             "| leak | at most 0.5 | 0.63 | nA | sf_hot | 0.43 | 0.63 | missed |\n")
    row = datasheet.SpecRow("leakage", "leak.leak_na", "leak", "nA", None, 0.5, True, ("ff_hot",))
    run = datasheet.read_run(make_run(tmp_path, values=values, table=table), "A")
    datasheet.check_against_table(run, {"leakage": row})
    text = datasheet.results_section(datasheet.collect([run], {"leakage": row}), {"leakage": row},
                                     {"ff_hot": {}, "sf_hot": {}})
    assert "at most 0.5 nA at ff_hot" in text
    assert "| ff_hot (met, stretch) |" in text


MISMATCH_ROW = datasheet.SpecRow("srrv_match_mismatch", "srrv.diff_mv", "as srrv_match, with local mismatch", "mV",
                                 None, 10.0, False, ("tt",))
MISMATCH_TABLE = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
                  "| as srrv_match, with local mismatch | at most 10 | 1082.6 | mV | tt sample 4 | 0.53 | 1082.6 | missed |\n")


@pytest.mark.parametrize("order", [1, -1])
def test_results_keep_the_worst_sample_and_list_it_as_not_met(tmp_path, order):
    print(f"results: the failing one of three mismatch samples at tt is shown and listed, order {order}")
    lines = ["srrv_match_mismatch,tt sample 3,0.53,mV,schematic", "srrv_match_mismatch,tt sample 4,1082.6,mV,schematic",
             "srrv_match_mismatch,tt sample 5,1.18,mV,schematic"][::order]
    values = "row,where,value,unit,netlist\n" + "\n".join(lines) + "\n"
    rows = {"srrv_match_mismatch": MISMATCH_ROW}
    run = datasheet.read_run(make_run(tmp_path, values=values, table=MISMATCH_TABLE), "A")
    datasheet.check_against_table(run, rows)
    text = datasheet.results_section(datasheet.collect([run], rows), rows, {"tt": {}})
    assert "| 1082.6 S (A) | tt (not met) |" in text
    assert "(sample 4)" in text
    assert "- srrv_match_mismatch (as srrv_match, with local mismatch): 1082.6 mV at tt sample 4 in run A" in text


def test_results_list_no_row_as_not_met_when_all_are_met(tmp_path):
    print("results: no not-met list when every row is met")
    run = datasheet.read_run(make_run(tmp_path), "A")
    rows = {"voltage_error": MAX_ROW}
    text = datasheet.results_section(datasheet.collect([run], rows), rows, {"tt": {}, "sf_hot": {}})
    assert "not met" not in text
