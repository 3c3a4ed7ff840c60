import math
import os
import re
import shutil
import subprocess
import tomllib

import pytest

from conftest import CASES, ROOT, edited, files_under, project_copy

CHAR_CASES = tomllib.loads((CASES / "refused_char.toml").read_text())["case"]
CORNER = "tt_025C_3v30"
SMALL_SLEWS = [0.1, 0.7]
SMALL_LOADS = [4, 35]


def char(agave, *args, cwd, env=None):
    """agave char on one simulation thread. A refusal takes milliseconds and a
    small grid seconds, so a run past a minute has gone past its checks."""
    environment = dict(os.environ, OMP_NUM_THREADS="1", **(env or {}))
    return subprocess.run([str(agave), "char", *map(str, args)], cwd=cwd, env=environment, capture_output=True,
                          text=True, timeout=60)


def char_project(tmp_path, cells=("inv_1",)):
    """A work folder with the grid, the locked limits, the cell sources and
    netlists that agave cdl writes, which ngspice reads as agave char's decks
    include them."""
    work = project_copy(tmp_path, cells)
    (work / "signoff").mkdir()
    shutil.copy(ROOT / "spec" / "characterisation.toml", work / "spec" / "characterisation.toml")
    shutil.copy(ROOT / "signoff" / "agave.limits.toml", work / "signoff" / "agave.limits.toml")
    return work


def write_netlists(agave, work, folder, cells=("inv_1",)):
    sources = [work / "cells" / f"{name}.toml" for name in cells]
    result = subprocess.run([str(agave), "cdl", "--out", str(work / folder), *map(str, sources)], cwd=work,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout
    for cdl in (work / folder).glob("*.cdl"):
        cdl.rename(cdl.with_suffix(".spice"))
    return work / folder


def small_grid(work):
    grid = work / "spec" / "characterisation.toml"
    text = edited(grid.read_text(), ["slews_ns = [0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2.0]", f"slews_ns = {SMALL_SLEWS}"])
    grid.write_text(edited(text, ["loads_ff = [1, 4, 10, 20, 35, 55, 80]", f"loads_ff = {SMALL_LOADS}"]))


def failures(result):
    return [line for line in result.stdout.splitlines() if ": failed: " in line]


def check_refusal(result, source, key, reason):
    assert result.returncode == 1, result.stdout + result.stderr
    line = next(iter(failures(result)), "")
    assert line.startswith("char: failed: "), result.stdout + result.stderr
    assert source in line, line
    assert key in line, line
    assert reason in line, line


@pytest.mark.parametrize("case", CHAR_CASES, ids=[c["id"] for c in CHAR_CASES])
def test_bad_grid_or_corner_is_refused_before_any_run(agave, tmp_path, case):
    work = char_project(tmp_path)
    write_netlists(agave, work, "nets")
    victim = tmp_path / "up" / "victim"
    victim.mkdir()
    (victim / "keep.txt").write_text("not ours\n")
    source = {"grid": "spec/characterisation.toml", "limits": "signoff/agave.limits.toml"}[case["file"]]
    path = work / source
    path.write_text(edited(path.read_text(), case["edit"]))
    before = files_under(tmp_path)

    result = char(agave, "--corner", case.get("corner", CORNER), "--netlists", "nets", "--out", "out/agave__tt.lib",
                  "cells/inv_1.toml", cwd=work)

    check_refusal(result, source, case["key"], case["reason"])
    assert files_under(tmp_path) == before
    assert not (work / "build").exists()


def test_a_200_by_200_table_is_refused(agave, tmp_path):
    work = char_project(tmp_path)
    write_netlists(agave, work, "nets")
    grid = work / "spec" / "characterisation.toml"
    slews = ", ".join(f"{0.01 + 0.01 * k:.2f}" for k in range(200))
    loads = ", ".join(str(1 + k) for k in range(200))
    text = edited(grid.read_text(), ["slews_ns = [0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2.0]", f"slews_ns = [{slews}]"])
    grid.write_text(edited(text, ["loads_ff = [1, 4, 10, 20, 35, 55, 80]", f"loads_ff = [{loads}]"]))
    before = files_under(tmp_path)

    result = char(agave, "--corner", CORNER, "--netlists", "nets", "--out", "out/agave__tt.lib", "cells/inv_1.toml",
                  cwd=work)

    check_refusal(result, "spec/characterisation.toml:4", "slews_ns", "holds 200 entries, outside 2 to 10")
    assert files_under(tmp_path) == before


def test_a_corner_named_out_of_the_build_deletes_nothing(agave, tmp_path):
    work = char_project(tmp_path)
    write_netlists(agave, work, "nets")
    victim = tmp_path / "up" / "victim"
    victim.mkdir()
    (victim / "keep.txt").write_text("not ours\n")
    limits = work / "signoff" / "agave.limits.toml"
    limits.write_text(edited(limits.read_text(), ['name = "tt_025C_3v30"', 'name = "../../../victim"']))

    result = char(agave, "--corner", "../../../victim", "--netlists", "nets", "--out", "out/agave__tt.lib",
                  "cells/inv_1.toml", cwd=work)

    check_refusal(result, "signoff/agave.limits.toml:5", "corner 1: name", "is not a name of letters")
    assert (victim / "keep.txt").read_text() == "not ours\n"
    assert not (work / "out").exists()


@pytest.mark.parametrize("out, reason", [
    ('out/x"y.lib', 'library name "x"y" is not a name of letters, digits and underscores starting with a letter'),
    ("out/wire.lib", 'library name "wire" is a Verilog keyword'),
    ("out/../../escaped lib.lib", 'library name "escaped lib" is not a name of letters'),
], ids=["quote", "keyword", "space"])
def test_a_library_name_that_readers_cannot_take_is_refused(agave, tmp_path, out, reason):
    work = char_project(tmp_path)
    write_netlists(agave, work, "nets")
    before = files_under(tmp_path)

    result = char(agave, "--corner", CORNER, "--netlists", "nets", "--out", out, "cells/inv_1.toml", cwd=work)

    check_refusal(result, out, "library name", reason)
    assert files_under(tmp_path) == before
    assert not (work / "build").exists()


def test_a_source_given_twice_or_a_cell_under_a_second_file_is_written_once(agave, tmp_path):
    work = char_project(tmp_path)
    write_netlists(agave, work, "nets")
    small_grid(work)
    shutil.copy(work / "cells" / "inv_1.toml", work / "cells" / "inv_copy.toml")

    result = char(agave, "--corner", CORNER, "--netlists", "nets", "--out", "out/agave__tt.lib", "cells/inv_1.toml",
                  "cells/../cells/inv_1.toml", "cells/inv_copy.toml", cwd=work)

    assert result.returncode == 1, result.stdout
    assert failures(result) == [
        "cells/../cells/inv_1.toml: failed: given more than once; characterised from its first place only",
        "cells/inv_copy.toml: failed: cell agave__inv_1 is characterised twice in this run, first from "
        "cells/inv_1.toml",
    ]
    assert (work / "out" / "agave__tt.lib").read_text().count('cell ("agave__inv_1")') == 1


def test_an_output_that_names_a_folder_is_refused_and_leaves_no_partial(agave, tmp_path):
    work = char_project(tmp_path)
    write_netlists(agave, work, "nets")
    (work / "out" / "agave__tt.lib").mkdir(parents=True)
    before = files_under(tmp_path)

    result = char(agave, "--corner", CORNER, "--netlists", "nets", "--out", "out/agave__tt.lib", "cells/inv_1.toml",
                  cwd=work)

    check_refusal(result, "out/agave__tt.lib", "is a folder", "so the Liberty file cannot be written there")
    assert files_under(tmp_path) == before
    assert not (work / "out" / "agave__tt.lib.partial").exists()
    assert "filesystem error" not in result.stdout + result.stderr


def test_an_output_in_a_folder_that_is_a_file_is_refused(agave, tmp_path):
    work = char_project(tmp_path)
    write_netlists(agave, work, "nets")
    (work / "out").write_text("not a folder\n")
    before = files_under(tmp_path)

    result = char(agave, "--corner", CORNER, "--netlists", "nets", "--out", "out/agave__tt.lib", "cells/inv_1.toml",
                  cwd=work)

    check_refusal(result, "out", "is not a folder", "so out/agave__tt.lib cannot be written in it")
    assert files_under(tmp_path) == before


OLD_LIBERTY = "/* agave__tt, an older good file */\nlibrary (\"agave__tt\") {\n}\n"


@pytest.mark.parametrize("fault", ["made_up_pdk_root", "missing_netlist_folder", "empty_netlist_folder"])
def test_a_run_in_which_every_cell_fails_for_an_outside_reason_writes_no_liberty(agave, tmp_path, fault):
    work = char_project(tmp_path, cells=("inv_1", "tap_1"))
    write_netlists(agave, work, "nets")
    (work / "empty").mkdir()
    (work / "out").mkdir()
    (work / "out" / "agave__tt.lib").write_text(OLD_LIBERTY)
    netlists = {"missing_netlist_folder": "nonets", "empty_netlist_folder": "empty"}.get(fault, "nets")
    env = {"PDK_ROOT": str(tmp_path / "nokit")} if fault == "made_up_pdk_root" else {}
    before = files_under(tmp_path)

    result = char(agave, "--corner", CORNER, "--netlists", netlists, "--out", "out/agave__tt.lib", "cells/inv_1.toml",
                  "cells/tap_1.toml", cwd=work, env=env)

    assert result.returncode == 1, result.stdout
    assert (work / "out" / "agave__tt.lib").read_text() == OLD_LIBERTY
    assert not (work / "out" / "agave__tt.lib.partial").exists()
    assert files_under(tmp_path) == before
    lines = failures(result)
    if fault == "made_up_pdk_root":
        assert lines == [f"char: failed: {tmp_path}/nokit/sky130A/libs.tech/combined/sky130.lib.spice: the kit's "
                         f"models are missing under PDK_ROOT {tmp_path}/nokit"]
    elif fault == "missing_netlist_folder":
        assert lines == ["char: failed: nonets: the netlist folder of --netlists is missing"]
    else:
        assert lines == ["agave__inv_1: failed: empty/agave__inv_1.spice: the netlist is missing",
                         "char: failed: out/agave__tt.lib: not written, because no logic cell was characterised"]


@pytest.fixture(scope="module")
def spaced_run(agave, tmp_path_factory):
    """inv_1 characterised on a 2 x 2 grid from a project and a netlist folder
    whose paths hold spaces."""
    work = char_project(tmp_path_factory.mktemp("char") / "with space")
    write_netlists(agave, work, "net lists")
    small_grid(work)
    result = char(agave, "--corner", CORNER, "--netlists", "net lists", "--out", "out/agave__tt.lib",
                  "cells/inv_1.toml", cwd=work)
    return work, result


def test_char_runs_from_a_project_and_netlist_folder_with_spaces(spaced_run):
    work, result = spaced_run
    assert " " in str(work)
    assert result.returncode == 0, result.stdout + result.stderr
    assert failures(result) == []
    assert re.fullmatch(r"tt_025C_3v30: \d+ transient runs, \d+ s, wrote out/agave__tt.lib\n", result.stdout)
    deck = (work / "build" / "char" / CORNER / "agave__inv_1.sp").read_text()
    assert f'.include "{work}/net lists/agave__inv_1.spice"' in deck


def tables(text):
    """Every table group of the Liberty text as (name, index_1, index_2, rows)."""
    found = []
    pattern = re.compile(r'(\w+) \("(\w+)"\) \{\s*index_1 \("([^"]*)"\);\s*(?:index_2 \("([^"]*)"\);\s*)?'
                         r'values \(((?:"[^"]*"(?:, \\\s*)?)+)\);')
    for match in pattern.finditer(text):
        numbers = lambda s: [float(v) for v in s.split(",")]
        rows = [numbers(row) for row in re.findall(r'"([^"]*)"', match.group(5))]
        found.append((match.group(1), numbers(match.group(3)), numbers(match.group(4)) if match.group(4) else None,
                      rows))
    return found


def test_every_table_entry_of_inv_1_is_measured(spaced_run):
    work, result = spaced_run
    assert result.returncode == 0, result.stdout + result.stderr
    text = (work / "out" / "agave__tt.lib").read_text()
    cell = text[text.index('cell ("agave__inv_1")'):]
    groups = {name: (index_1, index_2, rows) for name, index_1, index_2, rows in tables(cell)}
    assert sorted(groups) == ["cell_fall", "cell_rise", "fall_power", "fall_transition", "rise_power",
                              "rise_transition"]
    for name, (index_1, index_2, rows) in groups.items():
        assert index_1 == SMALL_SLEWS, name
        assert index_2 == [load * 1e-3 for load in SMALL_LOADS], name
        assert len(rows) == len(SMALL_SLEWS), name
        for row in rows:
            assert len(row) == len(SMALL_LOADS), name
            assert all(math.isfinite(v) and v != 0 for v in row), (name, row)
            if name not in ("rise_power", "fall_power"):
                assert all(v > 0 for v in row), (name, row)
                assert all(a < b for a, b in zip(row, row[1:])), (name, row)


def test_a_bad_cell_source_or_netlist_is_named_with_its_file_and_the_others_written(agave, tmp_path):
    work = char_project(tmp_path, cells=("inv_1", "inv_2", "nand2_1"))
    write_netlists(agave, work, "nets", cells=("inv_1", "inv_2"))
    small_grid(work)
    (work / "cells" / "bad.toml").write_text('name = "agave__bad"\nkind = "logic"\nsites = [\n')
    netlist = work / "nets" / "agave__inv_2.spice"
    netlist.write_text(netlist.read_text().replace(".SUBCKT agave__inv_2", ".SUBCKT agave__other"))

    result = char(agave, "--corner", CORNER, "--netlists", "nets", "--out", "out/agave__tt.lib", "cells/inv_1.toml",
                  "cells/bad.toml", "cells/inv_2.toml", "cells/nand2_1.toml", cwd=work)

    assert result.returncode == 1, result.stdout
    lines = failures(result)
    assert len(lines) == 3, result.stdout
    assert lines[0].startswith("cells/bad.toml: failed: cells/bad.toml:3: "), lines[0]
    assert lines[1] == ("agave__inv_2: failed: nets/agave__inv_2.spice: the netlist has no subcircuit "
                        "agave__inv_2"), lines[1]
    assert lines[2] == "agave__nand2_1: failed: nets/agave__nand2_1.spice: the netlist is missing", lines[2]
    assert 'cell ("agave__inv_1")' in (work / "out" / "agave__tt.lib").read_text()
    assert "filesystem error" not in result.stdout + result.stderr


def test_a_run_folder_that_cannot_be_cleared_is_named(agave, tmp_path):
    work = char_project(tmp_path)
    write_netlists(agave, work, "nets")
    (work / "build").mkdir()
    (work / "build" / "char").write_text("not a folder\n")
    before = files_under(tmp_path)

    result = char(agave, "--corner", CORNER, "--netlists", "nets", "--out", "out/agave__tt.lib", "cells/inv_1.toml",
                  cwd=work)

    check_refusal(result, "build/char/tt_025C_3v30", "the run folder", "cannot be cleared")
    assert files_under(tmp_path) == before
    assert "filesystem error" not in result.stdout + result.stderr


@pytest.mark.parametrize("option", ["--grid", "--limits", "--template", "source"])
def test_an_input_that_is_a_folder_is_named(agave, tmp_path, option):
    work = char_project(tmp_path)
    write_netlists(agave, work, "nets")
    (work / "folder").mkdir()
    before = files_under(tmp_path)
    args = ["--corner", CORNER, "--netlists", "nets", "--out", "out/agave__tt.lib", "cells/inv_1.toml"]
    args += ["folder"] if option == "source" else [option, "folder"]

    result = char(agave, *args, cwd=work)

    assert result.returncode == 1, result.stdout
    label = "folder" if option == "source" else "char"
    assert f"{label}: failed: folder: is a folder" in failures(result)[0], result.stdout
    if option != "source":
        assert files_under(tmp_path) == before
