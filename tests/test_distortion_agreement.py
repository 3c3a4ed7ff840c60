import re
import shutil

import pytest

from conftest import CASES, ROOT, judge_failures as failures, judged, tcl_judge

SCRIPT = ROOT / "scripts" / "distortion_agreement.tcl"
LIMITS = ROOT / "block" / "pwm" / "limits.sdc"
CORNERS = ["tt_025C_3v30", "ss_085C_3v00"]
OUTPUTS = ["pwm", "pwm_n"]

# OpenSTA's rise minus fall of pwm at tt in the report case, in ps
TIMED = 1672.429 - 1644.627


@pytest.fixture
def inputs(tmp_path):
    folder = tmp_path / "inputs"
    folder.mkdir()
    for corner in CORNERS:
        shutil.copy(CASES / "clock" / f"{corner}.rpt", folder / f"{corner}.rpt")
        shutil.copy(CASES / "agreement" / f"{corner}.log", folder / f"{corner}.log")
    return folder


def compare(inputs, limits=LIMITS, logs=None):
    return tcl_judge(SCRIPT, "--limits", limits, "--outputs", " ".join(OUTPUTS), "--corners", " ".join(CORNERS),
                     "--reports", inputs, "--bench-logs", logs or inputs)


def verdict(ran):
    return judged(ran, "agreement")


def set_measure(inputs, corner, name, value):
    path = inputs / f"{corner}.log"
    text, count = re.subn(rf"^{name}\s*=.*$", f"{name} = {value}", path.read_text(), flags=re.MULTILINE)
    assert count == 1, f"{name} is not in the log"
    path.write_text(text)


def test_the_routed_block_cases_agree():
    ran = compare(CASES / "clock", logs=CASES / "agreement")
    assert verdict(ran), ran.stdout
    assert "pwm rise minus fall, OpenSTA +27.8 ps, bench +41.7 ps, apart 13.9 ps, limit 20.0 ps" in ran.stdout
    assert "    register arc, OpenSTA +25.0 ps, bench +35.5 ps" in ran.stdout


@pytest.mark.parametrize("bench, passes", [
    (TIMED + 20.0, True),
    (TIMED + 20.001, False),
    (TIMED - 20.0, True),
    (TIMED - 20.001, False),
])
def test_a_difference_at_the_limit_passes_and_just_past_it_fails_with_either_figure_the_larger(inputs, bench, passes):
    set_measure(inputs, "tt_025C_3v30", "pwm_rise_minus_fall_ps", f"{bench:.6f}")
    ran = compare(inputs)
    assert verdict(ran) == passes, ran.stdout
    if not passes:
        [failure] = failures(ran)
        assert failure.startswith("fail: pwm at tt_025C_3v30, OpenSTA +27.8 ps") and "20.0 ps apart" in failure


def test_a_swapped_edge_fails(inputs):
    set_measure(inputs, "ss_085C_3v00", "pwm_n_rise_minus_fall_ps", "-47.693")
    ran = compare(inputs)
    assert not verdict(ran)
    assert failures(ran) == ["fail: pwm_n at ss_085C_3v00, OpenSTA +47.7 ps and the bench -47.7 ps are 95.4 ps apart,"
                             " over the limit of 20.0 ps"]


def test_a_distortion_read_at_twice_its_value_fails_on_an_unbalanced_path(inputs):
    report = inputs / "tt_025C_3v30.rpt"
    text = report.read_text()
    text = re.sub(r"^arrival pwm rise \S+$", "arrival pwm rise 1.927429", text, flags=re.MULTILINE)
    report.write_text(text)
    set_measure(inputs, "tt_025C_3v30", "pwm_rise_minus_fall_ps", "141.4")
    ran = compare(inputs)
    assert not verdict(ran)
    assert failures(ran) == ["fail: pwm at tt_025C_3v30, OpenSTA +282.8 ps and the bench +141.4 ps are 141.4 ps apart,"
                             " over the limit of 20.0 ps"]


@pytest.mark.parametrize("edit, message", [
    (lambda inputs: (inputs / "ss_085C_3v00.log").unlink(), "ss_085C_3v00.log is missing"),
    (lambda inputs: (inputs / "tt_025C_3v30.rpt").unlink(), "tt_025C_3v30.rpt is missing"),
    (lambda inputs: set_measure(inputs, "tt_025C_3v30", "pwm_driver_fall", "failed"), "pwm_driver_fall in"),
    (lambda inputs: set_measure(inputs, "tt_025C_3v30", "pwm_n_register_rise", "5.2x-10"), "is not a number"),
    (lambda inputs: (inputs / "tt_025C_3v30.log").write_text(
        (inputs / "tt_025C_3v30.log").read_text().replace("pwm_n_rise_minus_fall_ps", "pwm_n_distortion")),
     "gives no pwm_n_rise_minus_fall_ps"),
    (lambda inputs: (inputs / "ss_085C_3v00.log").write_text(
        (inputs / "ss_085C_3v00.log").read_text() + "pwm_rise_minus_fall_ps = 62.6\n"),
     "gives pwm_rise_minus_fall_ps 2 times"),
    (lambda inputs: (inputs / "ss_085C_3v00.rpt").write_text(
        re.sub(r"^arc pwm fall data pwm_driver .*\n", "", (inputs / "ss_085C_3v00.rpt").read_text(),
               flags=re.MULTILINE)),
     "gives 1 data arcs on the fall path of pwm"),
])
def test_a_missing_or_garbled_input_fails(inputs, edit, message):
    edit(inputs)
    ran = compare(inputs)
    assert not verdict(ran)
    [failure] = failures(ran)
    assert failure.startswith("error: ") and message in failure, failure


def test_limits_without_the_model_error_fail(inputs, tmp_path):
    limits = tmp_path / "limits.sdc"
    limits.write_text(LIMITS.read_text().replace("set pwm_distortion_model_error_ns", "set pwm_model_error_ns"))
    ran = compare(inputs, limits=limits)
    assert not verdict(ran)
    assert failures(ran) == [f"error: {limits} cannot be read: it sets no pwm_distortion_model_error_ns"]
