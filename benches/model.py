#!/usr/bin/env python3
"""Real-number transmitter model at one corner: block runs, then PRBS-7, PRBS-15 and worst-pattern eyes."""

import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from clomod import model  # noqa: E402
from clomod.eye import EyeError  # noqa: E402
from link import environment, signoff_corner  # noqa: E402

# name, bits, period, patterns; 533 MS/s is the stretch rate of 3-bit mode
RECORDS = [
    ("2b", 2, 1.25e-9, ("prbs7", "prbs15")),
    ("3b", 3, 3.0e-9, ("prbs7", "prbs15")),
    ("3b533", 3, 1.875e-9, ("prbs15",)),
]


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    corner = signoff_corner()

    parameters = model.block_runs(folder, corner)
    for name, value in parameters.figures.items():
        print(f"{name} = {value:.4f}")
    print(f"block_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")

    try:
        for name, bits, period, patterns in RECORDS:
            for pattern in patterns:
                found = model.eye(parameters, folder, bits, period, pattern)
                print(f"eye_{pattern}_{name}_mv = {found.eye * 1e3:.2f}")
                print(f"errors_{pattern}_{name} = {found.errors}")
                print(f"phase_{pattern}_{name}_ps = {found.phase * 1e12:.0f}")
                if pattern == "prbs7":
                    for level, mean in enumerate(found.means):
                        print(f"level_{name}_{level}_v = {mean:.4f}")
            print(f"eye_worst_{name}_mv = {model.worst_eye(parameters, bits, period) * 1e3:.2f}")
    except (model.ModelError, EyeError) as error:
        sys.exit(f"model: {error}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_SELF).ru_utime
    print(f"cpu_s = {usage:.1f}")


if __name__ == "__main__":
    main()
