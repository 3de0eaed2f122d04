#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["tb/encoder_reference.sv", "tb/encoder_bench.sv", "rtl/encoder.sv"]
FIGURES = ("failures", "unknown_outputs", "checks", "cycles")
FIGURE = re.compile(r"^(\w+) = (-?\d+)$")


def fail(message):
    print(f"encoder_sim: {message}", file=sys.stderr)
    sys.exit(1)


def summary(text):
    """The bench's figures, each printed exactly once."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            name = match.group(1)
            if name in figures:
                fail(f"{name} printed twice")
            figures[name] = int(match.group(2))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        fail(f"no summary line for {', '.join(missing)}")
    if figures["checks"] <= 0:
        fail("the bench compared no output word")
    return figures


def main(plusargs):
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/encoder_sim"))
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "encoder_bench.vvp"
    program.unlink(missing_ok=True)

    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), *(str(ROOT / name) for name in SOURCES)],
                              capture_output=True, text=True)
    sys.stderr.write(compiled.stderr)
    if compiled.returncode != 0 or not program.exists():
        fail(f"iverilog exited with {compiled.returncode}")

    run = subprocess.run(["vvp", "-n", str(program), *plusargs], cwd=folder, capture_output=True, text=True)
    sys.stdout.write(run.stdout)
    sys.stderr.write(run.stderr)
    if run.returncode != 0:
        fail(f"vvp exited with {run.returncode}")
    summary(run.stdout)


if __name__ == "__main__":
    main(sys.argv[1:])
