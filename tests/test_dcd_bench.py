import re
import shutil
import subprocess

import pytest

from conftest import ROOT

BENCH = ROOT / "benches" / "dcd.sp"
VDD = 3.3

# The clock crosses 50% at 21.05 ns and 41.05 ns, and every arc below is
# taken from those crossings.
SECOND_EDGE = 21.05
THIRD_EDGE = 41.05


def step(name, rises_at, falls_at, starts_high=False):
    """A source whose waveform crosses 50% at the given times, in ns, with 20 ps ramps."""
    points = [(0.0, VDD if starts_high else 0.0)]
    for at in sorted(t for t in (rises_at, falls_at) if t is not None):
        level = VDD if at == rises_at else 0.0
        points += [(at - 0.01, VDD - level), (at + 0.01, level)]
    wave = " ".join(f"{t:.3f}n {v}" for t, v in points)
    return f"v{name} {name} 0 pwl({wave})"


def measured(tmp_path, pwm_rise_ps, pwm_fall_ps, pwm_n_rise_ps, pwm_n_fall_ps):
    """The bench's own measures, run on set edges in place of its cells."""
    text = BENCH.read_text()
    kept = [line for line in text.splitlines()
            if line.startswith((".param", ".tran", ".meas", "vclock")) or line == ".end"]
    assert kept[-1] == ".end" and any(line.startswith(".meas tran distortion_ps") for line in kept)

    # Each register switches 500 ps after the clock buffer, which switches 300 ps after the clock.
    leaf = [f"vclock_leaf clock_leaf 0 pulse(0 {VDD} 1.3n 0.1n 0.1n 9.9n 20n)"]
    edges = [
        step("pwm_q", SECOND_EDGE + 0.8, THIRD_EDGE + 0.8),
        step("pwm", SECOND_EDGE + pwm_rise_ps / 1000, THIRD_EDGE + pwm_fall_ps / 1000),
        step("pwm_n_q", THIRD_EDGE + 0.8, SECOND_EDGE + 0.8, starts_high=True),
        step("pwm_n", THIRD_EDGE + pwm_n_rise_ps / 1000, SECOND_EDGE + pwm_n_fall_ps / 1000, starts_high=True),
    ]
    deck = tmp_path / "dcd_edges.sp"
    deck.write_text("\n".join(["* dcd measures on set edges", f".param vdd={VDD}", *leaf, *edges, *kept]) + "\n")

    assert shutil.which("ngspice"), "ngspice is not installed"
    ran = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60,
                         env={"PATH": "/usr/local/bin:/usr/bin:/bin", "OMP_NUM_THREADS": "1"})
    assert ran.returncode == 0, ran.stdout + ran.stderr
    values = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", ran.stdout, flags=re.MULTILINE):
        values[name] = float(value)
    return values


@pytest.mark.parametrize("late", ["pwm", "pwm_n"])
@pytest.mark.parametrize("worse, other", [("fall", "rise"), ("rise", "fall")])
def test_the_worse_edge_of_one_output_outweighs_the_other_edge_of_the_other(tmp_path, late, worse, other):
    """One output 130 ps late on one edge, the other 40 ps late on the other edge."""
    arrivals = {late: {worse: 1430.0, other: 1300.0}}
    early = "pwm_n" if late == "pwm" else "pwm"
    arrivals[early] = {other: 1340.0, worse: 1300.0}
    values = measured(tmp_path, arrivals["pwm"]["rise"], arrivals["pwm"]["fall"],
                      arrivals["pwm_n"]["rise"], arrivals["pwm_n"]["fall"])
    sign = 1 if worse == "rise" else -1
    assert values[f"{late}_rise_minus_fall_ps"] == pytest.approx(130.0 * sign, abs=0.5)
    assert values[f"{early}_rise_minus_fall_ps"] == pytest.approx(-40.0 * sign, abs=0.5)
    assert values["distortion_ps"] == pytest.approx(130.0, abs=0.5)


def test_the_arcs_add_up_to_the_arrival(tmp_path):
    values = measured(tmp_path, 1250.0, 1210.0, 1260.0, 1200.0)
    assert values["pwm_rise_ps"] == pytest.approx(1250.0, abs=0.5)
    assert values["pwm_n_fall_ps"] == pytest.approx(1200.0, abs=0.5)
    assert values["clock_buffer_rise"] * 1e12 == pytest.approx(300.0, abs=0.5)
    assert values["pwm_register_rise"] * 1e12 == pytest.approx(500.0, abs=0.5)
    parts = values["clock_buffer_rise"] + values["pwm_register_fall"] + values["pwm_driver_fall"]
    assert parts * 1e12 == pytest.approx(values["pwm_fall_ps"], abs=0.5)
