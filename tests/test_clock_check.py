import re
import shutil

import pytest

from conftest import CASES, ROOT, judge_failures as failures, judged, tcl_judge

SCRIPT = ROOT / "scripts" / "clock_check.tcl"
LIMITS = ROOT / "block" / "pwm" / "limits.sdc"
BENCH = ROOT / "benches" / "dcd.sp"
CORNERS = ["tt_025C_3v30", "ss_085C_3v00"]
OUTPUTS = ["pwm", "pwm_n"]


@pytest.fixture
def reports(tmp_path):
    folder = tmp_path / "reports"
    folder.mkdir()
    for corner in CORNERS:
        shutil.copy(CASES / "clock" / f"{corner}.rpt", folder / f"{corner}.rpt")
    return folder


def check(reports, limits=LIMITS, bench=BENCH, corners=CORNERS):
    return tcl_judge(SCRIPT, "--limits", limits, "--bench", bench, "--outputs", " ".join(OUTPUTS),
                     "--corners", " ".join(corners), "--reports", reports)


def verdict(ran):
    return judged(ran, "clock check")


def rewrite(reports, corner, edit):
    path = reports / f"{corner}.rpt"
    path.write_text(edit(path.read_text()))


def set_line(pattern, line):
    def edit(text):
        changed, count = re.subn(pattern, line, text, count=1, flags=re.MULTILINE)
        assert count == 1, f"{pattern} is not in the report"
        return changed
    return edit


def set_sinks(latencies):
    def edit(text):
        kept = [line for line in text.splitlines() if not line.startswith("sink ")]
        sinks = [f"sink register_{index}/CLK {latency:.6f}" for index, latency in enumerate(latencies)]
        return "\n".join(kept[:1] + sinks + kept[1:]) + "\n"
    return edit


def set_arrivals(output, rise, fall):
    def edit(text):
        text = set_line(rf"^arrival {output} rise \S+$", f"arrival {output} rise {rise:.6f}")(text)
        return set_line(rf"^arrival {output} fall \S+$", f"arrival {output} fall {fall:.6f}")(text)
    return edit


def test_the_routed_block_reports_pass():
    ran = check(CASES / "clock")
    assert verdict(ran), ran.stdout
    assert "pwm path agave__clkbuf_4 agave__dfxtp_1 agave__clkbuf_4" in ran.stdout


@pytest.mark.parametrize("latest, passes", [(0.750000, True), (0.750001, False)])
def test_skew_at_its_limit_passes_and_just_past_it_fails(reports, latest, passes):
    rewrite(reports, "ss_085C_3v00", set_sinks([0.700000, 0.725000, latest]))
    ran = check(reports)
    assert verdict(ran) == passes, ran.stdout
    if not passes:
        assert failures(ran) == ["fail: clock skew of 0.050001 ns at ss_085C_3v00 is over its limit of 0.050000 ns,"
                                 " from register_0/CLK to register_2/CLK"]


@pytest.mark.parametrize("latencies", [[0.700000, 0.790000, 0.720000], [0.790000, 0.720000, 0.700000]])
def test_skew_is_the_spread_whichever_order_the_pins_come_in(reports, latencies):
    rewrite(reports, "tt_025C_3v30", set_sinks(latencies))
    ran = check(reports)
    assert not verdict(ran)
    [failure] = failures(ran)
    assert failure.startswith("fail: clock skew of 0.090000 ns at tt_025C_3v30")
    late = latencies.index(0.790000)
    early = latencies.index(0.700000)
    assert failure.endswith(f"from register_{early}/CLK to register_{late}/CLK")


@pytest.mark.parametrize("rise, fall, passes", [
    (1.800000, 1.700000, True),
    (1.800001, 1.700000, False),
    (1.700000, 1.800000, True),
    (1.700000, 1.800001, False),
])
def test_distortion_at_its_limit_passes_and_just_past_it_fails_for_a_late_rise_and_a_late_fall(
        reports, rise, fall, passes):
    rewrite(reports, "tt_025C_3v30", set_arrivals("pwm", rise, fall))
    ran = check(reports)
    assert verdict(ran) == passes, ran.stdout
    if not passes:
        signed = "+0.100001" if rise > fall else "-0.100001"
        assert failures(ran) == [f"fail: distortion of pwm, {signed} ns at tt_025C_3v30, is over its limit of 0.100000 ns"]


@pytest.mark.parametrize("worse", OUTPUTS)
def test_each_output_is_judged_when_it_is_the_worse(reports, worse):
    better = [output for output in OUTPUTS if output != worse][0]
    rewrite(reports, "ss_085C_3v00", set_arrivals(worse, 2.000000, 2.150000))
    rewrite(reports, "ss_085C_3v00", set_arrivals(better, 2.050000, 2.000000))
    ran = check(reports)
    assert not verdict(ran)
    assert failures(ran) == [f"fail: distortion of {worse}, -0.150000 ns at ss_085C_3v00, is over its limit of 0.100000 ns"]


def test_a_missing_corner_fails(reports):
    (reports / "ss_085C_3v00.rpt").unlink()
    ran = check(reports)
    assert not verdict(ran)
    assert failures(ran) == [f"error: {reports / 'ss_085C_3v00.rpt'} is missing"]


def test_a_report_of_the_wrong_corner_fails(reports):
    rewrite(reports, "ss_085C_3v00", set_line(r"^corner \S+$", "corner tt_025C_3v30"))
    ran = check(reports)
    assert not verdict(ran)
    assert "is of corner tt_025C_3v30, not ss_085C_3v00" in failures(ran)[0]


@pytest.mark.parametrize("edit, message", [
    (set_line(r"^arrival pwm fall \S+$", "arrival pwm fall 2.28x"), "line 10 of"),
    (set_line(r"^arc pwm rise data pwm_driver .*$", "arc pwm rise data pwm_driver agave__clkbuf_4"), "cannot be parsed"),
    (set_line(r"^sink count\[1\]\S* ", "sink count[0]$_SDFF_PP0_/CLK "), "a second time"),
    (set_line(r"^end$", ""), "has no end line"),
    (set_line(r"^end$", "end\nsink late/CLK 0.9"), "follows the end line"),
    (set_line(r"^arrival pwm_n fall \S+\n(arc pwm_n fall .*\n)*", ""), "gives no fall arrival of pwm_n"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("sink ")) + "\n",
     "gives no register clock pin"),
    (lambda text: "", "is empty"),
])
def test_a_garbled_or_short_report_fails(reports, edit, message):
    rewrite(reports, "ss_085C_3v00", edit)
    ran = check(reports)
    assert not verdict(ran)
    [failure] = failures(ran)
    assert failure.startswith("error: ") and message in failure, failure


def test_a_cell_added_to_an_output_path_fails(reports):
    added = ("arc pwm fall data pwm_q$_DFF_P_ agave__dfxtp_1 0.533000\n"
             "arc pwm fall data output_buffer agave__buf_2 0.210000\n")
    rewrite(reports, "tt_025C_3v30", set_line(r"^arc pwm fall data pwm_q\S* .*\n", added))
    ran = check(reports)
    assert not verdict(ran)
    assert failures(ran) == ["fail: the cells on the fall path of pwm at tt_025C_3v30, agave__clkbuf_4 agave__dfxtp_1"
                             " agave__buf_2 agave__clkbuf_4, differ from the distortion bench's, agave__clkbuf_4"
                             " agave__dfxtp_1 agave__clkbuf_4"]


def test_a_path_without_its_clock_buffer_fails(reports):
    rewrite(reports, "tt_025C_3v30", lambda text: re.sub(r"^arc pwm_n rise clock .*\n", "", text, flags=re.MULTILINE))
    ran = check(reports)
    assert not verdict(ran)
    assert failures(ran) == ["fail: the cells on the rise path of pwm_n at tt_025C_3v30, agave__dfxtp_1 agave__clkbuf_4,"
                             " differ from the distortion bench's, agave__clkbuf_4 agave__dfxtp_1 agave__clkbuf_4"]


def test_a_bench_with_a_cell_added_to_an_output_path_fails(reports, tmp_path):
    bench = tmp_path / "dcd.sp"
    text = BENCH.read_text()
    text = text.replace("xpwm_driver pwm_q vgnd", "xpwm_buffer pwm_q vgnd vgnd vpwr vpwr pwm_b agave__buf_2\n"
                        "xpwm_driver pwm_b vgnd", 1)
    bench.write_text(text)
    ran = check(reports, bench=bench)
    assert not verdict(ran)
    assert len(failures(ran)) == 4
    assert all("differ from the distortion bench's, agave__clkbuf_4 agave__dfxtp_1 agave__buf_2 agave__clkbuf_4"
               in failure for failure in failures(ran))


@pytest.mark.parametrize("load", ["40f", "0.0501p"])
def test_a_bench_whose_port_load_differs_from_the_limits_fails(reports, tmp_path, load):
    bench = tmp_path / "dcd.sp"
    bench.write_text(BENCH.read_text().replace(".param port_load = 50f", f".param port_load = {load}", 1))
    ran = check(reports, bench=bench)
    assert not verdict(ran)
    assert [failure for failure in failures(ran) if "port load" in failure] == [
        f"fail: the bench loads pwm with {float(load[:-1]) * (1e-15 if load.endswith('f') else 1e-12):.6g} F,"
        " not the limits' port load of 5e-14 F",
        f"fail: the bench loads pwm_n with {float(load[:-1]) * (1e-15 if load.endswith('f') else 1e-12):.6g} F,"
        " not the limits' port load of 5e-14 F"]


def test_a_missing_bench_fails(reports, tmp_path):
    ran = check(reports, bench=tmp_path / "dcd.sp")
    assert not verdict(ran)
    assert failures(ran) == [f"error: {tmp_path / 'dcd.sp'} is missing"]


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    ("set pwm_clock_skew_limit_ns 0.050\nset pwm_output_load_pf 0.050\n", "sets no pwm_duty_distortion_limit_ns"),
    ("set pwm_clock_skew_limit_ns 0.05O\nset pwm_duty_distortion_limit_ns 0.1\nset pwm_output_load_pf 0.05\n",
     "is not a number"),
    ("set pwm_clock_skew_limit_ns {0.050\n", "cannot be read"),
])
def test_a_missing_or_garbled_limits_file_fails(reports, tmp_path, text, message):
    limits = tmp_path / "limits.sdc"
    if text is not None:
        limits.write_text(text)
    ran = check(reports, limits=limits)
    assert not verdict(ran)
    [failure] = failures(ran)
    assert failure.startswith("error: ") and message in failure, failure


def test_a_bench_whose_port_load_is_not_a_number_fails(reports, tmp_path):
    bench = tmp_path / "dcd.sp"
    bench.write_text(BENCH.read_text().replace(".param port_load = 50f", ".param port_load = fifty", 1))
    ran = check(reports, bench=bench)
    assert not verdict(ran)
    assert failures(ran) == [f"error: the value of cpwm in {bench} is not a SPICE number: 'fifty'"]
