import tomllib

import pytest

from conftest import CASES, ROOT, edited, files_under, project_copy, run

CELL_CASES = tomllib.loads((CASES / "refused_cells.toml").read_text())["case"]
TEMPLATE_CASES = tomllib.loads((CASES / "refused_templates.toml").read_text())["case"]


def check_message(result, source, case):
    assert result.returncode == 1, result.stdout + result.stderr
    line = next((l for l in result.stdout.splitlines() if ": failed: " in l), "")
    assert source in line, line
    assert case["key"] in line, line
    assert case["reason"] in line, line


@pytest.mark.parametrize("case", CELL_CASES, ids=[c["id"] for c in CELL_CASES])
def test_bad_cell_is_refused_and_writes_nothing(agave, tmp_path, case):
    work = project_copy(tmp_path, [])
    base = (CASES / "probe_stack.toml").read_text()
    (work / "cells" / "bad.toml").write_text(edited(base, case["edit"]))
    before = files_under(tmp_path)

    layout = run(agave, "layout", "--mag", "out/mag", "--lef", "out/lef", "cells/bad.toml", cwd=work)
    cdl = run(agave, "cdl", "--out", "out/cdl", "cells/bad.toml", cwd=work)

    check_message(layout, "cells/bad.toml", case)
    check_message(cdl, "cells/bad.toml", case)
    assert files_under(tmp_path) == before
    assert not list((tmp_path.parent).glob("*escaped*"))


@pytest.mark.parametrize("case", TEMPLATE_CASES, ids=[c["id"] for c in TEMPLATE_CASES])
def test_bad_template_is_refused_and_writes_nothing(agave, tmp_path, case):
    work = project_copy(tmp_path, ["inv_1"])
    template = work / "spec" / "template.toml"
    text = template.read_text()
    edit = case["edit"]
    for k in range(0, len(edit) - 1, 2):
        text = edited(text, edit[k : k + 2])
    if len(edit) % 2:
        text += edit[-1] + "\n"
    template.write_text(text)
    before = files_under(tmp_path)

    site = run(agave, "template", "--lef", "out/agave_site.lef", "--tracks", "out/tracks.info",
               "--make-tracks", "out/make_tracks.tcl", "--tapcell", "out/tapcell.tcl", "--pdn", "out/pdn.tcl",
               cwd=work)
    layout = run(agave, "layout", "--mag", "out/mag", "--lef", "out/lef", "cells/inv_1.toml", cwd=work)
    cdl = run(agave, "cdl", "--out", "out/cdl", "cells/inv_1.toml", cwd=work)

    for result in (site, layout, cdl):
        check_message(result, "spec/template.toml", case)
    assert files_under(tmp_path) == before


def test_a_cell_as_wide_as_the_tap_pitch_allows_is_built(agave, tmp_path):
    work = project_copy(tmp_path, [])
    base = (CASES / "probe_stack.toml").read_text()
    (work / "cells" / "wide.toml").write_text(edited(base, ["sites = 5", "sites = 56"]))

    layout = run(agave, "layout", "--mag", "out/mag", "--lef", "out/lef", "cells/wide.toml", cwd=work)
    cdl = run(agave, "cdl", "--out", "out/cdl", "cells/wide.toml", cwd=work)

    assert layout.returncode == 0, layout.stdout
    assert "26.880 x 4.070 um" in layout.stdout, layout.stdout
    assert cdl.returncode == 0, cdl.stdout


def test_failing_name_deletes_nothing_outside_the_folders(agave, tmp_path):
    work = project_copy(tmp_path, [])
    victim = work / "victim.mag"
    victim.write_text("not ours\n")
    base = (CASES / "probe_stack.toml").read_text()
    (work / "cells" / "bad.toml").write_text(edited(base, ['name = "case__probe_stack"', 'name = "../victim"']))

    result = run(agave, "layout", "--mag", "out/mag", "--lef", "out/lef", "cells/bad.toml", cwd=work)

    assert result.returncode == 1
    assert victim.read_text() == "not ours\n"


def test_the_committed_sources_pass(agave, tmp_path):
    result = run(agave, "cdl", "--out", tmp_path / "cdl", *sorted(ROOT.glob("cells/*.toml")), cwd=ROOT)
    assert result.returncode == 0, result.stdout


def test_a_folder_given_as_a_cell_source_is_named(agave, tmp_path):
    work = project_copy(tmp_path, [])
    (work / "cells" / "folder.toml").mkdir()
    before = files_under(tmp_path)

    layout = run(agave, "layout", "--mag", "out/mag", "--lef", "out/lef", "cells/folder.toml", cwd=work)
    cdl = run(agave, "cdl", "--out", "out/cdl", "cells/folder.toml", cwd=work)

    for result in (layout, cdl):
        assert result.returncode == 1, result.stdout
        assert result.stdout == "cells/folder.toml: failed: cells/folder.toml: is a folder, not a TOML file\n"
    assert files_under(tmp_path) == before
