import re
import shutil
import subprocess

import pytest

from conftest import CASES, files_under, run

CASE = CASES / "liberty" / "small.lib"
CELLS = ["agave_case__aoi21_1", "agave_case__inv_1", "agave_case__nand2_1", "agave_case__tap_1"]


def test_missing_liberty_fails_and_writes_nothing(agave, tmp_path):
    result = run(agave, "verilog", "--lib", "no_such.lib", "--out", "out", cwd=tmp_path)

    assert result.returncode == 1, result.stdout + result.stderr
    assert "no_such.lib: cannot be read" in result.stdout
    assert files_under(tmp_path) == []


def test_truncated_liberty_fails_naming_the_line_and_writes_nothing(agave, tmp_path):
    text = CASE.read_text()
    (tmp_path / "cut.lib").write_text(text[: text.index("cell (agave_case__nand2_1)")])

    result = run(agave, "verilog", "--lib", "cut.lib", "--out", "out", cwd=tmp_path)

    assert result.returncode == 1, result.stdout + result.stderr
    assert "cut.lib:" in result.stdout and "ends inside group library (agave_case)" in result.stdout
    assert files_under(tmp_path) == ["cut.lib"]


@pytest.fixture(scope="module")
def models(agave, tmp_path_factory):
    out = tmp_path_factory.mktemp("verilog")
    result = run(agave, "verilog", "--lib", CASE, "--out", out, cwd=out)
    assert result.returncode == 0, result.stdout + result.stderr
    assert files_under(out) == [f"{name}.v" for name in CELLS]
    return out


@pytest.mark.parametrize("name", CELLS)
def test_iverilog_reads_the_model(models, name):
    assert shutil.which("iverilog"), "iverilog is not on the path"
    result = subprocess.run(["iverilog", "-g2012", "-o", "/dev/null", str(models / f"{name}.v")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0 and result.stderr == "", result.stdout + result.stderr


@pytest.mark.parametrize("name", CELLS)
def test_yosys_reads_the_model(models, name):
    assert shutil.which("yosys"), "yosys is not on the path"
    result = subprocess.run(["yosys", "-q", "-p", f"read_verilog {models / f'{name}.v'}"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0 and "ERROR" not in result.stdout + result.stderr, result.stdout + result.stderr


SAMPLE = CASES / "dfxtp_1_sample.lib"
FLIP_FLOP = "agave__dfxtp_1"


@pytest.fixture(scope="module")
def flip_flop(agave, tmp_path_factory):
    out = tmp_path_factory.mktemp("flip_flop")
    result = run(agave, "verilog", "--lib", SAMPLE, "--out", out, cwd=out)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "agave__dfxtp_1: verilog written, 1 arcs, 4 timing checks" in result.stdout
    assert files_under(out) == [f"{FLIP_FLOP}.v"]
    return out / f"{FLIP_FLOP}.v"


def test_iverilog_reads_the_flip_flop_model(flip_flop):
    assert shutil.which("iverilog"), "iverilog is not on the path"
    result = subprocess.run(["iverilog", "-g2012", "-o", "/dev/null", str(flip_flop)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0 and result.stderr == "", result.stdout + result.stderr


def test_yosys_reads_the_flip_flop_model(flip_flop):
    assert shutil.which("yosys"), "yosys is not on the path"
    for command in [f"read_verilog {flip_flop}", f"read_verilog -lib {flip_flop}"]:
        result = subprocess.run(["yosys", "-q", "-p", command], capture_output=True, text=True, timeout=60)
        assert result.returncode == 0 and "ERROR" not in result.stdout + result.stderr, result.stdout + result.stderr


def simulate(model, folder, steps, flags=("-gspecify",)):
    """Runs steps in a bench around the flip-flop and returns Q at each labelled display."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog or vvp is not on the path"
    bench = folder / "bench.v"
    bench.write_text(
        "`timescale 1ns / 1ps\n"
        "module bench;\n"
        "    reg CLK = 0;\n"
        "    reg D = 0;\n"
        "    wire Q;\n\n"
        f"    {FLIP_FLOP} dut (.Q(Q), .CLK(CLK), .D(D));\n\n"
        "    initial begin\n"
        + "".join(f"        {step}\n" for step in steps)
        + "        $finish;\n"
        "    end\n"
        "endmodule\n"
    )
    program = folder / "bench.vvp"
    built = subprocess.run(["iverilog", "-g2012", *flags, "-o", str(program), str(model), str(bench)],
                           capture_output=True, text=True, timeout=60)
    assert built.returncode == 0, built.stdout + built.stderr
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return dict(re.findall(r"^(\S+) Q=(\S)$", result.stdout, re.M))


def show(label):
    return f'$display("{label} Q=%b", Q);'


@pytest.mark.parametrize("flags", [(), ("-gspecify",)], ids=["functional", "specify"])
def test_the_flip_flop_stores_d_at_the_rising_clock_edge(flip_flop, tmp_path, flags):
    seen = simulate(flip_flop, tmp_path, [
        "#5;", show("before"),
        "D = 1; #5 CLK = 1; #1;", show("first_rise"),
        "#4 D = 0; #1;", show("d_low_while_high"),
        "#4 CLK = 0; #1;", show("clock_fall"),
        "#4 CLK = 1; #1;", show("second_rise"),
    ], flags)

    assert seen == {"before": "x", "first_rise": "1", "d_low_while_high": "1", "clock_fall": "1",
                    "second_rise": "0"}


def test_the_flip_flop_drives_q_after_its_clock_to_q_delays(flip_flop, tmp_path):
    # the model's delays are 0.553 ns for Q rising and 0.476 ns for Q falling
    seen = simulate(flip_flop, tmp_path, [
        "D = 1; #5 CLK = 1;", "#0.52;", show("rise_early"), "#0.06;", show("rise_late"),
        "#5 CLK = 0; D = 0; #5 CLK = 1;", "#0.45;", show("fall_early"), "#0.05;", show("fall_late"),
    ])

    assert seen == {"rise_early": "x", "rise_late": "1", "fall_early": "1", "fall_late": "0"}


@pytest.mark.parametrize("order", ["notifier_alone", "notifier_then_clock", "clock_then_notifier"])
def test_a_toggled_notifier_makes_q_unknown(flip_flop, tmp_path, order):
    # as a simulator does on a violation, x goes to 0 and 0 and 1 to each other
    toggle = "dut.notifier = dut.notifier === 1'b0;"
    event = {"notifier_alone": toggle, "notifier_then_clock": f"{toggle} CLK = 1;",
             "clock_then_notifier": f"CLK = 1; {toggle}"}[order]
    seen = simulate(flip_flop, tmp_path, [
        "D = 1; #5 CLK = 1; #5 CLK = 0; #5;", show("stored"),
        event, "#2;", show("after"),
    ])

    assert seen == {"stored": "1", "after": "x"}


@pytest.mark.xfail(strict=True, reason="Icarus Verilog parses $setup and does not run it, and iverilog -gspecify "
                                       "warns that timing checks are not supported, so no violation reaches the "
                                       "notifier")
def test_a_setup_violation_makes_q_unknown(flip_flop, tmp_path):
    # D rises 0.05 ns before the edge, inside the 0.172 ns setup
    seen = simulate(flip_flop, tmp_path, [
        "#5 CLK = 1; #5 CLK = 0; #5;", show("stored"),
        "D = 1; #0.05 CLK = 1; #2;", show("after"),
    ])

    assert seen == {"stored": "0", "after": "x"}
