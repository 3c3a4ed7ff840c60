import re
import tomllib

import pytest

from conftest import ROOT

# a measured area agrees with its hand calculation within this fraction
AREA_TOLERANCE = 0.01

PIN = re.compile(r"^  PIN (\S+)\n(.*?)^    PORT\n", re.M | re.S)
AREA = re.compile(r"^    (ANTENNAGATEAREA|ANTENNADIFFAREA) (.*?) ;$", re.M)
VALUE = re.compile(r"\d+\.\d{6}")


def antenna_areas(lef, wanted):
    """{pin: {keyword: um2}} from the lines before each PORT; wanted maps
    each pin that must be there to the keyword it must carry."""
    pins = {}
    for name, head in PIN.findall(lef):
        areas = {}
        for keyword, value in AREA.findall(head):
            if not VALUE.fullmatch(value):
                raise ValueError(f"pin {name}: {keyword} {value!r} is not an area with six decimals")
            if keyword in areas:
                raise ValueError(f"pin {name}: {keyword} is given twice")
            areas[keyword] = float(value)
        pins[name] = areas
    for name, keyword in wanted.items():
        if name not in pins:
            raise ValueError(f"no pin {name}")
        if keyword not in pins[name]:
            raise ValueError(f"pin {name} has no {keyword}")
    return pins


def agrees(measured, expected):
    return abs(measured - expected) <= AREA_TOLERANCE * expected


def inv_1():
    lef = (ROOT / "lef" / "agave__inv_1.lef").read_text()
    return lef, antenna_areas(lef, {"A": "ANTENNAGATEAREA", "Y": "ANTENNADIFFAREA"})


def test_inv_1_antenna_areas_agree_with_a_hand_calculation():
    cell = tomllib.loads((ROOT / "cells" / "inv_1.toml").read_text())
    rules = tomllib.loads((ROOT / "spec" / "template.toml").read_text())["rules"]
    devices = {d["name"]: d for d in cell["device"]}
    mn, mp = devices["MN0"], devices["MP0"]
    assert mn["d"] == mp["d"] == "Y" and mn["g"] == mp["g"] == "A"
    assert mn["nf"] == mp["nf"] == 1

    # 0.42 x 0.50 + 1.57 x 0.50 = 0.995 um2
    gate = mn["w"] * mn["l"] + mp["w"] * mp["l"]

    # A drain that no other column shares runs from the gate edge past its
    # contact, licon.11 + licon.1 + licon.5a = 0.055 + 0.17 + 0.04 = 0.265 um,
    # or poly.7 = 0.25 um where that is longer: (0.42 + 1.57) x 0.265 = 0.52735 um2.
    drain = max(rules["licon.11"] + rules["licon.1"] + rules["licon.5a"], rules["poly.7"])
    diffusion = (mn["w"] + mp["w"]) * drain

    _, areas = inv_1()
    assert agrees(areas["A"]["ANTENNAGATEAREA"], gate), (areas["A"], gate)
    assert agrees(areas["Y"]["ANTENNADIFFAREA"], diffusion), (areas["Y"], diffusion)
    assert "ANTENNADIFFAREA" not in areas["A"]
    assert "ANTENNAGATEAREA" not in areas["Y"]


def test_the_tolerance_tells_a_factor_of_two_and_a_swap_apart():
    gate, diffusion = 0.995, 0.52735
    assert agrees(gate * 1.009, gate) and agrees(gate * 0.991, gate)
    assert not agrees(gate * 1.011, gate) and not agrees(gate * 0.989, gate)
    for wrong in (2 * gate, gate / 2, diffusion):
        assert not agrees(wrong, gate)
    for wrong in (2 * diffusion, diffusion / 2, gate):
        assert not agrees(wrong, diffusion)


def test_the_reader_refuses_an_input_without_its_gate_area():
    lef, _ = inv_1()
    stripped = re.sub(r"^    ANTENNAGATEAREA .*\n", "", lef, flags=re.M)
    assert stripped != lef
    with pytest.raises(ValueError, match="pin A has no ANTENNAGATEAREA"):
        antenna_areas(stripped, {"A": "ANTENNAGATEAREA"})


@pytest.mark.parametrize("value", ["0.995", "0.99x000", "", "-0.995000", "0.995000 0.1"])
def test_the_reader_refuses_a_garbled_area(value):
    lef, _ = inv_1()
    garbled = re.sub(r"^    ANTENNAGATEAREA .* ;$", f"    ANTENNAGATEAREA {value} ;", lef, flags=re.M)
    assert garbled != lef
    with pytest.raises(ValueError, match="pin A: ANTENNAGATEAREA"):
        antenna_areas(garbled, {"A": "ANTENNAGATEAREA"})


def test_the_reader_refuses_a_missing_pin_and_an_area_given_twice():
    lef, _ = inv_1()
    with pytest.raises(ValueError, match="no pin B"):
        antenna_areas(lef, {"B": "ANTENNAGATEAREA"})
    doubled = re.sub(r"^(    ANTENNAGATEAREA .*\n)", r"\1\1", lef, flags=re.M)
    with pytest.raises(ValueError, match="pin A: ANTENNAGATEAREA is given twice"):
        antenna_areas(doubled, {"A": "ANTENNAGATEAREA"})


def test_every_signal_pin_of_the_committed_lef_carries_an_antenna_area():
    for path in sorted((ROOT / "lef").glob("agave__*.lef")):
        cell = tomllib.loads((ROOT / "cells" / f"{path.stem.removeprefix('agave__')}.toml").read_text())
        pins = antenna_areas(path.read_text(), {})
        for pin in cell.get("pin", []):
            assert pins[pin["name"]], (path.name, pin["name"])
