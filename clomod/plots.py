"""The datasheet's plots from signoff run folders (make plots)."""

import argparse
import re
from pathlib import Path

import numpy as np

from . import plot

CORNERS = ["tt_27C_1v20", "ss_85C_1v08", "ss_0C_1v08", "ff_0C_1v32"]


class PlotError(Exception):
    """A run folder without the data that a plot needs."""


def columns(path):
    """A wrdata file as {name: array}; the first column is the scale (time or frequency)."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file; run the bench first")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or any(len(line) != len(lines[0]) for line in lines):
        raise PlotError(f"{path}: too few rows or rows of unequal length")
    header, rows = lines[0], np.array([[float(word) for word in line] for line in lines[1:]])
    return {name: rows[:, index] for index, name in enumerate(header)}


def figures(log):
    """name = number lines of a run log."""
    log = Path(log)
    if not log.is_file():
        raise PlotError(f"{log}: no such run log")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def axes_pair(rows=1, columns_=1, height=3.2):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(rows, columns_, figsize=(6, height), dpi=80)
    return plt, figure, axes


def levels_png(runs, output):
    plt, figure, axes = axes_pair(1, 2)
    for panel, (mode, count, step) in zip(axes, [("2b", 4, 50), ("3b", 8, 70)]):
        for corner in CORNERS:
            found = figures(runs / "levels" / corner / "run.log")
            names = [f"level_{mode}_{level}" for level in range(count)]
            missing = [name for name in names if name not in found]
            if missing:
                raise PlotError(f"levels at {corner}: no {', '.join(missing)}")
            volts = np.array([found[name] for name in names])
            panel.plot(range(count), volts, marker="o", markersize=3, linewidth=0.8, label=corner)
        panel.set_xlabel("level")
        panel.set_title(f"{mode[0]}-bit mode, {step} mV steps", fontsize=9)
        panel.grid(linewidth=0.3)
    axes[0].set_ylabel("far-end DC level (V)")
    axes[1].legend(fontsize=7)
    figure.suptitle("levels bench: far-end DC levels, extracted array", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def servo_loop_png(runs, output):
    plt, figure, axes = axes_pair(2, 1, height=4.4)
    for load, style in (("idle", "-"), ("full", "--")):
        for corner in CORNERS:
            data = columns(runs / "servo_loop" / corner / f"loop_{load}.txt")
            frequency = data["frequency"]
            axes[0].semilogx(frequency, data["loop_db"], style, linewidth=0.8, label=f"{corner} {load}")
            axes[1].semilogx(frequency, data["loop_deg"], style, linewidth=0.8)
    axes[0].axhline(0, color="grey", linewidth=0.5)
    axes[0].set_ylabel("loop gain (dB)")
    axes[0].set_ylim(-40, 80)
    axes[1].set_ylabel("loop phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[0].legend(fontsize=5, ncol=2)
    axes[0].set_title("servo_loop bench: loop broken at the pass gate, idle and full load", fontsize=9)
    for panel in axes:
        panel.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def servo_start_png(runs, output):
    plt, figure, axes = axes_pair()
    for corner in CORNERS:
        for start, style in (("zero", "-"), ("vdd", "--")):
            data = columns(runs / "servo_start" / corner / f"start_{start}.txt")
            axes.plot(data["time"] * 1e6, data["v(vreg)"], style, linewidth=0.8, label=f"{corner} from {start}")
    axes.set_xlim(0, 1.2)
    axes.set_xlabel("time (us), enable at 2 ns")
    axes.set_ylabel("vreg (V)")
    axes.set_title("servo_start bench: vreg from 0 V and from vdd", fontsize=9)
    axes.legend(fontsize=5, ncol=2)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path, help="spec folder of a signoff run of levels, servo_loop and servo_start")
    parser.add_argument("output", type=Path)
    parser.add_argument("--links", type=Path, help="spec folder of a signoff run of link_2b and link_3b")
    arguments = parser.parse_args()
    arguments.output.mkdir(parents=True, exist_ok=True)
    try:
        levels_png(arguments.runs, arguments.output / "levels.png")
        servo_loop_png(arguments.runs, arguments.output / "servo_loop.png")
        servo_start_png(arguments.runs, arguments.output / "servo_start.png")
        if arguments.links:
            for mode in ("2b", "3b"):
                folder = arguments.links / f"link_{mode}" / "tt_27C_1v20"
                if not (folder / "eye.json").is_file():
                    raise PlotError(f"{folder}: no eye.json; run link_{mode} first")
                plot.eye_png(folder, arguments.output / f"eye_{mode}_tt.png",
                             f"link_{mode}, tt_27C_1v20, extracted array")
    except PlotError as error:
        raise SystemExit(f"plots: {error}")


if __name__ == "__main__":
    main()
