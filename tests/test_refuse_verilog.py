import resource
import shutil
import subprocess
import tomllib

import pytest

from conftest import CASES, edited, files_under, run

BASE = CASES / "liberty" / "small.lib"
CELLS = ["agave_case__aoi21_1", "agave_case__inv_1", "agave_case__nand2_1", "agave_case__tap_1"]
LIBERTY_CASES = tomllib.loads((CASES / "refused_liberty.toml").read_text())["case"]


def work_folder(tmp_path):
    work = tmp_path / "up" / "work"
    work.mkdir(parents=True)
    return work


def line_of(text, part):
    assert part in text, f"{part!r} is not in the edited text"
    return text[: text.index(part)].count("\n") + 1


def failures(result):
    return [line for line in result.stdout.splitlines() if ": failed: " in line]


def models(folder):
    return sorted(p.stem for p in folder.glob("*.v"))


def iverilog_accepts(model):
    assert shutil.which("iverilog"), "iverilog is not on the path"
    result = subprocess.run(["iverilog", "-g2012", "-o", "/dev/null", str(model)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0 and result.stderr == "", result.stdout + result.stderr


def write_models(agave, work, lib="lib.lib"):
    result = run(agave, "verilog", "--lib", lib, "--out", "out/v", cwd=work)
    assert result.returncode == 0, result.stdout
    return result


@pytest.mark.parametrize("case", LIBERTY_CASES, ids=[c["id"] for c in LIBERTY_CASES])
def test_bad_liberty_cell_is_refused_and_writes_nothing_outside(agave, tmp_path, case):
    work = work_folder(tmp_path)
    lib = work / "lib.lib"
    lib.write_text(BASE.read_text())
    write_models(agave, work)

    text = BASE.read_text()
    edit = [e.replace("{root}", str(tmp_path)) for e in case["edit"]]
    for k in range(0, len(edit), 2):
        text = edited(text, edit[k : k + 2])
    lib.write_text(text)
    before = files_under(tmp_path)

    result = run(agave, "verilog", "--lib", "lib.lib", "--out", "out/v", cwd=work)

    assert result.returncode == 1, result.stdout + result.stderr
    line = failures(result)[0]
    key = case["key"].replace("{root}", str(tmp_path))
    where = f"lib.lib:{line_of(text, case['at'].replace('{root}', str(tmp_path)))}: "
    assert line == f"{case['label']}: failed: {where}{key} {case['reason']}", result.stdout
    assert len(failures(result)) == 1, result.stdout

    removed = {f"up/work/out/v/{name}.v" for name in case["removed"]}
    assert files_under(tmp_path) == sorted(set(before) - removed)
    assert not list(tmp_path.parent.glob("*escaped*"))
    for name in case["written"]:
        assert f"{name}: verilog written" in result.stdout
        iverilog_accepts(work / "out" / "v" / f"{name}.v")


def test_a_library_named_by_a_keyword_is_refused_with_its_line(agave, tmp_path):
    work = work_folder(tmp_path)
    (work / "lib.lib").write_text(edited(BASE.read_text(), ["library (agave_case)", "library (wire)"]))

    result = run(agave, "verilog", "--lib", "lib.lib", "--out", "out/v", cwd=work)

    assert result.returncode == 1, result.stdout
    line = line_of(BASE.read_text(), "library (agave_case)")
    assert result.stdout == f'verilog: failed: lib.lib:{line}: library "wire" is a Verilog keyword\n'
    assert files_under(tmp_path) == ["up/work/lib.lib"]


def test_deep_nesting_is_refused_with_its_line_and_no_overflow(agave, tmp_path):
    work = work_folder(tmp_path)
    (work / "deep.lib").write_text("library (deep) {\n" + "g () {\n" * 30000 + "}\n" * 30001)

    result = run(agave, "verilog", "--lib", "deep.lib", "--out", "out/v", cwd=work)

    assert result.returncode == 1, result.stdout + result.stderr
    assert result.stdout == "verilog: failed: deep.lib:65: group g opened here lies 65 groups deep, " \
                            "past the 64 that are read\n"
    assert files_under(tmp_path) == ["up/work/deep.lib"]


def bounded():
    # a gigabyte of address space and half a minute, far above what the
    # small library takes
    resource.setrlimit(resource.RLIMIT_AS, (1 << 30, 1 << 30))
    resource.setrlimit(resource.RLIMIT_CPU, (30, 30))


def test_form_feeds_and_vertical_tabs_are_white_space_under_a_memory_bound(agave, tmp_path):
    work = work_folder(tmp_path)
    text = BASE.read_text()
    text = edited(text, ["area : 4.8840 ;", "area\f:\v4.8840\f;"])
    text = edited(text, ["cell (agave_case__nand2_1)", "cell\v(agave_case__nand2_1)\f"])
    (work / "plain.lib").write_text(BASE.read_text())
    (work / "spaced.lib").write_text(text)

    plain = run(agave, "verilog", "--lib", "plain.lib", "--out", "plain", cwd=work)
    spaced = subprocess.run([str(agave), "verilog", "--lib", "spaced.lib", "--out", "spaced"], cwd=work,
                            capture_output=True, text=True, timeout=60, preexec_fn=bounded)

    assert plain.returncode == 0, plain.stdout
    assert spaced.returncode == 0, spaced.stdout + spaced.stderr
    for name in CELLS:
        a = (work / "plain" / f"{name}.v").read_text().split("\n", 1)[1]
        b = (work / "spaced" / f"{name}.v").read_text().split("\n", 1)[1]
        assert a == b


def test_a_folder_given_as_the_liberty_file_is_named(agave, tmp_path):
    work = work_folder(tmp_path)
    (work / "libs").mkdir()

    result = run(agave, "verilog", "--lib", "libs", "--out", "out/v", cwd=work)

    assert result.returncode == 1, result.stdout + result.stderr
    assert result.stdout == "verilog: failed: libs: is a folder, not a Liberty file\n"
    assert files_under(tmp_path) == []


def test_failing_cells_lose_their_older_models_and_no_other_file_is_removed(agave, tmp_path):
    work = work_folder(tmp_path)
    lib = work / "lib.lib"
    lib.write_text(BASE.read_text())
    write_models(agave, work)
    out = work / "out" / "v"
    # a model of the same name that agave did not write, and a note
    (out / "agave_case__nand2_1.v").write_text("// kept by hand\nmodule agave_case__nand2_1 ();\nendmodule\n")
    (out / "notes.v").write_text("// notes\n")

    text = edited(BASE.read_text(), ['values ("0.2000, 0.2200', 'values ("-0.2000, 0.2200'])
    lib.write_text(edited(text, ["capacitance : 0.0030 ;", "capacitance : -0.0030 ;"]))
    result = run(agave, "verilog", "--lib", "lib.lib", "--out", "out/v", cwd=work)

    assert result.returncode == 1, result.stdout
    assert len(failures(result)) == 2, result.stdout
    assert models(out) == ["agave_case__aoi21_1", "agave_case__nand2_1", "agave_case__tap_1", "notes"]
    assert (out / "agave_case__nand2_1.v").read_text().startswith("// kept by hand\n")


def test_a_refused_library_loses_the_models_written_from_it(agave, tmp_path):
    work = work_folder(tmp_path)
    lib = work / "lib.lib"
    lib.write_text(BASE.read_text())
    write_models(agave, work)
    out = work / "out" / "v"
    (work / "other.lib").write_text(edited(BASE.read_text(), ["cell (agave_case__inv_1)", "cell (agave_case__inv_2)"]))
    write_models(agave, work, "other.lib")
    (out / "notes.v").write_text("// notes\n")

    text = BASE.read_text()
    lib.write_text(text[: text.index("cell (agave_case__nand2_1)")])
    result = run(agave, "verilog", "--lib", "lib.lib", "--out", "out/v", cwd=work)

    assert result.returncode == 1, result.stdout
    end = line_of(text, "cell (agave_case__nand2_1)")
    start = line_of(text, "library (agave_case)")
    assert failures(result) == [f"verilog: failed: lib.lib:{end}: the file ends inside group library (agave_case) "
                                f"opened at line {start}"]
    # the models written last from other.lib stay, and the inverter of lib.lib goes
    assert models(out) == ["agave_case__aoi21_1", "agave_case__inv_2", "agave_case__nand2_1", "agave_case__tap_1",
                           "notes"]
    assert all("from other.lib" in (out / f"{m}.v").read_text().split("\n")[0] for m in models(out) if m != "notes")


def test_a_model_that_cannot_be_written_is_named_and_its_older_model_removed(agave, tmp_path):
    work = work_folder(tmp_path)
    (work / "lib.lib").write_text(BASE.read_text())
    write_models(agave, work)
    (work / "out" / "v" / "agave_case__inv_1.v.partial").mkdir()

    result = run(agave, "verilog", "--lib", "lib.lib", "--out", "out/v", cwd=work)

    assert result.returncode == 1, result.stdout
    assert failures(result) == ["agave_case__inv_1: failed: out/v/agave_case__inv_1.v: cannot be written, "
                                "cannot write out/v/agave_case__inv_1.v.partial"]
    assert models(work / "out" / "v") == ["agave_case__aoi21_1", "agave_case__nand2_1", "agave_case__tap_1"]


def source(name, pins):
    text = f'name = "{name}"\n'
    for pin, direction in pins:
        text += f'\n[[pin]]\nname = "{pin}"\ndirection = "{direction}"\n'
    return text


def test_cell_sources_choose_the_cells_and_order_their_ports(agave, tmp_path):
    work = work_folder(tmp_path)
    (work / "lib.lib").write_text(BASE.read_text())
    (work / "cells").mkdir()
    (work / "cells" / "nand2.toml").write_text(
        source("agave_case__nand2_1", [("B", "input"), ("A", "input"), ("Y", "output")]))
    (work / "cells" / "inv.toml").write_text(source("agave_case__inv_1", [("Y", "output"), ("A", "input")]))

    result = run(agave, "verilog", "--lib", "lib.lib", "--out", "out/v", "cells/nand2.toml", "cells/inv.toml",
                 cwd=work)

    assert result.returncode == 0, result.stdout
    out = work / "out" / "v"
    assert models(out) == ["agave_case__inv_1", "agave_case__nand2_1"]
    nand2 = (out / "agave_case__nand2_1.v").read_text()
    assert "module agave_case__nand2_1 (Y, B, A);\n    output Y;\n    input B;\n    input A;\n" in nand2
    assert "module agave_case__inv_1 (Y, A);" in (out / "agave_case__inv_1.v").read_text()
    iverilog_accepts(out / "agave_case__nand2_1.v")


AOI21 = f"cell agave_case__aoi21_1 at lib.lib:{line_of(BASE.read_text(), 'cell (agave_case__aoi21_1)')}"


# a source's second pin stands at line 8 and its third at line 12
@pytest.mark.parametrize("pins, message", [
    ([("A1", "input"), ("A2", "input"), ("B2", "input"), ("Y", "output")],
     f'cells/aoi21.toml:12: pin 3: name "B2" is no pin of {AOI21}'),
    ([("A1", "input"), ("A2", "input"), ("Y", "output")],
     f"cells/aoi21.toml: pin B1 of {AOI21} is not among the source's pins"),
    ([("A1", "input"), ("A2", "input"), ("B1", "output"), ("Y", "output")],
     f'cells/aoi21.toml:13: pin 3: direction "output" differs from the input of pin B1 of {AOI21}'),
    ([("A1", "input"), ("A2", "input"), ("A2", "input"), ("B1", "input"), ("Y", "output")],
     "cells/aoi21.toml:12: pin 3: name A2 is given twice"),
], ids=["pin_not_in_the_cell", "pin_missing", "direction_differs", "pin_twice"])
def test_a_source_whose_pins_differ_is_refused_and_its_older_model_removed(agave, tmp_path, pins, message):
    work = work_folder(tmp_path)
    (work / "lib.lib").write_text(BASE.read_text())
    write_models(agave, work)
    (work / "cells").mkdir()
    (work / "cells" / "aoi21.toml").write_text(source("agave_case__aoi21_1", pins))
    (work / "cells" / "inv.toml").write_text(source("agave_case__inv_1", [("Y", "output"), ("A", "input")]))

    result = run(agave, "verilog", "--lib", "lib.lib", "--out", "out/v", "cells/aoi21.toml", "cells/inv.toml",
                 cwd=work)

    assert result.returncode == 1, result.stdout
    assert failures(result) == [f"cells/aoi21.toml: failed: {message}"]
    assert models(work / "out" / "v") == ["agave_case__inv_1", "agave_case__nand2_1", "agave_case__tap_1"]


def test_a_source_of_no_cell_or_of_a_refused_cell_is_named(agave, tmp_path):
    work = work_folder(tmp_path)
    text = edited(BASE.read_text(), ['values ("0.2000, 0.2200', 'values ("-0.2000, 0.2200'])
    (work / "lib.lib").write_text(text)
    (work / "cells").mkdir()
    (work / "cells" / "xor2.toml").write_text(source("agave_case__xor2_1", [("X", "output")]))
    (work / "cells" / "inv.toml").write_text(source("agave_case__inv_1", [("Y", "output"), ("A", "input")]))

    result = run(agave, "verilog", "--lib", "lib.lib", "--out", "out/v", "cells/xor2.toml", "cells/inv.toml",
                 cwd=work)

    assert result.returncode == 1, result.stdout
    line = line_of(text, 'values ("-0.2000')
    assert failures(result) == [
        "cells/xor2.toml: failed: cells/xor2.toml:1: name agave_case__xor2_1 is not a cell of lib.lib",
        f"cells/inv.toml: failed: lib.lib:{line}: cell agave_case__inv_1: cell_rise holds -0.2, and a delay is not "
        "negative",
    ]
    assert files_under(tmp_path) == ["up/work/cells/inv.toml", "up/work/cells/xor2.toml", "up/work/lib.lib"]


@pytest.mark.parametrize("text, message", [
    ('name = "wire"\n', 'cells/bad.toml:1: name "wire" is a Verilog keyword'),
    ('name = "../escaped"\n',
     'cells/bad.toml:1: name "../escaped" is not a name of letters, digits and underscores starting with a letter'),
    ('name = "agave_case__inv_1"\npin = [1, 2]\n', "cells/bad.toml:2: pin 1 is not a table"),
    ('name = "agave_case__inv_1"\n[[pin]]\nname = "A"\n', "cells/bad.toml: pin 1: direction is missing"),
    (None, "cells/bad.toml: is a folder, not a TOML file"),
], ids=["name_keyword", "name_escapes", "pin_not_a_table", "pin_without_direction", "folder"])
def test_a_garbled_source_is_refused_by_file_and_line(agave, tmp_path, text, message):
    work = work_folder(tmp_path)
    (work / "lib.lib").write_text(BASE.read_text())
    (work / "cells").mkdir()
    if text is None:
        (work / "cells" / "bad.toml").mkdir()
    else:
        (work / "cells" / "bad.toml").write_text(text)
    before = files_under(tmp_path)

    result = run(agave, "verilog", "--lib", "lib.lib", "--out", "out/v", "cells/bad.toml", cwd=work)

    assert result.returncode == 1, result.stdout + result.stderr
    assert result.stdout == f"cells/bad.toml: failed: {message}\n"
    assert files_under(tmp_path) == before


def test_a_cell_named_by_two_sources_is_written_from_the_first(agave, tmp_path):
    work = work_folder(tmp_path)
    (work / "lib.lib").write_text(BASE.read_text())
    (work / "cells").mkdir()
    (work / "cells" / "inv.toml").write_text(source("agave_case__inv_1", [("Y", "output"), ("A", "input")]))
    (work / "cells" / "again.toml").write_text(source("agave_case__inv_1", [("A", "input"), ("Y", "output")]))

    result = run(agave, "verilog", "--lib", "lib.lib", "--out", "out/v", "cells/inv.toml", "cells/again.toml",
                 cwd=work)

    assert result.returncode == 1, result.stdout
    assert failures(result) == ["cells/again.toml: failed: cells/again.toml: cell agave_case__inv_1 is written from "
                                "cells/inv.toml in this run already"]
    assert models(work / "out" / "v") == ["agave_case__inv_1"]


def test_a_liberty_path_with_a_line_break_is_refused(agave, tmp_path):
    work = work_folder(tmp_path)
    shutil.copy(BASE, work / "lib\nbreak.lib")
    before = files_under(tmp_path)

    result = run(agave, "verilog", "--lib", "lib\nbreak.lib", "--out", "out/v", cwd=work)

    assert result.returncode == 2, result.stdout + result.stderr
    assert "argument 3 holds a line break" in result.stderr
    assert files_under(tmp_path) == before
