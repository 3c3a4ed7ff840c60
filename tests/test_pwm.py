import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT
from netlist import NetlistError, foreign_instances, library_cells, output_stage, read_instances

BLOCK = ROOT / "block" / "pwm"
BENCH = BLOCK / "pwm_tb.v"
RTL = BLOCK / "pwm.v"
RESULTS = ROOT / "build" / "block" / "pwm" / "results" / "agave" / "pwm" / "base"
FINAL = RESULTS / "6_final.v"
SYNTHESISED = RESULTS / "1_2_yosys.v"
MODELS = sorted((ROOT / "verilog").glob("agave__*.v"))
CONFIGURATION = ROOT / "signoff" / "agave.toml"
PWM_CASES = CASES / "pwm"

DUTY_CHECKS = ["duty 1", "duty 127", "duty 254", "duty 255", "duty 0"]
CHANGE_CHECKS = ["change 127 to 254", "change 254 to 1"]
CHECKS = ["reset", *DUTY_CHECKS, *CHANGE_CHECKS, "complement"]

# Icarus applies the models' path delays under -gspecify and warns once for
# each timing check of dfxtp_1 that it leaves out. Any other message fails.
LEFT_OUT = "warning: Timing checks are not supported."


def simulate(design, tmp_path, *options):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on the path"
    assert MODELS, "verilog/ holds no cell models"
    for path in design:
        assert path.is_file(), f"{path} is missing"

    image = tmp_path / "pwm_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-gspecify", "-s", "pwm_tb", "-o", str(image), *options,
                               str(BENCH), *map(str, design), *map(str, MODELS)],
                              capture_output=True, text=True, timeout=120)
    messages = [line for line in (compiled.stdout + compiled.stderr).splitlines() if not line.endswith(LEFT_OUT)]
    assert compiled.returncode == 0 and messages == [], compiled.stdout + compiled.stderr

    return subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)


def outcome(ran):
    """The verdict of each check line and the final line."""
    lines = ran.stdout.splitlines()
    checks = {}
    for line in lines:
        match = re.match(r"(pass|fail) ([^:]+):", line)
        if match:
            assert match.group(2) not in checks, ran.stdout
            checks[match.group(2)] = match.group(1)
    finals = [line for line in lines if re.fullmatch(r"PASS|FAIL [0-9]+", line)]
    assert len(finals) == 1, ran.stdout + ran.stderr
    return checks, finals[0]


def assert_passes(ran):
    checks, final = outcome(ran)
    assert list(checks) == CHECKS, ran.stdout
    assert set(checks.values()) == {"pass"}, ran.stdout
    assert final == "PASS" and ran.stdout.splitlines()[-1] == "PASS", ran.stdout
    assert ran.returncode == 0, ran.stdout + ran.stderr


def failed_checks(ran):
    checks, final = outcome(ran)
    failed = [name for name, verdict in checks.items() if verdict == "fail"]
    assert final == f"FAIL {len(failed)}" and failed, ran.stdout
    assert ran.returncode != 0, ran.stdout + ran.stderr
    return failed


def patched_rtl(tmp_path, patch):
    copy = tmp_path / "pwm.v"
    shutil.copy(RTL, copy)
    applied = subprocess.run(["patch", "--batch", "--fuzz=0", "--no-backup-if-mismatch", "-i", str(PWM_CASES / patch),
                              str(copy)], capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert copy.read_text() != RTL.read_text()
    return copy


def test_bench_clock_is_the_specified_period():
    specified = re.search(r"set pwm_clock_period_ns ([0-9.]+)", (BLOCK / "limits.sdc").read_text())
    bench = re.search(r"parameter real CLOCK_PERIOD_NS = ([0-9.]+);", BENCH.read_text())
    assert specified and bench
    assert float(bench.group(1)) == float(specified.group(1))


def test_rtl_passes_the_bench(tmp_path):
    assert_passes(simulate([RTL], tmp_path))


def test_final_netlist_passes_the_bench(tmp_path):
    assert_passes(simulate([FINAL], tmp_path))


def test_bench_fails_a_compare_off_by_one(tmp_path):
    failed = failed_checks(simulate([patched_rtl(tmp_path, "compare_off_by_one.patch")], tmp_path))
    assert set(DUTY_CHECKS) <= set(failed)


def test_bench_fails_a_duty_register_that_loads_at_once(tmp_path):
    failed = failed_checks(simulate([patched_rtl(tmp_path, "duty_load_at_once.patch")], tmp_path))
    assert failed == CHANGE_CHECKS


def test_bench_fails_a_run_cut_short_by_its_clock_bound(tmp_path):
    failed = failed_checks(simulate([RTL], tmp_path, "-Ppwm_tb.CLOCK_LIMIT=300"))
    assert failed == ["bound"]


@pytest.mark.parametrize("netlist", [SYNTHESISED, FINAL], ids=["synthesised", "final"])
def test_netlist_holds_library_cells_only(netlist):
    instances = read_instances(netlist)
    assert instances, f"{netlist} has no instances"
    assert foreign_instances(instances, library_cells(CONFIGURATION)) == []


@pytest.mark.parametrize("port", ["pwm", "pwm_n"])
def test_output_port_is_driven_by_its_driver_straight_from_its_register(port):
    stage = output_stage(read_instances(FINAL), port)
    assert stage == ("agave__clkbuf_4", f"{port}_driver", "agave__dfxtp_1", "Q")


def test_output_stage_names_a_buffer_before_the_port():
    stage = output_stage(read_instances(PWM_CASES / "buffered_output.v"), "pwm")
    assert stage == ("agave__buf_2", "output1", "agave__clkbuf_4", "X")


def test_output_stage_refuses_a_register_with_a_second_load():
    with pytest.raises(NetlistError, match="net pwm_q into pwm_driver joins 2 other cell pins"):
        output_stage(read_instances(PWM_CASES / "shared_register.v"), "pwm")


def test_output_stage_refuses_a_net_that_joins_no_cell():
    with pytest.raises(NetlistError, match=r"port held\[1\] joins 0 cell pins"):
        output_stage(read_instances(PWM_CASES / "clean.v"), "held[1]")


def test_output_stage_follows_a_bit_of_a_bus():
    stage = output_stage(read_instances(PWM_CASES / "clean.v"), "q")
    assert stage == ("agave__buf_2", "_3_", "agave__dfxtp_1", "Q")


def test_cell_check_reports_a_foreign_cell():
    foreign = foreign_instances(read_instances(PWM_CASES / "nokit_cell.v"), library_cells(CONFIGURATION))
    assert [(instance.cell, instance.name, instance.line) for instance in foreign] == [("nokit__inv_1", "_1_", 11)]


def test_cell_check_passes_a_clean_netlist():
    instances = read_instances(PWM_CASES / "clean.v")
    assert [instance.cell for instance in instances] == ["agave__inv_2", "agave__dfxtp_1", "agave__buf_2"]
    assert foreign_instances(instances, library_cells(CONFIGURATION)) == []


def test_garbled_netlist_line_raises():
    with pytest.raises(NetlistError, match=r"garbled\.v:10: parenthesis is not closed"):
        read_instances(PWM_CASES / "garbled.v")


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_instances(tmp_path / "no_such.v")


def test_missing_library_list_raises():
    with pytest.raises(NetlistError, match="cells is missing"):
        library_cells(PWM_CASES / "no_cells.toml")


def test_netlist_run_fails_on_a_missing_netlist(tmp_path):
    with pytest.raises(AssertionError, match="6_final.v is missing"):
        simulate([tmp_path / "6_final.v"], tmp_path)
