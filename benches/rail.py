#!/usr/bin/env python3
"""Charge that the lanes draw from vreg in each symbol of the whole circuit, with vreg held by a source."""

import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from clomod import wave  # noqa: E402
from link import MODES, compile_source, deck, encoder_delay, environment, gates, measure, signoff_corner  # noqa: E402

SETTLE = 20e-9          # reset and pipeline fill before the first window
SYMBOLS = 60
STEP = 20e-12           # largest time step of the run
AVERAGE = 16            # symbols over which the servo corrects


def unit_counts(netlist):
    """Units on each lane's gate line, read from the unit array's netlist."""
    text = Path(netlist).read_text(errors="replace")
    body = re.search(r"^\.subckt\s+unit_array\b(.*?)^\.ends", text, re.S | re.M | re.I)
    if body is None:
        sys.exit(f"rail: no unit_array in {netlist}")
    counts = {}
    for line in body.group(1).splitlines():
        words = line.split()
        if len(words) > 2 and words[0].upper().startswith("X") and words[1] == "pad":
            found = re.search(r"\bm=(\d+)", line)
            counts[words[2]] = counts.get(words[2], 0) + (int(found.group(1)) if found else 1)
    missing = [name for name in group_ports() if name not in counts]
    if missing:
        sys.exit(f"rail: no unit group on {', '.join(missing)}")
    return counts


def group_ports():
    """The array's port of each gate line in link.gates(): g_tap1_5 is tap1_5."""
    return [name[2:] for name in gates()]


def crossings(time, values, level, falling):
    """Interpolated times at which values cross level in one direction."""
    above = values > level
    index = np.nonzero(above[:-1] & ~above[1:] if falling else ~above[:-1] & above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def charge_between(time, current, edges):
    """Integral of current over each interval between consecutive edges."""
    total = np.concatenate([[0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(time))])
    return np.diff(np.interp(edges, time, total))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=sorted(MODES))
    arguments = parser.parse_args()
    # the plain PRBS-7 record, without link_2b's pass through deep 3-bit symbols
    setup = dict(MODES[arguments.mode], hazard=0)
    period = setup["period"]

    folder = Path(environment("SIGNOFF_DIR"))
    corner = signoff_corner()
    units = unit_counts(corner["netlist"])
    names = gates()
    _, _, delay = encoder_delay(corner, STEP)

    compile_source(folder)

    # RAIL HELD AT ITS IDLE VALUE
    idle = float(measure(folder, "idle", deck(setup, corner, 0, delay, analysis=[
        ".control", "op", "let idle_vreg = v(xdut.vreg)", 'echo "idle_vreg = $&idle_vreg"', ".endc"]), "idle_vreg"))
    print(f"vreg_v = {idle:.4f}")

    stop = SETTLE + (SYMBOLS + 3) * period
    lines = [f"v(xdut.{name})" for name in names]
    probes = ["v(xdut.ck)", "v(pad)", "i(vhold)"] + lines
    (folder / "rail.sp").write_text(deck(setup, corner, stop, delay, hold=idle, analysis=[
        ".save " + " ".join(probes),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 5p {stop} 0 {STEP * 1e12:.0f}p",
        "wrdata rail.txt " + " ".join(probes),
        ".endc",
    ]))
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    run = subprocess.run(["ngspice", "-b", "rail.sp"], cwd=folder, stdout=open(folder / "rail.log", "w"),
                         stderr=subprocess.STDOUT)
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before:.1f}")
    log = (folder / "rail.log").read_text(errors="replace").lower()
    if run.returncode != 0 or "simulation interrupted" in log or "timestep too small" in log:
        sys.exit(f"rail: ngspice failed, see {folder / 'rail.log'}")
    columns = wave.read(folder / "rail.txt", probes, until=stop)
    report(columns, [units[name] for name in group_ports()], lines, idle, corner["vdd"], folder)


def report(columns, weights, gates, vreg, vdd, folder):
    """Per-symbol charge, its data-dependent part and its fit on the causes."""
    time = columns["time"]

    # SYMBOL WINDOWS
    # From one falling ck edge to the next: each window holds every edge of g that one
    # rising ck edge causes and the dummy pulses before it.
    edges = crossings(time, columns["v(xdut.ck)"], vdd / 2, falling=True)
    edges = edges[edges >= SETTLE][:SYMBOLS + 1]
    if edges.size < SYMBOLS + 1:
        sys.exit(f"rail: {edges.size} falling ck edges after {SETTLE * 1e9:.0f} ns, {SYMBOLS + 1} needed")
    charge = -charge_between(time, columns["i(vhold)"], edges)
    state = np.array([np.interp(edges, time, columns[gate]) > vreg / 2 for gate in gates])
    rising = state[:, :-1] < state[:, 1:]
    falling = state[:, :-1] > state[:, 1:]
    weight = np.array(weights)[:, None]
    pad = np.interp(edges, time, columns["v(pad)"])

    # DATA-DEPENDENT PART
    # The pass device still sources a slowly drifting current into the held rail, so a
    # straight line in time is removed with the mean.
    index = np.arange(SYMBOLS)
    basis = np.column_stack([np.ones(SYMBOLS), index])
    residual = charge - basis @ np.linalg.lstsq(basis, charge, rcond=None)[0]
    average = np.convolve(residual, np.ones(AVERAGE) / AVERAGE, mode="valid")
    print(f"charge_per_symbol_fc = {charge.mean() * 1e15:.2f}")
    print(f"charge_spread_fc = {residual.std() * 1e15:.2f}")
    print(f"charge_ptp_fc = {np.ptp(residual) * 1e15:.2f}")
    print(f"charge_avg16_ptp_fc = {np.ptp(average) * 1e15:.2f}")
    print(f"units_rising_max = {int((rising * weight).sum(axis=0).max())}")

    # CAUSES
    # Units and lanes switched on and off, and the Miller charge of the units held on
    # when the pad moves (units on times the fall of the pad).
    held = (state[:, :-1] & state[:, 1:]) * weight
    causes = {
        "unit_rise": (rising * weight).sum(axis=0),
        "lane_rise": rising.sum(axis=0),
        "unit_fall": (falling * weight).sum(axis=0),
        "lane_fall": falling.sum(axis=0),
        "unit_held_volt": held.sum(axis=0) * (pad[:-1] - pad[1:]),
    }
    matrix = np.column_stack([basis] + list(causes.values()))
    fit, _, rank, _ = np.linalg.lstsq(matrix, charge, rcond=None)
    if rank < matrix.shape[1]:
        print(f"rail: the pattern does not separate all causes (rank {rank} of {matrix.shape[1]})", file=sys.stderr)
    for name, value in zip(causes, fit[2:]):
        print(f"fc_per_{name} = {value * 1e15:.3f}")
    print(f"fit_residual_fc = {(charge - matrix @ fit).std() * 1e15:.2f}")
    np.savetxt(folder / "windows.txt", np.column_stack([edges[:-1], charge] + list(causes.values())),
               header="start charge " + " ".join(causes))


if __name__ == "__main__":
    main()
