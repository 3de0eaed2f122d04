import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("encoder_flow", Path(__file__).parent.parent / "benches/encoder_flow.py")
encoder_flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(encoder_flow)

PATH = """Startpoint: r1 (rising edge-triggered flip-flop clocked by clk)
Endpoint: y (output port clocked by lanes)
      Delay        Time   Description
-----------------------------------------------------------------
   0.000000    0.000000   clock clk (rise edge)
   0.300000    0.300000   clock network delay (propagated)
   0.000000    0.300000 ^ r1/CLK (sg13g2_dfrbpq_1)
   {q:.6f}    0.600000 ^ r1/Q (sg13g2_dfrbpq_1)
   {a:.6f}    0.800000 v u1/Y (sg13g2_nand2_1)
   0.001000    0.801000 v y (out)
               0.801000   data arrival time
"""


def path(scale):
    return PATH.format(q=0.3 * scale, a=0.2 * scale)


def log(late, early):
    return (f"== plain setup y\n{path(1)}== plain hold y\n{path(1)}"
            f"== derated setup y\n{path(late)}== derated hold y\n{path(early)}== end\n")


def test_cell_delays_of_a_path():
    assert encoder_flow.path_delays(path(1), "setup") == pytest.approx(0.5)


def test_derate_from_paths_timed_with_and_without():
    assert encoder_flow.applied_derate(log(1.05, 0.95)) == pytest.approx(5.0)


def test_smaller_derate_wins_in_either_order():
    assert encoder_flow.applied_derate(log(1.05, 0.97)) == pytest.approx(3.0)
    assert encoder_flow.applied_derate(log(1.03, 0.95)) == pytest.approx(3.0)


def test_no_derate_reads_zero():
    assert encoder_flow.applied_derate(log(1.0, 1.0)) == pytest.approx(0.0)


def test_missing_section_fails():
    with pytest.raises(SystemExit):
        encoder_flow.section("== setup\nworst slack max 0.1\n== end\n", "hold")


def test_path_without_pins_fails():
    with pytest.raises(SystemExit):
        encoder_flow.path_delays("no path found\n", "setup")


def test_figure_must_match_once():
    assert encoder_flow.one(r"^worst slack max (\S+)", "worst slack max -0.25\n", "slack") == -0.25
    with pytest.raises(SystemExit):
        encoder_flow.one(r"^worst slack max (\S+)", "worst slack min 0.1\n", "slack")
    with pytest.raises(SystemExit):
        encoder_flow.one(r"^worst slack max (\S+)", "worst slack max 0.1\nworst slack max 0.2\n", "slack")


def corners(slow, fast):
    base = {"period": 1.25, "derate": 5.0, "electrical": 0}
    return {"slow": dict(base, setup=slow[0], hold=slow[1]), "fast": dict(base, setup=fast[0], hold=fast[1])}


def test_worst_corner_in_either_order():
    for slow, fast in (((-0.1, 0.3), (0.4, 0.05)), ((0.4, 0.05), (-0.1, 0.3))):
        worst = encoder_flow.summary(corners(slow, fast))
        assert worst["setup_slack_ns"] == -0.1
        assert worst["hold_slack_ns"] == 0.05


def router(tmp_path, listed, counted, finished=True):
    (tmp_path / "encoder_route_drc.rpt").write_text("violation type: Short\n  bbox = (0, 0) - (1, 1)\n" * listed)
    (tmp_path / "encoder_route.log").write_text(
        f"[INFO DRT-0199]   Number of violations = {counted}.\n" + ("[INFO DRT-0198] Complete detail routing.\n" if finished else ""))
    return tmp_path


def test_route_violations_counted(tmp_path):
    assert encoder_flow.route_violations(router(tmp_path, 0, 0)) == 0
    assert encoder_flow.route_violations(router(tmp_path, 2, 2)) == 2


def test_report_against_the_router_count_fails(tmp_path):
    with pytest.raises(SystemExit):
        encoder_flow.route_violations(router(tmp_path, 0, 3))


def test_unfinished_routing_fails(tmp_path):
    with pytest.raises(SystemExit):
        encoder_flow.route_violations(router(tmp_path, 0, 0, finished=False))


def test_missing_report_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        encoder_flow.route_violations(tmp_path)


OUTPUT = """      Delay        Time   Description
   0.300000    1.183000 ^ main[5] (out)
               1.183000   data arrival time

   1.250000    1.250000   clock lanes (rise edge)
   0.220000    1.470000   clock network delay (ideal)
  -0.160000    1.300000   output external delay
               1.300000   data required time
               1.300000   data required time
              -1.183000   data arrival time
               0.117000   slack (MET)
"""


def arrival_lines(latest=1.183, earliest=0.30, mode_q=(0.60, 0.20)):
    lines = [f"arrival main[{k}] {latest - 0.01 * k:.9f} {earliest + 0.01 * k:.9f}" for k in range(10)]
    lines += [f"arrival mask {latest - 0.2:.9f} {earliest + 0.05:.9f}", f"arrival mode_q {mode_q[0]:.9f} {mode_q[1]:.9f}"]
    return "\n".join(lines) + "\n"


def test_arrivals_of_every_output():
    times = encoder_flow.arrivals(OUTPUT + arrival_lines())
    assert len(times) == 12
    assert times["main[0]"] == pytest.approx((1.183, 0.30))
    assert times["mode_q"] == pytest.approx((0.60, 0.20))


@pytest.mark.parametrize("damage", ["missing", "twice", "garbled"])
def test_missing_doubled_or_garbled_arrivals_fail(damage):
    text = arrival_lines()
    if damage == "missing":
        text = text.replace("arrival mask", "arrival masked")
    elif damage == "twice":
        text += "arrival main[3] 1.0 0.5\n"
    else:
        text = text.replace("arrival mode_q 0.600000000", "arrival mode_q late")
    with pytest.raises(SystemExit):
        encoder_flow.arrivals(text)


def test_window_takes_the_latest_and_the_earliest_in_either_order():
    # main[0] latest and mode_q earliest, then mode_q latest and main[9] earliest
    times = encoder_flow.arrivals(arrival_lines(mode_q=(0.60, 0.20)))
    assert encoder_flow.window(times) == pytest.approx((1.183, 0.20))
    times = encoder_flow.arrivals(arrival_lines(mode_q=(1.40, 0.45)))
    assert encoder_flow.window(times) == pytest.approx((1.40, 0.30))


def test_output_settling_after_the_lanes_clock():
    times = encoder_flow.arrivals(arrival_lines())
    assert encoder_flow.output_settling(OUTPUT, times) == pytest.approx(0.963)


def test_output_settling_leaves_out_mode_q():
    times = encoder_flow.arrivals(arrival_lines(mode_q=(1.40, 0.45)))
    assert encoder_flow.output_settling(OUTPUT, times) == pytest.approx(0.963)


def test_output_settling_with_a_lagging_encoder_clock():
    lagging = OUTPUT.replace("   0.220000    1.470000   clock network delay", "  -0.220000    1.030000   clock network delay")
    times = encoder_flow.arrivals(arrival_lines())
    assert encoder_flow.output_settling(lagging, times) == pytest.approx(1.403)


def test_output_settling_without_latency_fails():
    times = encoder_flow.arrivals(arrival_lines())
    with pytest.raises(SystemExit):
        encoder_flow.output_settling(OUTPUT.replace("clock network delay (ideal)", "clock source latency"), times)


def test_output_window_without_a_routed_design_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        encoder_flow.output_window(tmp_path)
    assert "missing" in str(stop.value.code)


def test_output_window_on_a_garbled_design_fails(tmp_path):
    # files newer than the sources, but nothing that OpenROAD can read
    for name in encoder_flow.ROUTED:
        (tmp_path / name).write_text("garbled\n")
    with pytest.raises(SystemExit) as stop:
        encoder_flow.output_window(tmp_path)
    assert "openroad" in str(stop.value.code)
