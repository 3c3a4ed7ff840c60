import math
import os
import tomllib
from pathlib import Path

import pytest

from conftest import ROOT

UPPER_LAYERS = ["met2", "met3", "met4", "met5"]
GRID = 0.005


def tech_lef():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef"


def layer_tracks(text, layers):
    """PITCH and OFFSET of each named layer of a technology LEF, each a tuple of one or two values in um."""
    found = {}
    layer = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.replace(";", " ; ").split()
        if len(words) == 2 and words[0] == "LAYER":
            if words[1] in found:
                raise ValueError(f"line {number}: LAYER {words[1]} is defined twice")
            layer = words[1]
            found[layer] = {}
        elif len(words) == 2 and words[0] == "END" and words[1] == layer:
            layer = None
        elif layer in layers and words and words[0] in ("PITCH", "OFFSET"):
            values = words[1:-1] if words[-1] == ";" else []
            try:
                numbers = tuple(float(v) for v in values)
            except ValueError:
                numbers = ()
            if len(numbers) not in (1, 2) or not all(math.isfinite(v) for v in numbers):
                raise ValueError(f"line {number}: {words[0]} of {layer} is not one or two numbers: {line.strip()}")
            found[layer][words[0]] = numbers
    for name in layers:
        if name not in found:
            raise ValueError(f"LAYER {name} is missing")
        for key in ("PITCH", "OFFSET"):
            if key not in found[name]:
                raise ValueError(f"LAYER {name} has no {key}")
    return {name: found[name] for name in layers}


def mismatches(tracks, lef):
    """Template keys whose value differs from the technology LEF's, on the 5 nm grid."""
    wrong = []
    for layer, values in lef.items():
        for key, given in values.items():
            name = f"{layer}_{key.lower()}"
            ours = round(tracks[name] / GRID)
            if any(round(v / GRID) != ours for v in given):
                wrong.append(f"tracks.{name} = {tracks[name]} differs from the LEF's {key} {given}")
    return wrong


def template_tracks():
    return tomllib.loads((ROOT / "spec" / "template.toml").read_text())["tracks"]


def test_upper_tracks_of_the_template_are_those_of_the_technology_lef():
    lef = layer_tracks(tech_lef().read_text(), UPPER_LAYERS)
    assert mismatches(template_tracks(), lef) == []


def test_a_track_one_grid_step_off_the_technology_lef_is_named():
    lef = layer_tracks(tech_lef().read_text(), UPPER_LAYERS)
    for key in ("met3_pitch", "met5_offset"):
        for step in (GRID, -GRID):
            tracks = dict(template_tracks())
            tracks[key] += step
            wrong = mismatches(tracks, lef)
            assert len(wrong) == 1 and f"tracks.{key} = " in wrong[0], wrong


def test_a_pitch_in_two_directions_must_match_in_both():
    tracks = {"met2_pitch": 0.46, "met2_offset": 0.23}
    assert mismatches(tracks, {"met2": {"PITCH": (0.46, 0.46), "OFFSET": (0.23,)}}) == []
    assert len(mismatches(tracks, {"met2": {"PITCH": (0.46, 0.34), "OFFSET": (0.23,)}})) == 1
    assert len(mismatches(tracks, {"met2": {"PITCH": (0.34, 0.46), "OFFSET": (0.23,)}})) == 1


def lef_edited(before, after):
    text = tech_lef().read_text()
    assert before in text, f"{before!r} is not in the technology LEF"
    return text.replace(before, after, 1)


@pytest.mark.parametrize(
    "edit, message",
    [
        (("LAYER met4\n", "LAYER metx\n"), "LAYER met4 is missing"),
        (("  PITCH 0.68 ;", "  PITCH 0.6.8 ;"), "PITCH of met3 is not one or two numbers"),
        (("  PITCH 0.68 ;", "  PITCH ;"), "PITCH of met3 is not one or two numbers"),
        (("  PITCH 0.68 ;", "  PITCH nan ;"), "PITCH of met3 is not one or two numbers"),
        (("  PITCH 0.68 ;", "  PITCH 0.68"), "PITCH of met3 is not one or two numbers"),
        (("  PITCH 0.92 ;\n", ""), "LAYER met4 has no PITCH"),
        (("  OFFSET 1.7 ;\n", ""), "LAYER met5 has no OFFSET"),
    ],
    ids=["layer_missing", "pitch_garbled", "pitch_empty", "pitch_nan", "pitch_unterminated", "pitch_missing",
         "offset_missing"],
)
def test_a_technology_lef_without_a_layer_or_a_readable_pitch_fails(edit, message):
    with pytest.raises(ValueError, match=message):
        layer_tracks(lef_edited(*edit), UPPER_LAYERS)
