import pytest

from conftest import ROOT, edited, files_under, project_copy, run

OUTPUTS = {
    "--lef": "out/agave_site.lef",
    "--tracks": "out/tracks.info",
    "--make-tracks": "out/make_tracks.tcl",
    "--tapcell": "out/tapcell.tcl",
    "--pdn": "out/pdn.tcl",
}


def options(leaving=None):
    return [word for option, path in OUTPUTS.items() if option != leaving for word in (option, path)]


def test_template_writes_the_committed_tap_script_and_power_grid(agave, tmp_path):
    work = project_copy(tmp_path, [])

    result = run(agave, "template", *options(), cwd=work)

    assert result.returncode == 0, result.stdout + result.stderr
    for name in ("make_tracks.tcl", "tapcell.tcl", "pdn.tcl"):
        assert (work / "out" / name).read_text() == (ROOT / "platform" / name).read_text(), name


@pytest.mark.parametrize("leaving", ["--tapcell", "--pdn"])
def test_template_without_a_platform_script_is_a_usage_error(agave, tmp_path, leaving):
    work = project_copy(tmp_path, [])
    before = files_under(tmp_path)

    result = run(agave, "template", *options(leaving), cwd=work)

    assert result.returncode == 2
    assert "template needs --lef, --tracks, --make-tracks, --tapcell and --pdn" in result.stderr
    assert "usage: agave" in result.stderr
    assert files_under(tmp_path) == before


def test_a_refused_power_strap_removes_every_file_of_an_earlier_run(agave, tmp_path):
    work = project_copy(tmp_path, [])
    assert run(agave, "template", *options(), cwd=work).returncode == 0
    template = work / "spec" / "template.toml"
    template.write_text(edited(template.read_text(), ["met4_offset = 13.80", "met4_offset = 27.60"]))

    result = run(agave, "template", *options(), cwd=work)

    assert result.returncode == 1
    assert "power.met4_offset lies outside one power.met4_pitch" in result.stdout
    assert files_under(work / "out") == []
