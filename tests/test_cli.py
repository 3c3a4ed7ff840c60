import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
AGAVE = ROOT / "build" / "bin" / "agave"
TEMPLATE = ROOT / "spec" / "template.toml"
CELLS = ["inv_1", "tap_1", "fill_1"]


@pytest.fixture(scope="session")
def agave():
    assert AGAVE.is_file(), f"{AGAVE} is not built; run make first"
    return AGAVE


def run(agave, *args, cwd):
    return subprocess.run([str(agave), *map(str, args)], cwd=cwd, capture_output=True, text=True, timeout=120)


def copy_sources(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "spec").mkdir()
    shutil.copy(TEMPLATE, tmp_path / "spec" / "template.toml")
    for name in CELLS:
        shutil.copy(ROOT / "cells" / f"{name}.toml", tmp_path / "cells" / f"{name}.toml")
    return tmp_path


def written(tmp_path):
    return sorted(p.name for p in tmp_path.rglob("*") if p.suffix in {".mag", ".lef", ".cdl"})


DEFECTS = {
    "missing field": ("l = 0.50\nnf = 1\n\n[[device]]", "nf = 1\n\n[[device]]", "l is missing"),
    "garbled number": ("w = 0.55", "w = 0.5.5", "inv_1.toml:"),
    "unknown net": ('s = "VGND"', 's = "GND"', "unknown net GND"),
}


@pytest.mark.parametrize("defect", DEFECTS)
def test_bad_source_fails_and_writes_nothing(agave, tmp_path, defect):
    before, after, message = DEFECTS[defect]
    work = copy_sources(tmp_path)
    source = work / "cells" / "inv_1.toml"
    text = source.read_text()
    assert before in text
    source.write_text(text.replace(before, after, 1))

    layout = run(agave, "layout", "--template", "spec/template.toml", "--mag", "out/mag", "--lef", "out/lef",
                 "cells/inv_1.toml", cwd=work)
    cdl = run(agave, "cdl", "--template", "spec/template.toml", "--out", "out/cdl", "cells/inv_1.toml", cwd=work)

    for result in (layout, cdl):
        assert result.returncode != 0
        assert message in result.stdout
    assert not (work / "out").exists() or written(work / "out") == []


def test_unknown_option_and_missing_file_fail(agave, tmp_path):
    work = copy_sources(tmp_path)
    assert run(agave, "layout", "--no-such-option", cwd=work).returncode != 0
    missing = run(agave, "layout", "--mag", "m", "--lef", "l", "cells/no_such_cell.toml", cwd=work)
    assert missing.returncode != 0
    assert "no_such_cell" in missing.stdout
    assert run(agave, "layout", "--template", "spec/none.toml", "--mag", "m", "--lef", "l", "cells/inv_1.toml",
               cwd=work).returncode != 0


def test_one_unroutable_cell_leaves_the_others_built(agave, tmp_path):
    # On a routing grid of one met1 pitch no node falls inside the inverter's
    # pads, so it alone cannot be routed; the tap and the fill need no routes.
    work = copy_sources(tmp_path)
    template = work / "spec" / "template.toml"
    text = template.read_text()
    assert "grid = 0.005" in text
    template.write_text(text.replace("grid = 0.005", "grid = 0.37"))
    (work / "build" / "mag").mkdir(parents=True)
    stale = work / "build" / "mag" / "agave__inv_1.mag"
    stale.write_text("stale\n")

    result = run(agave, "layout", "--mag", "build/mag", "--lef", "build/lef",
                 *[f"cells/{name}.toml" for name in CELLS], cwd=work)

    assert result.returncode != 0
    lines = dict(line.split(": ", 1) for line in result.stdout.splitlines())
    assert re.match(r"failed: agave__inv_1: net \S+ cannot be routed", lines["agave__inv_1"])
    assert lines["agave__tap_1"].startswith("ok")
    assert lines["agave__fill_1"].startswith("ok")
    assert not stale.exists()
    assert written(work / "build") == ["agave__fill_1.lef", "agave__fill_1.mag", "agave__tap_1.lef",
                                        "agave__tap_1.mag"]
