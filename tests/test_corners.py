"""Corner table and header"""

import os

import pytest

from bleta import corners


def test_corner_by_name_and_process():
    assert corners.resolve("ss_cold").vdd == 1.62
    assert corners.resolve("ss").name == "ss_cold"
    assert corners.resolve("FS").name == "fs_cold"
    assert corners.resolve("sf").temp == 85
    assert corners.resolve("ff").vddh == 5.5


def test_temperature_override():
    corner = corners.resolve("tt", "-40")
    assert corner.temp == -40
    assert corner.vdd == 1.8


@pytest.mark.parametrize("name", ["nokit", "typical", ""])
def test_unknown_corner_lists_valid(name):
    with pytest.raises(corners.CornerError, match="valid: tt, ss_cold"):
        corners.resolve(name)


@pytest.mark.parametrize("temp", ["hot", "400"])
def test_bad_temperature(temp):
    with pytest.raises(corners.CornerError):
        corners.resolve("tt", temp)


def test_header_mirrors_signoff():
    text = corners.header(corners.resolve("ss_cold"))
    lines = text.splitlines()
    assert lines[0] == "* run at ss, 1.62 V, 0 C, res high, cap high"
    assert any(line.endswith("continuous/parameters_fet_ss.spice") for line in lines)
    assert any(line.endswith("rescap/res_high__cap_high.spice") for line in lines)
    assert ".temp 0" in lines
    assert ".param vdd=1.62" in lines
    assert ".param vddh=4.5" in lines
    assert ".option seed=1" in lines
    assert any(line.endswith("sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice") for line in lines)
    for line in lines:
        if line.startswith(".include"):
            assert os.path.isfile(line.split()[1]), line


def test_inline_root(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "part.spice").write_text(".subckt part A\n.ends\n")
    text = corners.inline_root(".include $ROOT/spice/part.spice\nR1 a 0 1k\n", tmp_path)
    assert ".subckt part A" in text
    with pytest.raises(corners.CornerError, match="not found"):
        corners.inline_root(".include $ROOT/spice/absent.spice\n", tmp_path)


def test_kit_units_follow_signoff():
    diode = "XD1 VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=36e12 perim=24e6"
    assert corners.kit_units(diode).endswith("area=36 perim=24")
    fet = "XM1 a b c d sky130_fd_pr__nfet_01v8 L=1.5e-07 W=4.2e-07 nf=1"
    assert "l=0.15" in corners.kit_units(fet) and "w=0.42" in corners.kit_units(fet)
    plain = "XM2 a b c d sky130_fd_pr__nfet_01v8 L=0.15 W=0.42"
    assert corners.kit_units(plain) == plain


def test_continuations_are_joined():
    assert corners.join_continuations("X1 a b\n+ c d cell\nR1 a 0 1k") == ["X1 a b c d cell", "R1 a 0 1k"]
