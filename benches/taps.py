#!/usr/bin/env python3
"""The lanes' delay line on the top netlist: every gate line against the reference tap decode."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from clomod import netlist, wave  # noqa: E402
from link import MODES, RESET_CYCLES, deck, encoder_delay, environment, gates, measure, signoff_corner  # noqa: E402

SYMBOLS = 88            # words after reset
SKIPPED = 8             # words while the lines fill after reset
SAMPLE = 0.9            # of a period after each rising ck, where every g has settled
GROUPS = [k for k in range(10) if k != 4]


def compile_source(folder):
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "tap_source.vvp"),
                    str(ROOT / "tb/tap_source.sv"), str(ROOT / "rtl/encoder.sv")], check=True)


def read_record(path):
    """Words that the encoder presented, one a rising clock edge: mode_q, mask, main[9:0]."""
    words = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 4 or fields[1] not in ("0", "1") or fields[2] not in ("0", "1") or not re.fullmatch(r"[01]{10}", fields[3]):
            sys.exit(f"taps: line {number} of {path} is not a word: {line!r}")
        words.append((int(fields[1]), int(fields[2]), [int(bit) for bit in reversed(fields[3])]))
    if len(words) < SYMBOLS // 2:
        sys.exit(f"taps: {path} holds {len(words)} words")
    return words


def reference(words):
    """Expected state of every gate line for each word, in the order of link.gates().

    The main groups follow the word. tap1 and tap2 of a group are on while the group was off one
    and two words earlier, in whichever mode that word was sent; in groups 5 to 9 only while the
    word itself is a 3-bit one (mask). Before the first word the lines hold "off".
    """
    expected = []
    for index, (_, mask, main) in enumerate(words):
        previous = words[index - 1][2] if index >= 1 else [0] * 10
        earlier = words[index - 2][2] if index >= 2 else [0] * 10
        enabled = {k: 1 if k < 4 else mask for k in GROUPS}
        row = [main[k] for k in GROUPS]
        row += [enabled[k] & (1 - previous[k]) for k in GROUPS]
        row += [enabled[k] & (1 - earlier[k]) for k in GROUPS]
        expected.append(row)
    return np.array(expected, dtype=int)


def compare(states, expected, skipped=SKIPPED, lags=range(12)):
    """Gate states against the expected words: the lag from the encoder's word to the lanes'
    gates, fitted on the main groups alone, the words compared and the mismatches there."""
    best = None
    for lag in lags:
        count = min(len(states) - lag, len(expected)) - skipped
        if count < SYMBOLS // 2:
            continue
        seen = states[skipped + lag:skipped + lag + count, :len(GROUPS)]
        sent = expected[skipped:skipped + count, :len(GROUPS)]
        wrong = int(np.count_nonzero(seen != sent))
        if best is None or wrong < best[0]:
            best = (wrong, lag, count)
    if best is None:
        raise ValueError("the record is too short to align")
    _, lag, count = best
    return lag, count, states[skipped + lag:skipped + lag + count] != expected[skipped:skipped + count]


def rising_edges(time, values, level):
    above = values > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def main():
    setup = dict(MODES["2b"], hazard=0)
    period = setup["period"]
    folder = Path(environment("SIGNOFF_DIR"))
    corner = signoff_corner()
    compile_source(folder)
    _, _, delay = encoder_delay(corner, setup["step"])

    stop = (RESET_CYCLES + SYMBOLS + 2) * period
    lines = gates()
    probes = ["v(xdut.ck)", "v(xdut.vreg)"] + [f"v(xdut.{name})" for name in lines]
    (folder / "taps.sp").write_text(deck(setup, corner, stop, delay, source="tap_source", cable=False, analysis=[
        ".save " + " ".join(probes),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 5p {stop} 0 20p",
        "wrdata taps.txt " + " ".join(probes),
        ".endc",
    ]))
    kinds = netlist.tally(folder / "taps.sp")
    print(f"devices = {sum(kinds.values())}")
    print(f"transistors = {sum(number for kind, number in kinds.items() if kind.startswith('sg13_lv_'))}")
    with open(folder / "taps.log", "w") as log:
        run = subprocess.Popen(["ngspice", "-b", "taps.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(run.pid, 0)
    print(f"cpu_s = {usage.ru_utime:.1f}")
    text = (folder / "taps.log").read_text(errors="replace")
    if os.waitstatus_to_exitcode(status) != 0 or re.search("simulation interrupted|timestep too small", text, re.I):
        sys.exit(f"taps: ngspice failed, see {folder / 'taps.log'}")

    columns = wave.read(folder / "taps.txt", probes, until=stop)
    time, vreg = columns["time"], columns["v(xdut.vreg)"]
    edges = rising_edges(time, columns["v(xdut.ck)"], corner["vdd"] / 2)
    edges = edges[edges + SAMPLE * period < time[-1]]
    at = edges + SAMPLE * period
    level = np.interp(at, time, vreg) / 2
    states = np.array([np.interp(at, time, columns[f"v(xdut.{name})"]) > level for name in lines], dtype=int).T

    words = read_record(folder / "taps_sent.txt")
    expected = reference(words)

    lag, count, mismatches = compare(states, expected)
    print(f"lag_symbols = {lag}")
    for column in np.nonzero(mismatches.any(axis=0))[0]:
        print(f"mismatch {lines[column]}: {int(mismatches[:, column].sum())} of {count} words", file=sys.stderr)

    # COVERAGE
    modes = np.array([word[1] for word in words[SKIPPED:SKIPPED + count]])
    high = np.array([word[2][5:] for word in words[SKIPPED:SKIPPED + count]])
    to_three = int(np.count_nonzero((modes[:-1] == 0) & (modes[1:] == 1)))
    to_two = (modes[:-1] == 1) & (modes[1:] == 0)
    shallow = int(np.count_nonzero(to_two & ~high[:-1].any(axis=1)))
    print(f"words_checked = {count}")
    print(f"gates_checked = {mismatches.size}")
    print(f"tap_mismatches = {int(mismatches[:, len(GROUPS):].sum())}")
    print(f"gate_mismatches = {int(mismatches.sum())}")
    print(f"switches_to_3b = {to_three}")
    print(f"switches_to_2b = {int(np.count_nonzero(to_two))}")
    print(f"switches_to_2b_after_shallow = {shallow}")


if __name__ == "__main__":
    main()
