import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import link  # noqa: E402
import taps  # noqa: E402

VDD = 1.2


def square(time, period, delay):
    """A clock of period with a 20 ps edge, rising at delay + k * period."""
    phase = ((time - delay) % period) / period
    return np.where(phase < 0.5, VDD, 0.0)


# ENCODER OUTPUT DELAY

def test_encoder_output_finds_the_delay_after_each_rising_clock():
    time = np.arange(0, 40e-9, 2e-12)
    clock = square(time, 1.25e-9, 0.3e-9)
    toggles = np.floor((time - 0.3e-9 - 0.47e-9) / 1.25e-9) % 3 == 0
    line = np.where(toggles, VDD, 0.0)
    assert link.encoder_output(time, clock, line, VDD) == pytest.approx(0.47e-9, abs=5e-12)


def test_encoder_output_counts_from_the_rising_edge_not_the_falling_one():
    time = np.arange(0, 40e-9, 2e-12)
    clock = square(time, 1.25e-9, 0.3e-9)
    line = np.where(np.floor((time - 0.3e-9 - 0.9e-9) / 1.25e-9) % 2 == 0, VDD, 0.0)
    assert link.encoder_output(time, clock, line, VDD) == pytest.approx(0.9e-9, abs=5e-12)


def test_encoder_output_fails_on_a_line_that_never_moves():
    time = np.arange(0, 10e-9, 2e-12)
    with pytest.raises(SystemExit):
        link.encoder_output(time, square(time, 1.25e-9, 0), np.zeros_like(time), VDD)


# RUN STATISTICS

REPORT = """Accepted timepoints = 25271
Rejected timepoints = 4583
Transient iterations = 103648
Circuit Equations = 6598
Transient load time = 898.65
Transient factor time = 120.5
Transient solve time = 30.25
Transient analysis time = 1096.96
"""


def test_run_statistics_reads_each_line():
    found = link.run_statistics(REPORT)
    assert found["timepoints_accepted"] == 25271
    assert found["timepoints_rejected"] == 4583
    assert found["load_s"] == pytest.approx(898.65)
    assert found["newton_iterations"] == 103648


def test_run_statistics_fails_on_a_missing_or_garbled_line():
    with pytest.raises(SystemExit):
        link.run_statistics(REPORT.replace("Rejected timepoints = 4583\n", ""))
    with pytest.raises(SystemExit):
        link.run_statistics(REPORT.replace("= 898.65", "= nine"))


# ROUTED PORTS

def test_routed_ports_follow_continuation_lines(tmp_path):
    path = tmp_path / "routed.sp"
    path.write_text("* x\n.subckt encoder_routed clk rst_n\n+ main_0 mode_q vdd vss\nx1 a b c inv\n.ends\n")
    assert link.routed_ports(path) == ["clk", "rst_n", "main_0", "mode_q", "vdd", "vss"]


def test_routed_ports_fail_without_the_subcircuit(tmp_path):
    path = tmp_path / "routed.sp"
    path.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(SystemExit):
        link.routed_ports(path)


# ENCODER CLOCK PORT

ROUTED_CLOCK = """* routed
.subckt encoder_routed clk rst_n
+ q vdd vss
xroot clknet_0 clk vdd vss sg13g2_buf_2
xflop q clknet_0 d rst_n vdd vss sg13g2_dfrbpq_1
cclk clk vss 3.7f
cclknet_0 clknet_0 vss 4.1f
cq q vss 1.0f
.ends encoder_routed
"""


def test_clock_port_puts_the_root_and_its_wires_on_ck_enc(tmp_path):
    path = tmp_path / "routed.sp"
    path.write_text(ROUTED_CLOCK)
    assert link.clock_port(path) == [
        "xroot_port enc_clknet_0 ck_enc bench 0 sg13g2_buf_2",
        "cclk_port ck_enc 0 3.7f",
        "cclknet_0_port enc_clknet_0 0 4.1f",
    ]


def test_clock_port_fails_without_a_cell_on_clk(tmp_path):
    path = tmp_path / "routed.sp"
    path.write_text(ROUTED_CLOCK.replace("xroot clknet_0 clk", "xroot clknet_0 other"))
    with pytest.raises(SystemExit):
        link.clock_port(path)


def test_clock_port_fails_without_the_port_wire(tmp_path):
    path = tmp_path / "routed.sp"
    path.write_text(ROUTED_CLOCK.replace("cclk clk vss 3.7f\n", ""))
    with pytest.raises(SystemExit):
        link.clock_port(path)


# TAP REFERENCE

def word(mask, groups):
    main = [0] * 10
    for group in groups:
        main[group] = 1
    return (mask, mask, main)


def test_reference_taps_follow_the_previous_words_and_the_mask():
    words = [word(1, range(10)), word(1, range(4)), word(0, [0])]
    expected = taps.reference(words)
    index = {name: column for column, name in enumerate(link.gates())}
    # a 3-bit word after all groups on: every tap off
    assert expected[0][index["g_tap1_5"]] == 1 and expected[1][index["g_tap1_5"]] == 0
    # 3-bit word of groups 0 to 3: groups 5 to 9 were on, so tap1 stays off, tap2 of the first word too
    assert expected[1][index["g_tap1_7"]] == 0
    # the 2-bit word after it: group 7 was off, but the mask keeps its taps off
    assert expected[2][index["g_tap1_7"]] == 0
    # groups 0 to 3 are never masked: group 3 was on one word earlier and on two words earlier
    assert expected[2][index["g_tap1_3"]] == 0 and expected[2][index["g_tap2_3"]] == 0
    # group 1 was on one word earlier, so tap1 is off; it is off now, so the main line is off
    assert expected[2][index["g_main1"]] == 0 and expected[2][index["g_main0"]] == 1


def test_reference_keeps_each_words_own_mode():
    words = [word(0, [0, 1, 2]), word(1, [0, 1, 2, 3, 5]), word(1, [0])]
    expected = taps.reference(words)
    index = {name: column for column, name in enumerate(link.gates())}
    # the 3-bit word after a 2-bit one: group 5 was off in the 2-bit word, so tap1 of 5 is on
    assert expected[1][index["g_tap1_5"]] == 1
    # tap2 of group 5 two words after the 2-bit word, tap1 off since group 5 was on
    assert expected[2][index["g_tap2_5"]] == 1 and expected[2][index["g_tap1_5"]] == 0


def test_compare_fits_the_lag_and_counts_every_wrong_gate():
    rng = np.random.default_rng(3)
    expected = rng.integers(0, 2, size=(90, 27))
    states = np.vstack([np.zeros((5, 27), dtype=int), expected])
    states[40, 20] ^= 1
    states[60, 3] ^= 1
    lag, count, mismatches = taps.compare(states, expected, skipped=4)
    assert lag == 5
    assert count == 86
    assert int(mismatches.sum()) == 2


def test_read_record_fails_on_a_garbled_line(tmp_path):
    path = tmp_path / "taps_sent.txt"
    good = "".join(f"{1000 * k} 0 0 0000000001\n" for k in range(60))
    path.write_text(good)
    assert len(taps.read_record(path)) == 60
    path.write_text(good + "70000 0 2 0000000001\n")
    with pytest.raises(SystemExit):
        taps.read_record(path)
    path.write_text(good.replace("0000000001", "000000001", 1))
    with pytest.raises(SystemExit):
        taps.read_record(path)


# MODE SWITCH SYMBOLS

class Found:
    phase = 0.5e-9
    lag = 0
    means = np.array([1.146, 1.100, 1.055, 1.010])
    thresholds = (means[:-1] + means[1:]) / 2


def hazard_record(change=None):
    """A far end that holds each sent level for one symbol: deep symbols 0.3 V under the lowest
    2-bit level, shallow ones 50 mV under it."""
    setup = dict(link.MODES["2b"])
    period = setup["period"]
    sent = link.sent_levels(setup, 40)
    values = np.array([Found.means[level] if level >= 0 else Found.means[-1] - (0.3 if level == -1 else 0.05)
                       for level in sent])
    if change:
        values[change[0]] += change[1]
    time = np.arange(0, 40 * period, 5e-12)
    far = values[np.minimum((time / period).astype(int), 39)]
    return time, far, setup, sent


def test_switch_errors_pass_a_clean_record(capsys):
    time, far, setup, sent = hazard_record()
    assert link.switch_errors(time, far, setup, 0, Found, sent) == 0


def test_switch_errors_catch_a_tap_left_on_after_the_shallow_symbols(capsys):
    first = link.SHALLOW_FROM + link.SHALLOW_COUNT
    time, far, setup, sent = hazard_record((first + 1, -0.04 if sent_level(first + 1) < 3 else 0.04))
    assert link.switch_errors(time, far, setup, 0, Found, sent) == 1


def test_switch_errors_only_print_the_first_symbol_after_the_switch(capsys):
    first = link.SHALLOW_FROM + link.SHALLOW_COUNT
    time, far, setup, sent = hazard_record((first, -0.04 if sent_level(first) < 3 else 0.04))
    assert link.switch_errors(time, far, setup, 0, Found, sent) == 0
    assert "after_switch_0_v" in capsys.readouterr().out


def test_switch_errors_catch_a_shallow_symbol_that_went_deep(capsys):
    time, far, setup, sent = hazard_record((link.SHALLOW_FROM, -0.3))
    assert link.switch_errors(time, far, setup, 0, Found, sent) == 1


def test_switch_errors_catch_a_deep_symbol_that_lost_its_groups(capsys):
    time, far, setup, sent = hazard_record((link.DEEP_FROM + 3, 0.25))
    assert link.switch_errors(time, far, setup, 0, Found, sent) == 1


def sent_level(index):
    return link.sent_levels(dict(link.MODES["2b"]), 40)[index]
