"""Bench decks"""

import re
from pathlib import Path

import pytest

from bleta import deck

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("metric", ["srrv", "wwtv"])
def test_bench_file_matches_generator(metric):
    assert (ROOT / "benches" / f"{metric}.sp").read_text() == deck.deck(metric)


@pytest.mark.parametrize("metric", ["srrv", "wwtv"])
def test_bench_rules(metric):
    text = deck.deck(metric)
    assert not re.search(r"^\.param\s+(vdd|vddh)\b", text, re.MULTILINE | re.IGNORECASE)
    assert ".option num_threads=1" in text
    assert ".include $ROOT/spice/bleta_top.spice" in text
    assert ".include $ROOT/benches/lib/smu.spice" in text
    assert text.count("\ntran ") == 16
    assert text.count("wrdata ") == 16
    assert "echo" not in text


def test_curve_names_cover_every_sweep():
    text = deck.deck("wwtv")
    for row, column in deck.NAMED_CELLS:
        for side in ("bl", "blc"):
            for mode in ("tree", "direct"):
                assert deck.curve_name("wwtv", row, column, side, mode) in text


def test_top_ports_follow_interface():
    ports = deck.top_ports()
    assert len(ports) == 2 + 32 + 32 + 4 + 16 + 32 + 16 + 16 + 1 + 16 + 5
    assert ports[:3] == ["force", "sense", "bl0"]
    assert ports[-5:] == ["vdd_supply", "vddh_supply", "vddc", "vwl", "0"]


def test_write_stress_levels():
    levels = dict(deck.logic_levels("wwtv"))
    assert levels["we7"] == "col==7"
    assert levels["d7"] == "side==0 && col==7"
    assert levels["pre_bl_n7"] == "col==7"
    read = dict(deck.logic_levels("srrv"))
    assert read["we7"] == "0"
    assert read["pre_blc_n7"] == "side==1 && col==7"


@pytest.mark.parametrize("text", ["r16c0", "r3c16", "r03c7", "c7r3", "r3c", "x", "r-1c0", "nokit"])
def test_bad_cell(text):
    with pytest.raises(deck.DeckError):
        deck.parse_cell(text)


def test_good_cell():
    assert deck.parse_cell("r15c15") == (15, 15)
    assert deck.parse_cell("r0c0") == (0, 0)
