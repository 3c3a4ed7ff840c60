import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
AGAVE = ROOT / "build" / "bin" / "agave"
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def agave():
    assert AGAVE.is_file(), f"{AGAVE} is not built; run make first"
    return AGAVE


def run(agave, *args, cwd):
    return subprocess.run([str(agave), *map(str, args)], cwd=cwd, capture_output=True, text=True, timeout=120)


def files_under(folder):
    return sorted(str(p.relative_to(folder)) for p in Path(folder).rglob("*") if p.is_file())


def edited(text, edit):
    before, after = edit
    assert before in text, f"{before!r} is not in the base text"
    return text.replace(before, after, 1)


def project_copy(tmp_path, cells):
    """A work folder two levels down with the template and the named cell sources."""
    work = tmp_path / "up" / "work"
    (work / "cells").mkdir(parents=True)
    (work / "spec").mkdir()
    shutil.copy(ROOT / "spec" / "template.toml", work / "spec" / "template.toml")
    for name in cells:
        shutil.copy(ROOT / "cells" / f"{name}.toml", work / "cells" / f"{name}.toml")
    return work


def tcl_judge(script, *args):
    """A run of one of the Tcl judges in scripts/."""
    assert shutil.which("tclsh"), "tclsh is not on the path"
    return subprocess.run(["tclsh", str(script), *map(str, args)], capture_output=True, text=True, timeout=60)


def judged(ran, name):
    """Whether a judge passed, by its last line, which must agree with its exit status."""
    lines = ran.stdout.splitlines()
    assert lines and lines[-1] in (f"{name}: pass", f"{name}: fail"), ran.stdout + ran.stderr
    passed = lines[-1] == f"{name}: pass"
    assert passed == (ran.returncode == 0), ran.stdout
    return passed


def judge_failures(ran):
    return [line for line in ran.stdout.splitlines() if line.startswith(("fail: ", "error: "))]
