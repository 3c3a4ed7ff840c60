import os
import re
import shutil
import subprocess
import tomllib

from conftest import AGAVE, CASES, ROOT, edited, files_under, project_copy, run

CELLS = ["inv_1", "tap_1", "fill_1"]
NAMES = [f"agave__{c}" for c in CELLS]


def layout(agave, work, *sources):
    return run(agave, "layout", "--mag", "out/mag", "--lef", "out/lef", *sources, cwd=work)


def sources(*names):
    return [f"cells/{n}.toml" for n in names]


def plant_stale(work, names):
    for name in names:
        for folder, suffix in (("mag", ".mag"), ("lef", ".lef"), ("cdl", ".cdl")):
            path = work / "out" / folder / f"{name}{suffix}"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(f"# {name} written by agave from cells/old.toml\nstale\n")


def view_states(work, name):
    """'new', 'stale' or 'absent' for the .mag and .lef of one cell"""
    states = set()
    for folder, suffix in (("mag", ".mag"), ("lef", ".lef")):
        path = work / "out" / folder / f"{name}{suffix}"
        if not path.is_file():
            states.add("absent")
        else:
            states.add("stale" if "stale" in path.read_text() else "new")
    return states


def status(result):
    return dict(line.split(": ", 1) for line in result.stdout.splitlines())


def test_searched_cases_lay_out_to_their_expected_views(agave, tmp_path):
    names = ["search_nand2", "search_aoi21"]
    work = project_copy(tmp_path, [])
    (work / "tests" / "cases").mkdir(parents=True)
    for name in names:
        shutil.copy(CASES / f"{name}.toml", work / "tests" / "cases" / f"{name}.toml")

    result = layout(agave, work, *[f"tests/cases/{name}.toml" for name in names])

    assert result.returncode == 0, result.stdout + result.stderr
    for name in names:
        for folder, suffix in (("mag", ".mag"), ("lef", ".lef")):
            built = work / "out" / folder / f"case__{name}{suffix}"
            assert built.read_text() == (CASES / "expected" / built.name).read_text(), built.name


def test_unreadable_source_removes_the_views_it_wrote(agave, tmp_path):
    work = project_copy(tmp_path, CELLS)
    assert layout(agave, work, *sources(*CELLS)).returncode == 0
    assert run(agave, "cdl", "--out", "out/cdl", *sources(*CELLS), cwd=work).returncode == 0

    source = work / "cells" / "inv_1.toml"
    text = source.read_text()
    garbled = re.sub(r"^w = ([0-9.]+)$", r"w = \1.5", text, count=1, flags=re.M)
    assert garbled != text
    source.write_text(garbled)
    result = layout(agave, work, *sources(*CELLS))
    cdl = run(agave, "cdl", "--out", "out/cdl", *sources(*CELLS), cwd=work)

    assert result.returncode == 1 and cdl.returncode == 1
    assert status(result)["cells/inv_1.toml"].startswith("failed: cells/inv_1.toml:")
    assert "agave__inv_1.mag" not in files_under(work / "out" / "mag")
    assert "agave__inv_1.lef" not in files_under(work / "out" / "lef")
    assert files_under(work / "out" / "cdl") == ["agave__fill_1.cdl", "agave__tap_1.cdl"]


def test_cdl_of_a_failing_cell_is_removed(agave, tmp_path):
    work = project_copy(tmp_path, ["inv_1"])
    assert run(agave, "cdl", "--out", "out/cdl", "cells/inv_1.toml", cwd=work).returncode == 0
    source = work / "cells" / "inv_1.toml"
    source.write_text(edited(source.read_text(), ('s = "VGND"', 's = "GND"')))

    result = run(agave, "cdl", "--out", "out/cdl", "cells/inv_1.toml", cwd=work)

    assert result.returncode == 1
    assert "names unknown net GND" in status(result)["agave__inv_1"]
    assert files_under(work / "out" / "cdl") == []


def test_output_folder_that_is_a_file_fails_every_cell_plainly(agave, tmp_path):
    work = project_copy(tmp_path, CELLS)
    plant_stale(work, NAMES)
    (work / "out" / "mag").rename(work / "out" / "mag_old")
    (work / "out" / "mag").write_text("a file\n")

    result = layout(agave, work, *sources(*CELLS))

    assert result.returncode == 1
    for source in sources(*CELLS):
        assert "out/mag is not a folder that views can be written to" in status(result)[source]
    assert (work / "out" / "mag").read_text() == "a file\n"
    assert files_under(work / "out" / "lef") == []
    assert not [f for f in files_under(work) if f.endswith(".partial")]


def test_view_path_that_is_a_folder_fails_that_cell_alone(agave, tmp_path):
    work = project_copy(tmp_path, CELLS)
    plant_stale(work, NAMES)
    (work / "out" / "mag" / "agave__inv_1.mag").unlink()
    (work / "out" / "mag" / "agave__inv_1.mag").mkdir()

    result = layout(agave, work, *sources(*CELLS))

    assert result.returncode == 1
    assert "out/mag/agave__inv_1.mag exists and is not a file" in status(result)["agave__inv_1"]
    assert view_states(work, "agave__inv_1") == {"absent"}
    assert view_states(work, "agave__tap_1") == {"new"}
    assert view_states(work, "agave__fill_1") == {"new"}
    assert not [f for f in files_under(work) if f.endswith(".partial")]


def test_a_source_given_twice_is_built_once(agave, tmp_path):
    work = project_copy(tmp_path, ["inv_1"])

    result = layout(agave, work, "cells/inv_1.toml", "./cells/inv_1.toml")

    assert result.returncode == 1
    assert status(result)["./cells/inv_1.toml"] == "failed: given more than once; built from its first place only"
    assert view_states(work, "agave__inv_1") == {"new"}


def test_a_second_source_of_the_same_cell_leaves_the_first_built(agave, tmp_path):
    work = project_copy(tmp_path, ["inv_1"])
    first = (work / "cells" / "inv_1.toml").read_text()
    (work / "cells" / "wide.toml").write_text(edited(first, ('function = "!A"', 'function = "!A"\nbottom = 1.25')))
    narrowed = first
    for edit in [("sites = 3", "sites = 1"), ("track = 1", "track = 0"), ("track = 2", "track = 0")]:
        narrowed = edited(narrowed, edit)
    (work / "cells" / "narrow.toml").write_text(narrowed)
    alone = project_copy(tmp_path / "alone", ["inv_1"])
    assert layout(agave, alone, "cells/inv_1.toml").returncode == 0

    result = layout(agave, work, "cells/inv_1.toml", "cells/wide.toml", "cells/narrow.toml")

    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert lines[0].startswith("agave__inv_1: ok")
    assert lines[1] == "cells/wide.toml: failed: cell agave__inv_1 is built twice in this run, first from cells/inv_1.toml"
    assert re.match(r"agave__inv_1: failed: agave__inv_1: columns need", lines[2])
    for folder in ("mag", "lef"):
        built = (work / "out" / folder / f"agave__inv_1.{folder}").read_text()
        assert built == (alone / "out" / folder / f"agave__inv_1.{folder}").read_text()


def test_unknown_option_and_missing_file_fail(agave, tmp_path):
    work = project_copy(tmp_path, CELLS)
    assert run(agave, "layout", "--no-such-option", cwd=work).returncode == 2
    missing = layout(agave, work, "cells/no_such_cell.toml")
    assert missing.returncode == 1
    assert "cells/no_such_cell.toml: failed: cells/no_such_cell.toml: cannot be read" in missing.stdout
    no_template = run(agave, "layout", "--template", "spec/none.toml", "--mag", "m", "--lef", "l", "cells/inv_1.toml",
                      cwd=work)
    assert no_template.returncode == 1
    assert "spec/none.toml: cannot be read" in no_template.stdout


def test_one_unroutable_cell_leaves_the_others_built(agave, tmp_path):
    work = project_copy(tmp_path, CELLS)
    shutil.copy(CASES / "unroutable.toml", work / "cells" / "unroutable.toml")
    plant_stale(work, NAMES + ["case__unroutable"])

    result = layout(agave, work, "cells/unroutable.toml", *sources("tap_1", "fill_1"))

    assert result.returncode == 1
    lines = status(result)
    retries = tomllib.loads((work / "spec" / "template.toml").read_text())["router"]["retries"]
    assert lines["case__unroutable"] == f"failed: case__unroutable: net Y cannot be routed after {retries} rip-ups"
    assert lines["agave__tap_1"].startswith("ok")
    assert lines["agave__fill_1"].startswith("ok")
    assert view_states(work, "case__unroutable") == {"absent"}
    assert view_states(work, "agave__tap_1") == {"new"}
    assert view_states(work, "agave__fill_1") == {"new"}


def test_make_lays_out_the_cells_after_agave_cdl_fails(agave, tmp_path):
    work = project_copy(tmp_path, CELLS)
    shutil.copy(ROOT / "Makefile", work / "Makefile")
    (work / "build" / "bin").mkdir(parents=True)
    shutil.copy(AGAVE, work / "build" / "bin" / "agave")
    source = work / "cells" / "inv_1.toml"
    source.write_text(edited(source.read_text(), ('s = "VGND"', 's = "GND"')))
    env = dict(os.environ, MAKEFLAGS="")

    result = subprocess.run(["make", "--no-print-directory", "cells"], cwd=work, capture_output=True, text=True,
                            timeout=300, env=env)

    assert result.returncode != 0
    assert files_under(work / "build" / "mag") == ["agave__fill_1.mag", "agave__tap_1.mag"]
    assert files_under(work / "build" / "cdl") == ["agave__fill_1.cdl", "agave__tap_1.cdl"]
    assert not (work / "build" / "cells.stamp").exists()
