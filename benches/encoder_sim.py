#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["tb/encoder_reference.sv", "tb/encoder_bench.sv", "rtl/encoder.sv"]
FAR_SOURCES = ["tb/encoder_bench.sv", "model/transmitter_model.sv", "rtl/encoder.sv"]
FIGURES = ("failures", "unknown_outputs", "checks", "cycles")
FIGURE = re.compile(r"^(\w+) = (-?\d+)$")

# FAR END
MODES = ((2, 1250), (3, 3000))  # bits, lane clock period in ps
RESET_CYCLES = 2                # tb/encoder_bench.sv, encoder_far_end
LANE_FLOPS = 2                  # a main lane's flops, from the encoder to its group
SCORED = 400                    # one PRBS-7 period, then random symbols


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


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/encoder_sim"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def compile_bench(program, top, sources):
    program.unlink(missing_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(program),
                               *(str(ROOT / name) for name in sources)], capture_output=True, text=True)
    sys.stderr.write(compiled.stderr)
    if compiled.returncode != 0 or not program.exists():
        fail(f"iverilog exited with {compiled.returncode}")


def simulate(program, plusargs, folder, quiet=False):
    run = subprocess.run(["vvp", "-n", str(program), *plusargs], cwd=folder, capture_output=True, text=True)
    if not quiet:
        sys.stdout.write(run.stdout)
    sys.stderr.write(run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout:
        fail(f"vvp exited with {run.returncode}")
    return run.stdout


def main(plusargs):
    folder = run_folder()
    program = folder / "encoder_bench.vvp"
    compile_bench(program, "encoder_bench", SOURCES)
    summary(simulate(program, plusargs, folder))


def corner():
    """The corner that signoff runs the far-end part at, for the model's block runs."""
    names = {"name": "SIGNOFF_CORNER", "header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST",
             "vdd": "SIGNOFF_VDD", "vterm": "SIGNOFF_VTERM"}
    missing = [variable for variable in names.values() if variable not in os.environ]
    if missing:
        fail(f"{', '.join(missing)} not set; run the far-end part through signoff")
    found = {key: os.environ[variable] for key, variable in names.items()}
    found["vdd"], found["vterm"] = float(found["vdd"]), float(found["vterm"])
    return found


def far_end():
    """Encoder into the transmitter model, the far end sliced at mid-level thresholds, against the sent levels."""
    missing = [name for name in ("model/transmitter_model.sv", "clomod/model.py") if not (ROOT / name).is_file()]
    if missing:
        fail(f"the far-end part needs {' and '.join(missing)}, which this tree lacks")
    import numpy as np
    sys.path.insert(0, str(ROOT))
    from clomod import eye, model, prbs

    folder = run_folder()
    parameters = model.block_runs(folder / "blocks", corner())
    program = folder / "encoder_far_end.vvp"
    compile_bench(program, "encoder_far_end", FAR_SOURCES)

    errors = symbols = 0
    for bits, period in MODES:
        settle = model.settle_symbols(parameters, period * 1e-12)
        far_path = folder / f"far_{bits}b.txt"
        far_path.unlink(missing_ok=True)
        log = simulate(program, [f"+model={parameters.path.resolve()}", f"+far={far_path}", f"+bits={bits}",
                                 f"+period={period}", f"+lead={settle}", f"+scored={SCORED}"], folder, quiet=True)
        sent = np.array([[int(word) for word in line.split()[1:]] for line in log.splitlines()
                         if line.startswith("sent ")], dtype=int).reshape(-1, 2)
        try:
            record = np.loadtxt(far_path, ndmin=2)
        except (OSError, ValueError) as error:
            fail(f"the {bits}-bit far-end record can't be read: {error}")
        if sent.shape != (settle + SCORED, 2) or np.any(sent[:, 0] != bits):
            fail(f"the {bits}-bit record sent {sent.shape[0]} symbols, not {settle + SCORED}")
        gray = prbs.GRAY_2B if bits == 2 else prbs.GRAY_3B
        levels = np.array([gray[int(word)] for word in sent[:, 1]])

        # The encoder's clock lags the lanes' by less than a period, so a symbol reaches the main
        # lanes' first flop one lane clock after the encoder takes it, and the group one more.
        start = (RESET_CYCLES + LANE_FLOPS + settle + 0.5) * period * 1e-12
        try:
            found = eye.measure(record[:, 0] * 1e-12, record[:, 1], levels, 2 ** bits, period * 1e-12, start,
                                SCORED, range(max(0, settle - 40), settle + 1))
        except eye.EyeError as error:
            fail(f"the {bits}-bit far end can't be scored: {error}")
        print(f"far_end_errors_{bits}b = {found.errors}")
        print(f"far_end_eye_{bits}b_mv = {found.eye * 1e3:.2f}")
        errors += found.errors
        symbols += found.symbols
    print(f"far_end_errors = {errors}")
    print(f"far_end_symbols = {symbols}")


if __name__ == "__main__":
    if sys.argv[1:2] == ["far"]:
        far_end()
    else:
        main(sys.argv[1:])
