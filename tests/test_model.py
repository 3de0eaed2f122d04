import subprocess
from pathlib import Path

import numpy as np
import pytest

from clomod import model

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tests/cases/model_words.sv", ROOT / "model/transmitter_model.sv"]

SPACING = 5e-12
ARRIVAL = 2e-9          # the ideal line's delay
DELAY = 100e-12         # 50% of the pad current after the clock edge
PERIOD = 1e-9
STEP_CURRENT = 2e-3     # main 001 from the change on

# The words that the model's delay line drives around main 000 -> 001 in 2-bit mode: the main
# lane's second flop takes the word one edge after the change, then tap1 and tap2 of group 0
# switch off one symbol apart.
BEFORE = (0x000, 0x00f, 0x00f)
AFTER = [(0x001, 0x00f, 0x00f), (0x001, 0x00e, 0x00f), (0x001, 0x00e, 0x00e)]


def ideal(conductance=0.0, pad=None, length=20e-9, currents=(STEP_CURRENT,) * 3, words=(BEFORE, AFTER)):
    """An ideal 50 ohm line: the far end steps by -50 V/A at ARRIVAL, the pad by -50 V/A at once."""
    time = np.arange(0, length, SPACING)
    far = np.where(time >= ARRIVAL, -50.0, 0.0)
    pad = np.full(time.shape, -50.0) if pad is None else pad(time)
    before, after = words
    states = [(2, 0, 3, 3) + before + (0.0, 0.0)]
    states += [(2, 1, 3 - index, 3) + word + (amps, conductance) for index, (word, amps) in enumerate(zip(after, currents))]
    return model.Parameters("ideal", 1.2, 10e-12, 10e-12, DELAY, DELAY, SPACING, far, pad, states)


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    path = tmp_path_factory.mktemp("words") / "model_words.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path)] + [str(source) for source in SOURCES], check=True)
    return path


def run(image, folder, parameters=None, *arguments):
    output = folder / "far.txt"
    output.unlink(missing_ok=True)
    command = ["vvp", "-n", str(image), f"+far={output}", "+points=64"] + list(arguments)
    if parameters is not None:
        command.append(f"+model={parameters}")
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    return result, (np.loadtxt(output, ndmin=2) if output.is_file() and output.stat().st_size else None)


def crossing(time, values, level):
    index = np.nonzero((values[:-1] > level) & (values[1:] <= level))[0][0]
    return time[index] + (level - values[index]) * (time[index + 1] - time[index]) / (values[index + 1] - values[index])


def test_step_settles_at_vterm_less_50_ohm_times_the_current(image, tmp_path):
    ideal().write(tmp_path / "ideal.txt")
    result, data = run(image, tmp_path, tmp_path / "ideal.txt", "+change=10", "+stop=30")
    assert result.returncode == 0, result.stdout
    time, far = data[:, 0] * 1e-12, data[:, 1]
    assert far[0] == pytest.approx(1.2, abs=1e-9)
    assert far[-1] == pytest.approx(1.2 - 50 * STEP_CURRENT, abs=1e-6)


def test_step_falls_one_edge_after_capture_plus_delay_and_line(image, tmp_path):
    ideal().write(tmp_path / "ideal.txt")
    result, data = run(image, tmp_path, tmp_path / "ideal.txt", "+change=10", "+stop=30")
    time, far = data[:, 0] * 1e-12, data[:, 1]
    edge = 11.5 * PERIOD
    # the far end falls: more current sunk pulls it down, half way at edge + delay + line
    assert crossing(time, far, 1.2 - 25 * STEP_CURRENT) == pytest.approx(edge + DELAY + ARRIVAL, abs=20e-12)
    before = (time > edge + ARRIVAL - PERIOD) & (time < edge + ARRIVAL)
    assert np.allclose(far[before], 1.2, atol=1e-9)


def test_conductance_adds_current_while_the_pad_sits_above_its_dc_voltage(image, tmp_path):
    # The pad first sees -50 V/A and -60 V/A from 2.5 ns on, so w = 10, 10, 5, 0 ... V/A over
    # 1 ns symbols. With g = 5 mS, gamma = g / (1 + 60 g) and the first symbol carries
    # gamma w(0) I / (1 - gamma w(0)) = 80 uA more than the state's 2 mA.
    parameters = ideal(conductance=5e-3, pad=lambda time: np.where(time >= 2.5e-9, -60.0, -50.0))
    parameters.write(tmp_path / "pad.txt")
    result, data = run(image, tmp_path, tmp_path / "pad.txt", "+change=10", "+stop=40")
    assert result.returncode == 0, result.stdout
    time, far = data[:, 0] * 1e-12, data[:, 1]
    first = 11.5 * PERIOD + DELAY + ARRIVAL + PERIOD / 2
    assert np.interp(first, time, far) == pytest.approx(1.2 - 50 * (STEP_CURRENT + 80e-6), abs=2e-5)
    assert far[-1] == pytest.approx(1.2 - 50 * STEP_CURRENT, abs=2e-5)


MASKED = [
    # group 5 in 3-bit mode: the mask rises with the word and reaches the taps with it
    ("+mask=1", ((0x000, 0x00f, 0x00f), [(0x020, 0x3ef, 0x3ef), (0x020, 0x3cf, 0x3ef), (0x020, 0x3cf, 0x3cf)])),
    # group 5 without the mask: its taps stay off
    ("+mask=0", ((0x000, 0x00f, 0x00f), [(0x020, 0x00f, 0x00f)] * 3)),
    # group 4 has no tap lanes
    ("+mask=0", ((0x000, 0x00f, 0x00f), [(0x010, 0x00f, 0x00f)] * 3)),
]


@pytest.mark.parametrize("mask, words", MASKED)
def test_taps_follow_the_lanes_delay_line(image, tmp_path, mask, words):
    # Each of the three words after the change carries its own current, so the far end shows
    # which word the delay line drove in each symbol.
    currents = (1e-3, 2e-3, 4e-3)
    if len(set(words[1])) == 1:
        currents = (2e-3,) * 3
    ideal(currents=currents, words=words).write(tmp_path / "words.txt")
    word = f"{words[1][0][0]:03x}"
    result, data = run(image, tmp_path, tmp_path / "words.txt", "+change=10", "+stop=30", f"+word={word}", mask)
    assert result.returncode == 0, result.stdout
    time, far = data[:, 0] * 1e-12, data[:, 1]
    for index, amps in enumerate(currents + (currents[-1],)):
        middle = (11.5 + index) * PERIOD + DELAY + ARRIVAL + PERIOD / 2
        assert np.interp(middle, time, far) == pytest.approx(1.2 - 50 * amps, abs=1e-6)


def test_unknown_enables_stop_the_model(image, tmp_path):
    ideal().write(tmp_path / "ideal.txt")
    result, _ = run(image, tmp_path, tmp_path / "ideal.txt", "+unknown=1")
    assert result.returncode != 0 and "unknown enables" in result.stdout


def test_a_word_with_no_state_stops_the_model(image, tmp_path):
    ideal().write(tmp_path / "ideal.txt")
    result, _ = run(image, tmp_path, tmp_path / "ideal.txt", "+missing=1")
    assert result.returncode != 0 and "no pad current" in result.stdout


def test_parameter_file_round_trip(tmp_path):
    parameters = ideal(conductance=1e-3)
    parameters.write(tmp_path / "ideal.txt")
    read = model.Parameters.read(tmp_path / "ideal.txt")
    assert read.corner == "ideal" and read.vterm == 1.2
    assert (read.rise, read.fall, read.rise_delay, read.fall_delay) == pytest.approx((10e-12, 10e-12, DELAY, DELAY))
    assert np.allclose(read.step, parameters.step) and np.allclose(read.pad, parameters.pad)
    assert np.allclose(np.array(sorted(read.states)), np.array(sorted(parameters.states)), rtol=1e-6, atol=0)


@pytest.mark.parametrize("damage", ["missing", "no end", "word", "number"])
def test_missing_or_garbled_parameters_fail(image, tmp_path, damage):
    ideal().write(tmp_path / "ideal.txt")
    text = (tmp_path / "ideal.txt").read_text()
    if damage == "no end":
        text = text.replace("\nend\n", "\n")
    elif damage == "word":
        text = text.replace("001 00f 00f", "0g1 00f 00f", 1)
    elif damage == "number":
        text = text.replace("rise 1.000000e-11", "rise fast")
    path = tmp_path / "damaged.txt"
    if damage != "missing":
        path.write_text(text)
    result, data = run(image, tmp_path, path)
    assert result.returncode != 0 and "transmitter_model" in result.stdout
    with pytest.raises(model.ModelError):
        model.Parameters.read(path)


def test_no_parameter_file_fails(image, tmp_path):
    result, _ = run(image, tmp_path, None)
    assert result.returncode != 0 and "+model=FILE" in result.stdout


def test_worst_pattern_on_an_ideal_line_is_the_step(tmp_path):
    # No ISI and 1 mA a level: every sub-eye is 50 mV at any phase after the arrival.
    states = model.encoder_states(tmp_path)
    time = np.arange(0, 20e-9, SPACING)
    far = np.where(time >= ARRIVAL, -50.0, 0.0)
    table = [key + words + (1e-3 * key[1], 0.0) for key, words in states.items()]
    parameters = model.Parameters("ideal", 1.2, 10e-12, 10e-12, DELAY, DELAY, SPACING, far,
                                  np.full(time.shape, -50.0), table)
    assert model.worst_eye(parameters, 2, 1.25e-9) == pytest.approx(0.05, abs=1e-6)
    assert model.worst_eye(parameters, 3, 3e-9) == pytest.approx(0.05, abs=1e-6)


def test_worst_pattern_is_no_wider_than_prbs7_and_python_follows_icarus(tmp_path):
    # a lossy line (first-order tail) with taps whose current depends on the level before
    states = model.encoder_states(tmp_path)
    time = np.arange(0, 40e-9, SPACING)
    far = np.where(time >= ARRIVAL, -50.0 * (1 - 0.3 * np.exp(-(time - ARRIVAL) / 2e-9)), 0.0)
    pad = -50.0 - 10.0 * (1 - np.exp(-time / 3e-9))
    table = [key + words + (1e-3 * key[1] + 0.2e-3 * (3 - key[2]) + 0.05e-3 * key[1] * key[3], 1e-3 * key[1])
             for key, words in states.items() if key[0] == 2]
    parameters = model.Parameters("lossy", 1.2, 60e-12, 40e-12, 300e-12, 250e-12, SPACING, far, pad, table)
    parameters.write(tmp_path / "lossy.txt")
    found = model.eye(parameters, tmp_path, 2, 1.25e-9, "prbs7")
    assert found.errors == 0
    worst = model.worst_eye(parameters, 2, 1.25e-9)
    assert worst < found.eye

    # the Python form of the model's equations against Icarus, at the scored samples
    time_s, values, sent = model.record(parameters, tmp_path, 2, 1.25e-9, "prbs7", 200)
    for cursor in (120, 150, 181):
        offset = 1.25e-9 * (np.arange(2, 24) / 16)
        at = model.first_symbol_edge(1.25e-9) + cursor * 1.25e-9 + offset
        sequence = [np.concatenate(([0, 0], sent[:cursor + 1]))]
        expected = [model.superpose(parameters, 2, sequence, 1.25e-9, cursor + 2, one)[0] for one in offset]
        assert np.interp(at, time_s, values) == pytest.approx(expected, abs=1e-4)


def ramp(time, centre, width):
    return np.clip((time - centre) / width + 0.5, 0.0, 1.0)


def lane_pulse(bump=0.0):
    """A 1 mA pulse captured at clock edge 2: rise 100 ps (10-90%) 400 ps after its edge,
    fall 50 ps 300 ps after the next; optionally a coupling bump ahead of the fall."""
    period = 1.25e-9
    time = np.arange(0, 6e-9, 1e-12)
    clock = sum(ramp(time, (n + 0.5) * period, 50e-12) - ramp(time, (n + 1) * period, 50e-12) for n in range(4))
    current = 1e-3 * (ramp(time, 2.5 * period + 400e-12, 125e-12) - ramp(time, 3.5 * period + 300e-12, 62.5e-12))
    current += bump * 1e-3 * np.exp(-((time - (3.5 * period + 150e-12)) / 30e-12) ** 2)
    return time, current, clock * 1.2, period


@pytest.mark.parametrize("bump", [0.0, 0.2])
def test_lane_edges_and_delays(bump):
    time, current, clock, period = lane_pulse(bump)
    found = model.edges(time, current, clock, 2, period, 1.2)
    assert found["rise"] == pytest.approx(100e-12, abs=2e-12)
    assert found["fall"] == pytest.approx(50e-12, abs=2e-12)
    assert found["rise_delay"] == pytest.approx(400e-12, abs=2e-12)
    assert found["fall_delay"] == pytest.approx(300e-12, abs=2e-12)
    assert found["current"] == pytest.approx(1e-3, rel=1e-3)


def test_lane_edges_fail_without_a_pulse():
    time, current, clock, period = lane_pulse()
    with pytest.raises(SystemExit):
        model.edges(time, np.zeros_like(current), clock, 2, period, 1.2)


def pulse_train(slots, amps=(1e-3, 10e-3, 0.8e-3)):
    """One-symbol pulses of pad current captured at the given clock edges, (n + 1/2) 1.25 ns."""
    period = 1.25e-9
    time = np.arange(0, 12e-9, 1e-12)
    current = sum(amps[index] * (ramp(time, (slot + 0.5) * period + 400e-12, 125e-12)
                                 - ramp(time, (slot + 1.5) * period + 300e-12, 62.5e-12))
                  for index, slot in enumerate(slots))
    return time, current, period


@pytest.mark.parametrize("slots", [(2, 4, 6), (3, 5, 7)])
def test_pulses_found_at_their_edges(slots):
    time, current, period = pulse_train(slots)
    assert model.pulse_slots(time, current, period, 3) == list(slots)


@pytest.mark.parametrize("slots", [(2, 4), (3, 4, 6), (2, 4, 6, 7)])
def test_missing_or_touching_pulses_fail(slots):
    time, current, period = pulse_train(slots, amps=(1e-3,) * len(slots))
    with pytest.raises(SystemExit):
        model.pulse_slots(time, current, period, 3)


def test_state_words_follow_the_lanes(tmp_path):
    # (bits, current, previous, earlier level): main, tap1, tap2
    states = model.encoder_states(tmp_path)
    assert states[(2, 3, 0, 0)] == (0x01f, 0x00f, 0x00f)     # group 4 in main, never in a tap
    assert states[(2, 0, 3, 1)] == (0x000, 0x000, 0x00e)     # groups 5 to 9 masked in 2-bit mode
    assert states[(3, 7, 0, 7)] == (0x3ff, 0x3ef, 0x000)
    assert states[(3, 0, 4, 2)] == (0x000, 0x380, 0x3e0)
