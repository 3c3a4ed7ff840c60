import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import ROOT
from test_models import group, numbers, row, table, typed_timing

FLIP_FLOP = "agave__dfxtp_1"
NETLIST = ROOT / "build" / "extracted" / f"{FLIP_FLOP}.spice"
GRID = tomllib.loads((ROOT / "spec" / "characterisation.toml").read_text())
CORNERS = {c["name"]: c for c in tomllib.loads((ROOT / "signoff" / "agave.limits.toml").read_text())["corner"]}

# The step of these runs, which is halved once to show that it resolves the
# capture. Halving it must move the capture's edge by less than EDGE_MOVE_PS.
STEP_PS = 2
EDGE_MOVE_PS = 1

# a share of the step at which a run that ngspice stops for its time step is made again
RETRY_STEP = 0.9

# ngspice processes at a time, each on one thread, for the two cores of CI
WORKERS = 2


def ramp(slew):
    """Rail-to-rail time of the straight ramp of an index slew, in ns."""
    return slew / (GRID["slew_upper_threshold"] - GRID["slew_lower_threshold"])


class Wave:
    """A piecewise-linear source, in ns and volts."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    def swing(self, middle, level, span):
        self.add(middle - span / 2, self.points[-1][1])
        self.add(middle + span / 2, level)

    def add(self, time, level):
        assert time > self.points[-1][0], f"a waveform point at {time} ns does not follow the one before"
        self.points.append((time, level))

    def pulse(self, first, width, span, level):
        """A pulse whose middles are width apart; a narrower pulse turns back before the rail."""
        start = self.points[-1][1]
        if width > span:
            self.swing(first, level, span)
            self.swing(first + width, start, span)
            return
        self.add(first - span / 2, start)
        self.add(first + width / 2, start + (level - start) * 0.5 * (1 + width / span))
        self.add(first + width + span / 2, start)

    def pwl(self):
        text = " ".join(f"{t * 1e-9:.12g} {v:.12g}" for t, v in self.points)
        return f"pwl({text} 1 {self.points[-1][1]:.12g})"


class Capture:
    """The characteriser's stimulus of a flip-flop run: a preamble that stores
    the level opposite to the one to be stored, then the run's own edges."""

    def __init__(self, vdd, stored, clock_stays_high=False):
        self.vdd = vdd
        self.fast = ramp(GRID["slews_ns"][0])
        rise = 0.2 + self.fast / 2
        fall = rise + GRID["preamble_ns"]
        self.clock = Wave(0.0)
        self.data = Wave(0.0 if stored else vdd)
        self.clock.swing(rise, vdd, self.fast)
        if not clock_stays_high:
            self.clock.swing(fall, 0.0, self.fast)
        self.quiet = (rise if clock_stays_high else fall) + self.fast / 2 + GRID["preamble_ns"]
        self.stored = stored
        self.stop = None


def setup_or_hold(vdd, setup, rises, clock_slew, data_slew, offset):
    """A setup or hold run of D rising or falling, D's middle offset ns from
    the clock's, before it for setup and after it for hold."""
    low, high = GRID["constraint_range_ns"]
    clock_ramp, data_ramp = ramp(clock_slew), ramp(data_slew)
    stored = rises if setup else not rises
    c = Capture(vdd, stored)
    if setup:
        edge = c.quiet + max(high + data_ramp / 2, clock_ramp / 2)
        c.data.swing(edge - offset, vdd if rises else 0.0, data_ramp)
        c.stop = edge + max(clock_ramp / 2, -low + data_ramp / 2) + GRID["settle_ns"]
    else:
        settled = c.quiet + c.fast / 2
        c.data.swing(settled, 0.0 if rises else vdd, c.fast)
        edge = settled + c.fast / 2 + 0.2 + max(-low + data_ramp / 2, clock_ramp / 2)
        c.data.swing(edge + offset, vdd if rises else 0.0, data_ramp)
        c.stop = edge + max(clock_ramp / 2, high + data_ramp / 2) + GRID["settle_ns"]
    c.clock.swing(edge, vdd, clock_ramp)
    return c


def pulse_width(vdd, high_pulse, clock_slew, width, stored):
    """A clock pulse of the given width that must store `stored`."""
    clock_ramp = ramp(clock_slew)
    c = Capture(vdd, stored, clock_stays_high=not high_pulse)
    data_edge = c.quiet + c.fast / 2
    c.data.swing(data_edge, vdd if stored else 0.0, c.fast)
    first = data_edge + c.fast / 2 + GRID["constraint_range_ns"][1] + clock_ramp / 2
    c.clock.pulse(first, width, clock_ramp, vdd if high_pulse else 0.0)
    c.stop = first + width + clock_ramp / 2 + GRID["settle_ns"]
    return c


def model_section(process):
    """The lines of the kit's model section, with its includes made absolute,
    which ngspice loads far faster than the same section named by .lib."""
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    library = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    lines, inside = [], False
    for line in library.read_text().splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if not inside:
            inside = keyword == ".lib" and len(words) > 1 and words[1] == process
            continue
        if keyword == ".endl":
            return "\n".join(lines)
        if keyword in (".include", ".inc"):
            path = Path(words[1].strip("\"'"))
            lines.append(f'.include "{path if path.is_absolute() else library.parent / path}"')
        else:
            lines.append(line)
    raise AssertionError(f"{library} has no whole section {process}")


def ports(netlist):
    match = re.search(rf"^\.subckt {FLIP_FLOP} (.*)$", netlist.read_text(), re.M | re.I)
    assert match, f"{netlist} has no subcircuit {FLIP_FLOP}"
    return match.group(1).split()


def stores(capture, corner, step_ps, folder, name):
    """Whether the extracted flip-flop ends the run within 10% of the supply
    of the level that it must store, with Q at the grid's least load."""
    assert NETLIST.is_file(), f"{NETLIST} is missing; make builds it"
    nodes = {"CLK": "clk", "D": "d", "VGND": "0", "VNB": "0", "VPB": "sup", "VPWR": "sup", "Q": "q"}
    deck = folder / f"{name}.sp"

    def run(step):
        deck.write_text("\n".join([
            f"* {name}",
            model_section(corner["process"]),
            f'.include "{NETLIST}"',
            f".temp {corner['temp']}",
            f"vdd sup 0 {corner['vdd']}",
            f"vclk clk 0 {capture.clock.pwl()}",
            f"vd d 0 {capture.data.pwl()}",
            f"xdut {' '.join(nodes[p] for p in ports(NETLIST))} {FLIP_FLOP}",
            f"cload q 0 {GRID['loads_ff'][0]}f",
            ".option method=gear",
            ".control", "set num_threads=1",
            f"tran {step / 10:.6g}p {capture.stop:.9g}n 0 {step:.6g}p",
            "let last = length(time) - 1", "let q_end = v(q)[last]", "let t_end = time[last]",
            'echo "end $&t_end $&q_end"', "quit", ".endc", ".end", ""]))
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                timeout=600, env={**os.environ, "OMP_NUM_THREADS": "1"})
        return result, re.findall(r"^end (\S+) (\S+)$", result.stdout, re.M)

    # At a step of a few picoseconds a time point can fall just short of a
    # waveform corner, and ngspice then stops for its time step, so such a
    # run is made again at a step that puts its time points elsewhere.
    result, found = run(step_ps)
    if "Timestep too small" in result.stdout + result.stderr:
        result, found = run(step_ps * RETRY_STEP)
    assert result.returncode == 0 and len(found) == 1, result.stdout[-3000:] + result.stderr[-3000:]
    end, q = map(float, found[0])
    assert end == pytest.approx(capture.stop * 1e-9, rel=1e-6), f"{name}: the run ended at {end} s"
    return abs(q - (corner["vdd"] if capture.stored else 0.0)) <= 0.1 * corner["vdd"]


def liberty(corner):
    return (ROOT / "lib" / f"agave__{corner}.lib").read_text()


def edge(passes, low, high, halvings):
    """The least offset in [low, high] at which passes holds, to within the
    bracket left after the halvings. It must fail at low and pass at high."""
    assert passes(high), f"the bracket does not pass at {high} ns"
    assert not passes(low), f"the bracket passes at {low} ns"
    for _ in range(halvings):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return low, high


def test_hold_of_d_falling_at_0_4_ns_keeps_the_high_at_its_typical_liberty_entry(tmp_path):
    corner = CORNERS["tt_025C_3v30"]
    vdd = corner["vdd"]
    slews = GRID["constraint_slews_ns"]
    clocks, datas, falls = table(typed_timing(liberty(corner["name"]), FLIP_FLOP, "D", "hold_rising"),
                                 "fall_constraint")
    assert clocks == slews and datas == slews
    entry = falls[slews.index(0.4)][slews.index(0.4)]

    # the edge of capture at the step and at half of it, to 0.6 ps
    def capture_edge(step):
        folder = tmp_path / f"step_{step}"
        folder.mkdir()
        runs = iter(range(100))

        def keeps(offset):
            capture = setup_or_hold(vdd, False, False, 0.4, 0.4, offset)
            return stores(capture, corner, step, folder, f"hold_{next(runs)}")

        return edge(keeps, -0.2, 0.1, 9)

    with ThreadPoolExecutor(WORKERS) as pool:
        coarse, fine = pool.map(capture_edge, (STEP_PS, STEP_PS / 2))
    moved = abs(coarse[1] - fine[1]) * 1e3
    assert moved < EDGE_MOVE_PS, f"halving the step moved the edge by {moved:.2f} ps"

    at_entry = setup_or_hold(vdd, False, False, 0.4, 0.4, entry)
    assert stores(at_entry, corner, STEP_PS / 2, tmp_path, "hold_entry"), (
        f"with D falling {entry * 1e3:.1f} ps after the clock, the table's entry, the flip-flop stores the low; "
        f"it keeps the high from {fine[1] * 1e3:.1f} ps on")


def constraint_entries(corner):
    """Every setup, hold and pulse width entry of the Liberty file as a run
    that must store its level."""
    text = liberty(corner["name"])
    vdd = corner["vdd"]
    slews = GRID["constraint_slews_ns"]
    runs = []
    for kind in ("setup_rising", "hold_rising"):
        timing = typed_timing(text, FLIP_FLOP, "D", kind)
        for rises, name in ((True, "rise_constraint"), (False, "fall_constraint")):
            clocks, datas, values = table(timing, name)
            assert clocks == slews and datas == slews
            for i, clock in enumerate(clocks):
                for k, data in enumerate(datas):
                    label = f"{kind} {name} CLK {clock} D {data} at {values[i][k]} ns"
                    runs.append((label, setup_or_hold(vdd, kind == "setup_rising", rises, clock, data, values[i][k])))
    timing = typed_timing(text, FLIP_FLOP, "CLK", "min_pulse_width")
    for high_pulse, name in ((True, "rise_constraint"), (False, "fall_constraint")):
        index, values = row(timing, name)
        assert index == slews
        for clock, width in zip(index, values):
            for stored in (True, False):
                label = f"min_pulse_width {name} CLK {clock} at {width} ns storing {'high' if stored else 'low'}"
                runs.append((label, pulse_width(vdd, high_pulse, clock, width, stored)))
    return runs


@pytest.mark.parametrize("corner", ["tt_025C_3v30", "ss_085C_3v00"])
def test_the_flip_flop_stores_the_right_level_at_every_constraint_entry(corner, tmp_path):
    def right(numbered):
        n, (label, capture) = numbered
        return None if stores(capture, CORNERS[corner], STEP_PS, tmp_path, f"entry_{n}") else label

    with ThreadPoolExecutor(WORKERS) as pool:
        wrong = [label for label in pool.map(right, enumerate(constraint_entries(CORNERS[corner]))) if label]
    assert not wrong, "the flip-flop stores the wrong level at " + "; ".join(wrong)


HALF_STEP = ROOT / "tests" / "cases" / "constraint_step"


def constraint_tables(text):
    """Index and values of every setup, hold and pulse width table of the flip-flop."""
    tables = {}
    for pin, kind in (("D", "setup_rising"), ("D", "hold_rising"), ("CLK", "min_pulse_width")):
        timing = typed_timing(text, FLIP_FLOP, pin, kind)
        for name in ("rise_constraint", "fall_constraint"):
            body = group(timing, f"{name} (")
            index = re.findall(r'index_\d \("([^"]*)"\)', body)
            values = numbers(re.search(r"values \((.*?)\);", body, re.S).group(1))
            tables[f"{kind} {name}"] = (index, values)
    return tables


@pytest.mark.parametrize("corner", ["tt_025C_3v30", "ss_085C_3v00"])
def test_every_constraint_entry_agrees_with_a_run_at_half_the_step(corner):
    grid = HALF_STEP / "characterisation.toml"
    assert tomllib.loads(grid.read_text()) == {**GRID, "constraint_step_ps": GRID["constraint_step_ps"] / 2}, (
        f"{grid} is not the grid with constraint_step_ps halved; make constraint-step writes it")
    half = (HALF_STEP / f"agave__{corner}.lib").read_text()
    assert half.startswith(f"/* agave__{corner}, written by agave char from {grid.relative_to(ROOT)} */")

    committed, halved = constraint_tables(liberty(corner)), constraint_tables(half)
    apart = []
    for name, (index, values) in committed.items():
        assert halved[name][0] == index and len(halved[name][1]) == len(values) > 0, name
        for k, (value, other) in enumerate(zip(values, halved[name][1])):
            if abs(value - other) * 1e3 >= EDGE_MOVE_PS:
                apart.append(f"{name} entry {k + 1}: {value * 1e3:.1f} ps, {other * 1e3:.1f} ps at half the step")
    assert not apart, "; ".join(apart)
