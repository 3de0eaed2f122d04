#!/usr/bin/env python3
"""Timing of the routed encoder at the slow and the fast Liberty, each alone, and its routing."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build/flow"
LIBRARY = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/ihp-sg13g2/lib"
LIBERTY = {
    "slow": LIBRARY / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": LIBRARY / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
ROUTED = ["encoder_6_final.odb", "encoder_6_final.spef", "encoder_route_drc.rpt", "encoder_route.log"]
OUTPUTS = [f"main[{k}]" for k in range(10)] + ["mask", "mode_q"]
ENABLES = [name for name in OUTPUTS if name != "mode_q"]     # captured by the lanes' flops on ck
SOURCES = ["rtl/encoder.sv", "flow/encoder.sdc", "flow/config.mk", "flow/derate.tcl", "flow/tracks.tcl", "flow/fastroute.tcl",
           "flow/clock_root.tcl"]
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


def fail(message):
    sys.exit(f"encoder_flow: {message}")


def routed_design(build=BUILD):
    """The routed design that make builds, which must be newer than everything it came from."""
    build = Path(build)
    missing = [name for name in ROUTED if not (build / name).is_file()]
    if missing:
        fail(f"{', '.join(missing)} missing in {build}; run make flow")
    built = min((build / name).stat().st_mtime for name in ROUTED)
    stale = [name for name in SOURCES if (ROOT / name).stat().st_mtime > built]
    if stale:
        fail(f"the routed design is older than {', '.join(stale)}; run make flow")


def section(log, name):
    """Text between '== NAME' and the next '== ' marker."""
    match = re.search(rf"^== {name}\b[^\n]*\n(.*?)(?=^== )", log, re.S | re.M)
    if not match:
        fail(f"no {name} section in the timing log")
    return match[1]


def one(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        fail(f"{what}: expected one match of {pattern!r}, found {len(found)}")
    return float(found[0])


def path_delays(report, what):
    """Delays of every cell and net on a reported path, from the line of each pin."""
    delays = [float(match[1]) for match in re.finditer(rf"{NUMBER}\s+{NUMBER}\s+[\^v] \S+ \(sg13g2_\w+\)\s*$", report, re.M)]
    if not delays:
        fail(f"no pin lines in the {what} path")
    if sum(delays) <= 0:
        fail(f"the {what} path holds no cell delay to compare")
    return sum(delays)


def arrivals(text):
    """Latest and earliest arrival (ns after clk at the encoder's port) of every output, by name."""
    found = {}
    for name, late, early in re.findall(rf"^arrival (\S+) {NUMBER} {NUMBER}\s*$", text, re.M):
        if name in found:
            fail(f"{name} has two arrival lines")
        found[name] = (float(late), float(early))
    missing = [name for name in OUTPUTS if name not in found]
    if missing:
        fail(f"no arrival for {', '.join(missing)}")
    return found


def window(times):
    """Latest and earliest arrival over every output."""
    return max(late for late, _ in times.values()), min(early for _, early in times.values())


def output_settling(report, times):
    """Latest enable after the lanes' clock edge: its arrival less the lanes' clock latency."""
    latency = one(rf"^\s+{NUMBER}\s+\S+\s+clock network delay \(ideal\)", report, "lane clock latency")
    return max(times[name][0] for name in ENABLES) - latency


def applied_derate(log):
    """The smaller of the late and early derates, in percent, from the worst paths timed with and without."""
    late = path_delays(section(log, "derated setup"), "derated setup") / path_delays(section(log, "plain setup"), "setup")
    early = path_delays(section(log, "derated hold"), "derated hold") / path_delays(section(log, "plain hold"), "hold")
    return min(late - 1, 1 - early) * 100


def corner_timing(corner, folder, build=BUILD):
    """OpenROAD on the routed design at one Liberty: the figures of flow/timing.tcl. Its log goes
    to folder, or only into the message of a failure when folder is None."""
    environment = dict(os.environ, TIMING_CORNER=corner, TIMING_LIBERTY=str(LIBERTY[corner]),
                       FLOW_BUILD=str(Path(build).resolve()))
    try:
        run = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", "flow/timing.tcl"],
                             cwd=ROOT, env=environment, capture_output=True, text=True)
    except OSError as error:
        fail(f"openroad can't be run: {error}")
    log = run.stdout + run.stderr
    where = "its log ends:\n" + "\n".join(log.splitlines()[-20:])
    if folder is not None:
        (Path(folder) / f"timing_{corner}.log").write_text(log)
        where = f"see {folder}/timing_{corner}.log"
    if run.returncode != 0 or "== end" not in log:
        fail(f"openroad stopped at the {corner} corner, {where}")
    if re.search(r"^\[ERROR", log, re.M):
        fail(f"openroad reported an error at the {corner} corner, {where}")

    constraints = section(log, "check_setup").strip()
    if constraints:
        fail(f"check_setup at the {corner} corner:\n{constraints}")

    cells = section(log, "cells")
    electrical = section(log, "check_types")
    outputs = section(log, "outputs")
    times = arrivals(outputs)
    latest, earliest = window(times)
    return {
        "period": one(rf"^clk\s+{NUMBER}\s", section(log, "clocks"), "clk period"),
        "derate": applied_derate(log),
        "setup": one(rf"^worst slack max {NUMBER}", section(log, "setup"), "setup slack"),
        "hold": one(rf"^worst slack min {NUMBER}", section(log, "hold"), "hold slack"),
        "cells": one(rf"^\s+Total\s+{NUMBER}\s", cells, "cell total") - one(rf"^\s+Fill cell\s+{NUMBER}\s", cells, "fill cells"),
        "area": one(rf"^Design area {NUMBER} u", section(log, "area"), "design area"),
        "electrical": len(re.findall(r"\(VIOLATED\)", electrical)),
        "settling": output_settling(outputs, times),
        "latest": latest,
        "earliest": earliest,
        "times": times,
    }


def output_window(build=BUILD, folder=None, names=None):
    """When the routed encoder's outputs (main, mask, mode_q, or those in names) change, in ns
    after clk at its port, both derated: the latest at the slow Liberty and the earliest at the
    fast one.

    Runs OpenROAD on flow/timing.tcl at both Liberty files, and exits with a message when the
    routed design is missing or stale or a report can't be read.
    """
    routed_design(build)
    slow = corner_timing("slow", folder, build)
    fast = corner_timing("fast", folder, build)
    if names is None:
        return {"latest_slow_ns": slow["latest"], "earliest_fast_ns": fast["earliest"]}
    unknown = [name for name in names if name not in OUTPUTS]
    if unknown or not names:
        fail(f"no output {', '.join(unknown)} in the routed encoder")
    return {"latest_slow_ns": max(slow["times"][name][0] for name in names),
            "earliest_fast_ns": min(fast["times"][name][1] for name in names)}


def route_violations(build):
    """Violations in the detailed router's report, which must agree with its last count."""
    report = (build / "encoder_route_drc.rpt").read_text()
    listed = len(re.findall(r"^\s*violation type:", report, re.M))
    log = (build / "encoder_route.log").read_text()
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts or "Complete detail routing" not in log:
        fail("the detailed router's log holds no final count")
    if int(counts[-1]) != listed:
        fail(f"the router counted {counts[-1]} violations and its report lists {listed}")
    return listed


def summary(corners):
    """The figures judged: the worst of the corners for each."""
    return {
        "period_ns": max(figures["period"] for figures in corners.values()),
        "derate_pct": min(figures["derate"] for figures in corners.values()),
        "setup_slack_ns": min(figures["setup"] for figures in corners.values()),
        "hold_slack_ns": min(figures["hold"] for figures in corners.values()),
        "electrical_violations": sum(figures["electrical"] for figures in corners.values()),
    }


def main():
    routed_design()
    folder = Path(os.environ.get("SIGNOFF_DIR", BUILD))
    folder.mkdir(parents=True, exist_ok=True)
    corners = {corner: corner_timing(corner, folder) for corner in LIBERTY}
    for corner, figures in corners.items():
        print(f"setup_slack_{corner}_ns = {figures['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold']:.4f}")
        print(f"output_settling_{corner}_ns = {figures['settling']:.4f}")
    print(f"output_latest_slow_ns = {corners['slow']['latest']:.4f}")
    print(f"output_earliest_fast_ns = {corners['fast']['earliest']:.4f}")
    worst = summary(corners)
    print(f"period_ns = {worst['period_ns']:.4f}")
    print(f"derate_pct = {worst['derate_pct']:.2f}")
    print(f"setup_slack_ns = {worst['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {worst['hold_slack_ns']:.4f}")
    print(f"electrical_violations = {worst['electrical_violations']}")
    print(f"route_violations = {route_violations(BUILD)}")
    print(f"cells = {corners['slow']['cells']:.0f}")
    print(f"area_um2 = {corners['slow']['area']:.1f}")


if __name__ == "__main__":
    main()
