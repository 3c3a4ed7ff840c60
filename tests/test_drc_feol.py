import os
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "scripts"))
import drc_feol  # noqa: E402

SCRIPT = ROOT / "scripts" / "drc_feol.py"
WELL_LINE = 2.0


def probe(path, gap):
    """An HV n+ diffusion gap um below an HV nwell, with the implants and markers that Magic writes."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")

    def box(layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    top = WELL_LINE - gap
    box((64, 20), -0.5, WELL_LINE, 2.5, WELL_LINE + 1.5)
    box((65, 20), 0.5, top - 0.6, 1.5, top)
    box((93, 44), 0.375, top - 0.725, 1.625, top + 0.125)
    box((125, 20), 0.315, top - 0.785, 1.685, top + 0.185)
    box((75, 20), -1.0, 0.0, 3.0, WELL_LINE + 2.0)
    layout.write(str(path))
    return path


def check(out, *layouts, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), "--out", str(out), *map(str, layouts)],
                          capture_output=True, text=True, env=env)


def kit_root(tmp_path, deck_text):
    root = tmp_path / "nokit"
    deck = root / drc_feol.DECK
    deck.parent.mkdir(parents=True)
    deck.write_text(deck_text)
    return root


def test_n_diffusion_at_hvdifftap_18_passes_and_one_grid_step_closer_fails(tmp_path):
    at_rule = check(tmp_path / "out", probe(tmp_path / "at_rule.gds", 0.430))
    assert at_rule.returncode == 0, at_rule.stdout
    assert "at_rule: 0 markers" in at_rule.stdout

    closer = check(tmp_path / "out", probe(tmp_path / "closer.gds", 0.425))
    assert closer.returncode == 1
    assert "closer: 2 markers (hvdifftap.18 1, hvdifftap.24 1)" in closer.stdout


def test_the_deck_copy_differs_from_the_kits_in_the_feol_switch_alone(tmp_path):
    source = drc_feol.kit_deck(os.environ.get("PDK_ROOT"))
    drc_feol.write_deck(source, tmp_path / "deck.lydrc")
    before = source.read_text().splitlines()
    after = (tmp_path / "deck.lydrc").read_text().splitlines()
    assert len(before) == len(after)
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert changed == [("FEOL    = false # front-end-of-line checks", "FEOL    = true # front-end-of-line checks")]


@pytest.mark.parametrize("text, count", [
    ("BEOL = true\n", 0),
    ("FEOL = true\n", 0),
    ("FEOL = false\nFEOL = false\n", 2),
])
def test_a_deck_without_exactly_one_feol_switch_is_refused(tmp_path, text, count):
    env = dict(os.environ, PDK_ROOT=str(kit_root(tmp_path, text)))
    result = check(tmp_path / "out", probe(tmp_path / "probe.gds", 0.43), env=env)
    assert result.returncode == 1
    assert f"{count} lines read 'FEOL = false', where the deck has one" in result.stdout


def test_a_missing_kit_deck_fails(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = check(tmp_path / "out", probe(tmp_path / "probe.gds", 0.43), env=env)
    assert result.returncode == 1
    assert "the kit's full KLayout deck is missing" in result.stdout

    unset = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = check(tmp_path / "out", tmp_path / "probe.gds", env=unset)
    assert result.returncode == 1
    assert "PDK_ROOT is not set" in result.stdout


def test_a_missing_or_unreadable_gds_fails_and_the_others_still_run(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    result = check(tmp_path / "out", tmp_path / "absent.gds", garbled)
    assert result.returncode == 1
    assert "absent: failed: " in result.stdout and "the GDS is missing" in result.stdout
    assert "garbled: failed: " in result.stdout and "klayout exited with status 1" in result.stdout
    assert result.stdout.splitlines()[-1] == "drc-feol: 2 layouts, 0 markers, 2 failed"


def test_two_layouts_of_one_name_are_refused(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    result = check(tmp_path / "out", probe(tmp_path / "a" / "cell.gds", 0.43), probe(tmp_path / "b" / "cell.gds", 0.43))
    assert result.returncode == 1
    assert "layouts named cell are given twice" in result.stdout


def fake_klayout(tmp_path, body):
    """A klayout on PATH that exits 0 after BODY, as KLayout does after an error while saving its report."""
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "klayout"
    program.write_text("#!/bin/sh\n" + body + "exit 0\n")
    program.chmod(0o755)
    return dict(os.environ, PATH=f"{folder}:{os.environ['PATH']}")


def test_an_error_line_or_no_report_after_exit_status_0_fails(tmp_path):
    env = fake_klayout(tmp_path, "echo 'ERROR: RuntimeError: Unable to open file'\n")
    result = check(tmp_path / "out", probe(tmp_path / "probe.gds", 0.43), env=env)
    assert result.returncode == 1
    assert "klayout reported ERROR: RuntimeError: Unable to open file" in result.stdout

    (tmp_path / "bin" / "klayout").write_text("#!/bin/sh\nexit 0\n")
    result = check(tmp_path / "out", tmp_path / "probe.gds", env=env)
    assert result.returncode == 1
    assert "probe.lyrdb: the report is missing" in result.stdout


def test_no_klayout_on_path_fails(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))
    result = check(tmp_path / "out", probe(tmp_path / "probe.gds", 0.43), env=env)
    assert result.returncode == 1
    assert "klayout is not on PATH" in result.stdout


def write_report(path, categories):
    database = drc_feol.rdb.ReportDatabase("")
    cell = database.create_cell("probe")
    for name, markers in categories.items():
        category = database.create_category(name)
        for index in range(markers):
            item = database.create_item(cell.rdb_id(), category.rdb_id())
            item.add_value(db.DBox(index, 0, index + 1, 1))
    database.save(str(path))
    return path


def test_a_report_is_read_by_rule(tmp_path):
    report = write_report(tmp_path / "r.lyrdb", {"hvdifftap.18": 2, "hvdifftap.24": 0, "poly.2": 1})
    counts = drc_feol.read_report(report)
    assert counts == {"hvdifftap.18": 2, "hvdifftap.24": 0, "poly.2": 1}
    assert drc_feol.summary(counts) == (3, "3 markers (hvdifftap.18 2, poly.2 1)")


@pytest.mark.parametrize("content, reason", [
    (None, "the report is missing"),
    ("", "cannot be read as a report database"),
    ("garbage\n", "cannot be read as a report database"),
    ("<?xml version=\"1.0\"?>\n<report-database>\n<categories>\n<category>\n", "cannot be read as a report database"),
])
def test_a_missing_or_garbled_report_fails(tmp_path, content, reason):
    report = tmp_path / "r.lyrdb"
    if content is not None:
        report.write_text(content)
    with pytest.raises(drc_feol.Failure, match=reason):
        drc_feol.read_report(report)


def test_a_report_without_the_feol_sections_fails(tmp_path):
    for present in ({}, {"hvdifftap.18": 0}, {"hvdifftap.24": 0, "m1.1": 0}):
        report = write_report(tmp_path / "r.lyrdb", present)
        with pytest.raises(drc_feol.Failure, match="so the FEOL section did not run"):
            drc_feol.read_report(report)
