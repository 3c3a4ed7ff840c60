import os
import re
import subprocess
import tomllib

import pytest

from conftest import ROOT, run

TYPICAL = "tt_025C_3v30"
LIBERTY = ROOT / "lib" / f"agave__{TYPICAL}.lib"

# how far a simulated transition may stray from the table entry at the edge
TRANSITION_TOLERANCE = 0.05


def numbers(text):
    return [float(v) for v in re.split(r"[,\s\\\"]+", text) if v]


def group(text, header):
    """The body of the first group after header, braces balanced."""
    start = text.index(header)
    at = text.index("{", start) + 1
    depth = 1
    for k in range(at, len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return text[at:k]
    raise AssertionError(f"{header} is not closed")


def table(timing, name):
    """index_1, index_2 and values of one table of a timing group."""
    body = group(timing, f"{name} (")
    first = numbers(re.search(r'index_1 \("([^"]*)"\)', body).group(1))
    second = numbers(re.search(r'index_2 \("([^"]*)"\)', body).group(1))
    values = numbers(re.search(r"values \((.*?)\);", body, re.S).group(1))
    assert len(values) == len(first) * len(second), name
    return first, second, [values[i * len(second):(i + 1) * len(second)] for i in range(len(first))]


def default_timing(cell, output, related):
    """The timing group of an arc that carries no when condition."""
    pin = group(group(LIBERTY.read_text(), f'cell ("{cell}")'), f'pin ("{output}")')
    for match in re.finditer(r"timing \(\)", pin):
        body = group(pin[match.start():], "timing ()")
        if f'related_pin : "{related}";' in body and "when :" not in body:
            return body
    raise AssertionError(f"{cell} has no default arc from {related} to {output}")


def corner(name):
    limits = tomllib.loads((ROOT / "signoff" / "agave.limits.toml").read_text())
    found = [c for c in limits["corner"] if c["name"] == name]
    assert len(found) == 1, name
    return found[0]


def simulate(deck, body, label):
    """Runs a deck of the typical corner on one thread and returns the two
    numbers of its one line that starts with label."""
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    typical = corner(TYPICAL)
    deck.write_text(f'{body[0]}\n.lib "{pdk}/sky130A/libs.tech/combined/sky130.lib.spice" {typical["process"]}\n'
                    f".temp {typical['temp']}\n" + "".join(line + "\n" for line in body[1:]) + ".end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                            timeout=300, env={**os.environ, "OMP_NUM_THREADS": "1"})
    found = re.findall(rf"^{label} (\S+) (\S+)$", result.stdout, re.M)
    assert result.returncode == 0 and len(found) == 1, result.stdout + result.stderr
    return tuple(float(v) for v in found[0])


def test_a_verilog_delay_of_nand2_is_the_liberty_entry_that_it_names():
    text = (ROOT / "verilog" / "agave__nand2_1.v").read_text()
    match = re.search(r"\(A => Y\) = \(([\d.e+-]+), ([\d.e+-]+)\);\s*// at ([\d.]+) ns, ([\d.]+) pF", text)
    assert match, "nand2_1 has no A to Y path with its table point"
    rise, fall, slew, load = map(float, match.groups())

    timing = default_timing("agave__nand2_1", "Y", "A")
    slews, loads, rises = table(timing, "cell_rise")
    _, _, falls = table(timing, "cell_fall")
    i, j = slews.index(slew), loads.index(load)

    assert rise == pytest.approx(rises[i][j], rel=1e-6)
    assert fall == pytest.approx(falls[i][j], rel=1e-6)
    # rise and fall differ by more than the match allows, so a swap fails
    assert abs(rises[i][j] - falls[i][j]) > 0.05 * max(rises[i][j], falls[i][j])


def test_transitions_of_nand2_at_its_max_capacitance_agree_with_a_simulation(tmp_path):
    netlist = ROOT / "build" / "extracted" / "agave__nand2_1.spice"
    assert netlist.is_file(), f"{netlist} is missing; make builds it"
    vdd = corner(TYPICAL)["vdd"]

    pin = group(group(LIBERTY.read_text(), 'cell ("agave__nand2_1")'), 'pin ("Y")')
    load = float(re.search(r"max_capacitance : ([\d.e+-]+);", pin).group(1))
    timing = default_timing("agave__nand2_1", "Y", "A")
    slews, loads, rises = table(timing, "rise_transition")
    _, _, falls = table(timing, "fall_transition")
    assert loads[-1] == load
    ramp = slews[0] / 0.6

    rise, fall = simulate(tmp_path / "max_capacitance.sp", [
        "* nand2_1 at its max_capacitance",
        f".include {netlist}",
        f"vpwr vpwr 0 {vdd}",
        f"va a 0 pulse(0 {vdd} 1n {ramp}n {ramp}n 10n 22n)",
        "xdut a vpwr 0 0 vpwr vpwr y agave__nand2_1",
        f"cload y 0 {load}p",
        ".control", "set num_threads=1", "tran 2p 24n",
        f"meas tran fall trig v(y) val={0.8 * vdd} fall=1 targ v(y) val={0.2 * vdd} fall=1",
        f"meas tran rise trig v(y) val={0.2 * vdd} rise=1 targ v(y) val={0.8 * vdd} rise=1",
        'echo "transitions $&rise $&fall"', "quit", ".endc"], "transitions")
    rise, fall = rise * 1e9, fall * 1e9

    assert rise == pytest.approx(rises[0][-1], rel=TRANSITION_TOLERANCE)
    assert fall == pytest.approx(falls[0][-1], rel=TRANSITION_TOLERANCE)
    # rise and fall differ by more than the match allows, so a swap fails
    assert abs(rises[0][-1] - falls[0][-1]) > 2 * TRANSITION_TOLERANCE * max(rises[0][-1], falls[0][-1])


SAMPLE = ROOT / "tests" / "cases" / "dfxtp_1_sample.lib"
FLIP_FLOP = "agave__dfxtp_1"
NUMBER = r"(-?[\d.]+(?:e[+-]?\d+)?)"


def typed_timing(text, cell, pin, timing_type):
    """The one timing group of a pin with this timing_type."""
    body = group(group(text, f'cell ("{cell}")'), f'pin ("{pin}")')
    found = []
    for match in re.finditer(r"timing \(\)", body):
        timing = group(body[match.start():], "timing ()")
        if f"timing_type : {timing_type};" in timing:
            found.append(timing)
    assert len(found) == 1, f"{cell} pin {pin} has {len(found)} {timing_type} groups"
    return found[0]


def row(timing, name):
    """index_1 and values of a table of one variable."""
    body = group(timing, f"{name} (")
    index = numbers(re.search(r'index_1 \("([^"]*)"\)', body).group(1))
    values = numbers(re.search(r"values \((.*?)\);", body, re.S).group(1))
    assert len(values) == len(index), name
    return index, values


def differ(a, b):
    """True when a and b differ by more than the match of a value allows."""
    return abs(a - b) > 1e-4 * max(abs(a), abs(b))


def check_flip_flop_model(liberty, model):
    """Finds the Liberty entry that each delay and check of the model names."""
    text = liberty.read_text()
    verilog = model.read_text()
    # the constraint tables are indexed by the clock's transition first
    assert "variable_1 : related_pin_transition;" in group(text, 'lu_table_template ("constraint_template")')

    match = re.search(rf"\(posedge CLK => \(Q \+: D\)\) = \({NUMBER}, {NUMBER}\);  // at {NUMBER} ns, {NUMBER} pF\n",
                      verilog)
    assert match, "the model has no CLK to Q path with its table point"
    rise, fall, slew, load = map(float, match.groups())
    timing = typed_timing(text, FLIP_FLOP, "Q", "rising_edge")
    slews, loads, rises = table(timing, "cell_rise")
    _, _, falls = table(timing, "cell_fall")
    i, j = slews.index(slew), loads.index(load)
    assert rise == pytest.approx(rises[i][j], rel=1e-6)
    assert fall == pytest.approx(falls[i][j], rel=1e-6)
    assert differ(rises[i][j], falls[i][j]), "rise and fall are equal, so a swap would pass"

    limits = {}
    for name, start, timing_type in [("setup", r"\$setup\(D, posedge CLK, ", "setup_rising"),
                                     ("hold", r"\$hold\(posedge CLK, D, ", "hold_rising")]:
        match = re.search(start + rf"{NUMBER}, notifier\);  // the larger of D rising and falling, "
                          rf"at CLK {NUMBER} ns, D {NUMBER} ns(?:, whose {NUMBER} ns is written as 0)?\n", verilog)
        assert match, f"the model has no {name} check with its table point"
        value, clock, data = map(float, match.groups()[:3])
        timing = typed_timing(text, FLIP_FLOP, "D", timing_type)
        clocks, datas, rises = table(timing, "rise_constraint")
        _, _, falls = table(timing, "fall_constraint")
        i, j = clocks.index(clock), datas.index(data)
        larger = max(rises[i][j], falls[i][j])
        assert value == pytest.approx(max(larger, 0), rel=1e-6), name
        if larger < 0:
            assert float(match.group(4)) == pytest.approx(larger, rel=1e-6), name
        else:
            assert match.group(4) is None, name
        assert differ(rises[i][j], falls[i][j]), f"{name} is equal for D rising and falling"
        limits[name] = larger
    assert differ(limits["setup"], limits["hold"]), "setup and hold are equal, so a swap would pass"

    widths = {}
    for edge, name in [("posedge", "rise_constraint"), ("negedge", "fall_constraint")]:
        match = re.search(rf"\$width\({edge} CLK, {NUMBER}, 0, notifier\);  // at CLK {NUMBER} ns\n", verilog)
        assert match, f"the model has no {edge} width check with its table point"
        value, clock = map(float, match.groups())
        index, values = row(typed_timing(text, FLIP_FLOP, "CLK", "min_pulse_width"), name)
        widths[edge] = values[index.index(clock)]
        assert value == pytest.approx(widths[edge], rel=1e-6), edge
    assert differ(widths["posedge"], widths["negedge"]), "the high and low widths are equal"


def test_each_timing_value_of_the_sample_dfxtp_1_model_is_the_liberty_entry_that_it_names(agave, tmp_path):
    result = run(agave, "verilog", "--lib", SAMPLE, "--out", tmp_path, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr

    check_flip_flop_model(SAMPLE, tmp_path / f"{FLIP_FLOP}.v")


def test_each_timing_value_of_the_committed_dfxtp_1_model_is_the_liberty_entry_that_it_names():
    check_flip_flop_model(LIBERTY, ROOT / "verilog" / f"{FLIP_FLOP}.v")


# how far the clock pin's energy from a clock running for several cycles may
# stray from the Liberty entry, tight enough to catch a factor of 2
CLOCK_ENERGY_TOLERANCE = 0.1


def pin_power(text, cell, pin, when):
    """index_1, rise and fall values of an input pin's internal_power group."""
    body = group(group(text, f'cell ("{cell}")'), f'pin ("{pin}")')
    for match in re.finditer(r"internal_power \(\)", body):
        power = group(body[match.start():], "internal_power ()")
        if f'when : "{when}";' in power:
            index, rises = row(power, "rise_power")
            _, falls = row(power, "fall_power")
            return index, rises, falls
    raise AssertionError(f"{cell} pin {pin} has no internal_power when {when}")


def test_clock_energy_of_dfxtp_1_with_d_stable_agrees_with_a_running_clock(tmp_path):
    netlist = ROOT / "build" / "extracted" / f"{FLIP_FLOP}.spice"
    assert netlist.is_file(), f"{netlist} is missing; make builds it"
    vdd = corner(TYPICAL)["vdd"]

    index, rises, falls = pin_power(LIBERTY.read_text(), FLIP_FLOP, "CLK", "!D&!Q")
    k = len(index) // 2
    ramp = index[k] / 0.6
    table = (rises[k] + falls[k]) * 1e3

    # D is held low, so Q stays low from the first clock edge on, and the
    # energy of cycles 3 to 6 is read from the supply
    period = 10
    energy, highest = simulate(tmp_path / "clock_energy.sp", [
        "* dfxtp_1 with a running clock and D held low",
        f".include {netlist}",
        f"vpwr vpwr 0 {vdd}",
        f"vclk clk 0 pulse(0 {vdd} 1n {ramp}n {ramp}n {period / 2 - ramp}n {period}n)",
        f"xdut clk 0 0 0 vpwr vpwr q {FLIP_FLOP}",
        "cload q 0 1f",
        ".option method=gear",
        ".control", "set num_threads=1", f"tran 2p {6 * period + 1}n 0 20p",
        f"let supply = -{vdd} * vpwr#branch",
        f"meas tran energy integ supply from={2 * period + 1}n to={6 * period + 1}n",
        f"meas tran low max v(q) from={2 * period}n to={6 * period + 1}n",
        'echo "cycle $&energy $&low"', "quit", ".endc"], "cycle")
    assert highest < 0.1 * vdd, "Q did not stay low"

    per_cycle = energy / 4 * 1e15
    assert per_cycle == pytest.approx(table, rel=CLOCK_ENERGY_TOLERANCE)
