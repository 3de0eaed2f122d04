"""Real-number transmitter model: its block runs in ngspice, its records in Icarus and its eyes."""

import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import eye as eyes
from . import prbs

ROOT = Path(__file__).resolve().parent.parent
BENCH_SOURCES = ["model/model_bench.sv", "model/transmitter_model.sv", "rtl/encoder.sv"]
STATE_SOURCES = ["model/encoder_states.sv", "tb/encoder_reference.sv"]
PATTERNS = {"prbs7": (7, 127), "prbs15": (15, 32767)}
TAPS = {7: (6, 5), 15: (14, 13)}

RESET_CYCLES = 2        # model/model_bench.sv
PIPELINE = 3            # source register, encoder register and the main lanes' first flop
POINTS = 16             # far-end points per symbol
STEP_DT = 5e-12         # fine grid of the step response
STEP_LENGTH = 100e-9    # the tail moves by 0.02 V/A over the last 20 ns at tt
STEP_AT = 1.005e-9      # middle of model_step's current edge
STEP_CURRENT = 2e-3
EDGE_PERIOD = 1.25e-9   # model_edges
EDGE_LANES = {"mid": "v(ck)", "large": "v(ck_hi)", "tap": "v(ck_hi)"}     # in the order of their pulses
PULSE_CURRENT = 50e-6   # a tap group sinks about 1 mA at the edge run's pad voltage
GATES = [f"{kind}{k}" for kind in ("am", "at1_", "at2_") for k in (0, 1, 2, 3, 5, 6, 7, 8, 9)]


class ModelError(Exception):
    """A block run, a parameter file or a record that the model can't use."""


@dataclass
class Parameters:
    corner: str
    vterm: float
    rise: float             # s, 10-90% of the pad current
    fall: float
    rise_delay: float       # s, 50% of the pad current after the lane clock
    fall_delay: float
    step_dt: float
    step: np.ndarray        # V per A of pad current, far end, step at 0
    pad: np.ndarray         # V per A, pad voltage, the same step
    states: list            # (bits, current, previous, earlier level, main, tap1, tap2, pad current A, S)
    path: Path = None
    figures: dict = field(default_factory=dict)

    def write(self, path):
        lines = [f"corner {self.corner}", f"vterm {self.vterm:.6f}",
                 f"rise {self.rise:.6e}", f"fall {self.fall:.6e}",
                 f"rise_delay {self.rise_delay:.6e}", f"fall_delay {self.fall_delay:.6e}",
                 f"step {self.step_dt:.6e} {len(self.step)}"]
        lines += [f"{far:.7f} {pad:.7f}" for far, pad in zip(self.step, self.pad)]
        # the model looks words up by bisection, so the states go in ascending order of their words
        ordered = sorted(self.states, key=lambda state: (state[4] << 20) | (state[5] << 10) | state[6])
        lines.append(f"states {len(ordered)}")
        lines += [f"{bits} {current} {previous} {earlier} {main:03x} {tap1:03x} {tap2:03x} {amps:.9e} {siemens:.6e}"
                  for bits, current, previous, earlier, main, tap1, tap2, amps, siemens in ordered]
        lines.append("end")
        Path(path).write_text("\n".join(lines) + "\n")
        self.path = Path(path)

    @classmethod
    def read(cls, path):
        path = Path(path)
        try:
            words = path.read_text().split()
        except OSError as error:
            raise ModelError(f"cannot read {path}: {error}") from error
        values, states, step, pad, position = {}, [], None, None, 0

        def take(count=1):
            nonlocal position
            if position + count > len(words):
                raise ModelError(f"{path} ends before its end line")
            taken = words[position:position + count]
            position += count
            return taken

        try:
            while True:
                key = take()[0]
                if key == "end":
                    break
                if key == "corner":
                    values["corner"] = take()[0]
                elif key in ("vterm", "rise", "fall", "rise_delay", "fall_delay"):
                    values[key] = float(take()[0])
                elif key == "step":
                    spacing, count = float(take()[0]), int(take()[0])
                    values["step_dt"] = spacing
                    samples = np.array([float(word) for word in take(2 * count)]).reshape(count, 2)
                    step, pad = samples[:, 0], samples[:, 1]
                elif key == "states":
                    for _ in range(int(take()[0])):
                        row = take(9)
                        states.append(tuple(int(word) for word in row[:4])
                                      + tuple(int(word, 16) for word in row[4:7]) + (float(row[7]), float(row[8])))
                else:
                    raise ModelError(f"unknown entry {key} in {path}")
        except ValueError as error:
            raise ModelError(f"{path} is garbled: {error}") from error
        missing = [key for key in ("corner", "vterm", "rise", "fall", "rise_delay", "fall_delay", "step_dt")
                   if key not in values]
        if missing or step is None or not states:
            raise ModelError(f"{path} lacks {', '.join(missing) or 'the step response or the states'}")
        return cls(values["corner"], values["vterm"], values["rise"], values["fall"], values["rise_delay"],
                   values["fall_delay"], values["step_dt"], step, pad, states, path)

    def currents(self, bits):
        """Pad current and output conductance by the levels of the current, previous and earlier symbol."""
        count = 2 ** bits
        current, conductance = np.full((count, count, count), np.nan), np.full((count, count, count), np.nan)
        for state in self.states:
            if state[0] == bits:
                current[state[1:4]] = state[7]
                conductance[state[1:4]] = state[8]
        if np.isnan(current).any():
            raise ModelError(f"the parameters lack states of {bits}-bit mode")
        return current, conductance


# BLOCK RUNS

def _run_ngspice(folder, name, corner, includes, parameters=()):
    """Write the corner's deck around a bench fragment, run it, and return its log."""
    text = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)[1]
    lines = [f"* {name} at {corner['name']}", f".include {corner['header']}", f".include {corner['netlist']}"]
    lines += [f".include {ROOT / include}" for include in includes]
    lines += [f".param {key}={value}" for key, value in parameters]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n" + text + "\n.end\n")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    lowered = log.lower()
    if run.returncode != 0 or "error" in lowered or "simulation interrupted" in lowered or "timestep too small" in lowered:
        raise SystemExit(f"model: the {name} run failed, see {folder / name}.log")
    return log


def _columns(path, names):
    try:
        table = np.genfromtxt(path, names=True)
    except (OSError, ValueError) as error:
        raise SystemExit(f"model: cannot read {path}: {error}")
    # wrdata headers keep the brackets, genfromtxt drops them
    found = {}
    for name in names:
        key = name.replace("(", "").replace(")", "").replace("#", "")
        if table.dtype.names is None or key not in table.dtype.names:
            raise SystemExit(f"model: {path} has no column {name}")
        found[name] = np.atleast_1d(table[key])
    found["time"] = np.atleast_1d(table[table.dtype.names[0]])
    return found


def encoder_states(folder):
    """Words of every state that the lanes drive, by bits and symbol levels, from the reference
    decode of tb/encoder_reference.sv."""
    image = folder / "encoder_states.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / source) for source in STATE_SOURCES],
                   check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    states = {}
    for line in run.stdout.splitlines():
        fields = line.split()
        if len(fields) != 7 or not fields[0].isdigit():
            continue
        bits = int(fields[0])
        gray = prbs.GRAY_2B if bits == 2 else prbs.GRAY_3B
        levels = tuple(gray[int(word)] for word in fields[1:4])
        states[(bits,) + levels] = tuple(int(word, 16) for word in fields[4:7])
    if len(states) != 4 ** 3 + 8 ** 3:
        raise SystemExit(f"model: the reference listed {len(states)} states, not {4 ** 3 + 8 ** 3}")
    return states


def sweep_order():
    """(bits, current, previous, earlier) at each point of model_levels' sweep."""
    order = []
    for bits in (2, 3):
        count = 2 ** bits
        order += [(bits, current, previous, earlier) for current in range(count)
                  for previous in range(count) for earlier in range(count)]
    return order


def level_table(folder, corner, words):
    """Pad current and output conductance of every state from the DC sweeps, checked against the
    reference words."""
    _run_ngspice(folder, "model_levels", corner, ["netlist/awg42.sp"])
    names = ["i(vsense)", "v(pad)", "v(far)", "v(vreg)"] + [f"v({gate})" for gate in GATES]
    table = _columns(folder / "levels.txt", names)
    raised = _columns(folder / "raised.txt", ["i(vsense)", "v(pad)"])
    order = sweep_order()
    for found in (table, raised):
        if len(found["time"]) != len(order):
            raise SystemExit(f"model: a levels sweep gave {len(found['time'])} of {len(order)} states")
    conductance = (raised["i(vsense)"] - table["i(vsense)"]) / (raised["v(pad)"] - table["v(pad)"])
    states = []
    for index, key in enumerate(order):
        main, tap1, tap2 = words[key]
        # the gate inputs that the deck applied, low for a group that is on
        applied = [table[f"v({gate})"][index] < corner["vdd"] / 2 for gate in GATES]
        wanted = [bool(word >> k & 1) for word in (main, tap1, tap2) for k in (0, 1, 2, 3, 5, 6, 7, 8, 9)]
        if applied != wanted:
            raise SystemExit(f"model: the levels deck's state {key} is not the reference's ({main:03x} {tap1:03x} {tap2:03x})")
        states.append(key + (main, tap1, tap2, float(table["i(vsense)"][index]), float(conductance[index])))
    return states, table


def crossing(time, values, level, start, stop, rising, last=False):
    """First (or last) time between start and stop where values cross level in the given
    direction, linear between samples."""
    window = np.nonzero((time >= start) & (time <= stop))[0]
    if window.size < 2:
        return None
    before, after = values[window[:-1]], values[window[1:]]
    found = np.nonzero((before < level) & (after >= level) if rising else (before > level) & (after <= level))[0]
    if found.size == 0:
        return None
    k = window[found[-1] if last else found[0]]
    return time[k] + (level - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k])


def edges(time, current, clock, slot, period, vdd):
    """Rise and fall (10-90%) of a pad current pulse captured at clock edge slot and released at
    the next, and the delay of its 50% points from the clock's rising 50% points."""
    on, off = (slot + 0.5) * period, (slot + 1.5) * period
    quiet = 0.1 * period

    def level(at):
        return np.mean(current[(time > at - quiet) & (time <= at)])

    low, high, after = level(on), level(off), level(off + period)
    figures = {}
    for name, start, first, second, rising in (("rise", on, low, high, True), ("fall", off, high, after, False)):
        clocked = crossing(time, clock, vdd / 2, start - period / 2, start + period / 2, True)
        middle = crossing(time, current, (first + second) / 2, start - quiet, start + period, rising)
        if clocked is None or middle is None or abs(second - first) < 1e-5:
            raise SystemExit(f"model: the {name} of the pulse at clock edge {slot} was not found")
        # The clock and the dummy's gate couple into the pad ahead of a small group's edge, so
        # the 10% and 90% points are taken on either side of the edge's own 50% point.
        early = crossing(time, current, first + 0.1 * (second - first), start - quiet, middle, rising, last=True)
        late = crossing(time, current, first + 0.9 * (second - first), middle, start + period, rising)
        if early is None or late is None:
            raise SystemExit(f"model: the {name} of the pulse at clock edge {slot} has no 10% or 90% point")
        figures[name] = late - early
        figures[f"{name}_delay"] = middle - clocked
    figures["current"] = high - low
    return figures


def pulse_slots(time, current, period, count):
    """Clock edges at which each of count one-symbol pulses of current starts, in time order.

    The level just before each clock edge (n + 1/2) periods is compared with the one before the
    next, so a pulse is a rise of at least PULSE_CURRENT at one edge and a fall back at the next.
    """
    quiet = 0.1 * period
    levels = []
    while (len(levels) + 0.5) * period - quiet < time[-1]:
        at = (len(levels) + 0.5) * period
        levels.append(np.mean(current[(time > at - quiet) & (time <= at)]))
    step = np.diff(levels)
    slots = [k for k in range(len(step) - 1) if step[k] >= PULSE_CURRENT and step[k + 1] <= -PULSE_CURRENT]
    if len(slots) != count:
        raise SystemExit(f"model: the edge run holds {len(slots)} one-symbol pulses, not {count}")
    if any(later - earlier < 2 for earlier, later in zip(slots, slots[1:])):
        raise SystemExit(f"model: the edge run's pulses start at edges {slots}, too close to part")
    return slots


def edge_rates(folder, corner, rail):
    _run_ngspice(folder, "model_edges", corner, ["benches/drivers.sp"], [("rail", f"{rail:.6f}")])
    table = _columns(folder / "edges.txt", ["v(ck)", "v(ck_hi)", "i(vsense)"])
    # vsense's current flows from the pad into the array as a negative number
    sunk = -table["i(vsense)"]
    # The pulses are found in the current, because a main lane's reaches its group one edge after
    # the lane captures it.
    slots = pulse_slots(table["time"], sunk, EDGE_PERIOD, len(EDGE_LANES))
    found = {}
    for (lane, clock), slot in zip(EDGE_LANES.items(), slots):
        found[lane] = edges(table["time"], sunk, table[clock], slot, EDGE_PERIOD, corner["vdd"])
        found[lane]["slot"] = slot
    return found


def step_response(folder, corner):
    _run_ngspice(folder, "model_step", corner, ["netlist/awg42.sp"])
    table = _columns(folder / "step.txt", ["v(far)", "v(pad)"])
    time = table["time"]
    if time[-1] < STEP_AT + STEP_LENGTH:
        raise SystemExit("model: the step run stopped before the response settled")
    grid = np.arange(0, STEP_LENGTH, STEP_DT)
    return [(np.interp(STEP_AT + grid, time, table[name]) - np.interp(STEP_AT - 0.02e-9, time, table[name]))
            / STEP_CURRENT for name in ("v(far)", "v(pad)")]


def block_runs(folder: Path, corner: dict) -> Parameters:
    """The three block runs at the corner, and the model's parameter file (model.txt) from them."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    words = encoder_states(folder)
    states, table = level_table(folder, corner, words)
    rail = float(np.median(table["v(vreg)"]))
    lanes = edge_rates(folder, corner, rail)
    step, pad = step_response(folder, corner)

    # one edge for every group: the mean of the three lane classes
    mean = {name: float(np.mean([lane[name] for lane in lanes.values()]))
            for name in ("rise", "fall", "rise_delay", "fall_delay")}
    parameters = Parameters(corner["name"], corner["vterm"], mean["rise"], mean["fall"], mean["rise_delay"],
                            mean["fall_delay"], STEP_DT, step, pad, states)
    figures = {"vreg_v": rail, "step_final_v_per_a": float(step[-1]), "pad_final_v_per_a": float(pad[-1]),
               "step_delay_ns": float(np.argmax(step < step[-1] / 2) * STEP_DT * 1e9)}
    for lane, found in lanes.items():
        figures.update({f"{name}_{lane}_ps": found[name] * 1e12 for name in ("rise", "fall", "rise_delay", "fall_delay")})
        figures[f"edge_slot_{lane}"] = found["slot"]
    for name, value in mean.items():
        figures[f"{name}_ps"] = value * 1e12
    parameters.figures = figures
    parameters.write(folder / "model.txt")
    return parameters


# RECORDS

def pattern_bits(order, count):
    """PRBS bits as model/model_bench.sv sends them: x^7 + x^6 + 1 or x^15 + x^14 + 1, seed all ones."""
    first, second = TAPS[order]
    mask = (1 << order) - 1
    state, bits = mask, np.empty(count, dtype=np.int8)
    for index in range(count):
        bit = ((state >> first) ^ (state >> second)) & 1
        state = ((state << 1) | bit) & mask
        bits[index] = bit
    return bits


def pattern_levels(bits_per_symbol, order, count):
    bits = pattern_bits(order, bits_per_symbol * count).reshape(count, bits_per_symbol)
    words = bits @ (1 << np.arange(bits_per_symbol - 1, -1, -1))
    table = prbs.GRAY_2B if bits_per_symbol == 2 else prbs.GRAY_3B
    return np.array([table[int(word)] for word in words], dtype=np.int64)


def _parameter_path(parameters):
    path = parameters.path if isinstance(parameters, Parameters) else Path(parameters)
    if path is None or not Path(path).is_file():
        raise ModelError("the parameters have no file; write them first")
    return Path(path).resolve()


def compile_bench(folder):
    image = Path(folder) / "model_bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / source) for source in BENCH_SOURCES],
                   check=True)
    return image


def first_symbol_edge(period):
    """Time of the lane clock edge from which the first symbol after reset flows in the pad."""
    return (RESET_CYCLES + PIPELINE + 0.5) * period


def record(parameters, folder, bits, period, pattern, symbols, points=POINTS):
    """Far end of the model in Icarus on pattern through rtl/encoder.sv and the model's delay line:
    time (s), far (V) and the levels sent, first symbol after reset first."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    order = PATTERNS[pattern][0] if pattern in PATTERNS else None
    if order is None:
        raise ModelError(f"unknown pattern {pattern}")
    image = compile_bench(folder)
    output = folder / f"far_{pattern}_{bits}b_{period * 1e12:.0f}ps.txt"
    output.unlink(missing_ok=True)
    run = subprocess.run(["vvp", "-n", str(image), f"+model={_parameter_path(parameters)}", f"+far={output}",
                          f"+bits={bits}", f"+period={period * 1e12:.4f}", f"+prbs={order}",
                          f"+symbols={symbols}", f"+points={points}"],
                         capture_output=True, text=True, cwd=folder)
    (output.with_suffix(".log")).write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout or not output.is_file():
        raise ModelError(f"the model stopped: {(run.stdout + run.stderr).strip()[-600:]}")
    data = np.loadtxt(output, ndmin=2)
    if data.shape[0] < points * 2:
        raise ModelError(f"the model wrote {data.shape[0]} points to {output}")
    sent = pattern_levels(bits, order, symbols)
    return data[:, 0] * 1e-12, data[:, 1], sent


def settle_symbols(parameters, period):
    """Symbols after the first one before the line's tail has settled, rounded up."""
    length = len(parameters.step) * parameters.step_dt + max(parameters.rise_delay, parameters.fall_delay)
    return int(np.ceil(length / period)) + 1


def eye(parameters, folder, bits, period, pattern):
    """Eye of one whole pattern period, scored by clomod/eye.py once the line's tail has settled."""
    length = PATTERNS[pattern][1]
    if not isinstance(parameters, Parameters):
        parameters = Parameters.read(parameters)
    settle = settle_symbols(parameters, period)
    time, far, sent = record(parameters, folder, bits, period, pattern, settle + length + 8)
    start = first_symbol_edge(period) + settle * period
    # the symbol in flight over the first scored period
    nominal = settle - int(round((parameters.rise_delay + np.argmax(parameters.step < parameters.step[-1] / 2)
                                  * parameters.step_dt) / period))
    return eyes.measure(time, far, sent, 2 ** bits, period, start, length, range(nominal - 4, nominal + 5))


# WORST PATTERN

def _integral(samples, spacing):
    grid = np.arange(len(samples)) * spacing
    integral = np.concatenate(([0.0], np.cumsum(0.5 * spacing * (samples[1:] + samples[:-1]))))

    def at(t):
        t = np.asarray(t, float)
        inside = np.interp(t, grid, integral)
        beyond = integral[-1] + samples[-1] * (t - grid[-1])
        return np.where(t <= 0, 0.0, np.where(t >= grid[-1], beyond, inside))

    return at


def kernel(parameters):
    """The model's far-end response per ampere to a ramped change of pad current at a clock edge,
    as a function of (rising, times)."""
    integral_at = _integral(parameters.step, parameters.step_dt)

    def response(rising, times):
        width = (parameters.rise if rising else parameters.fall) / 0.8
        delay = parameters.rise_delay if rising else parameters.fall_delay
        times = np.asarray(times, float)
        return (integral_at(times - delay + width / 2) - integral_at(times - delay - width / 2)) / width

    return response


def wander(parameters, period, count):
    """w(m): the pad response averaged over the m-th symbol after a change, less its final value."""
    integral_at = _integral(parameters.pad, parameters.step_dt)
    edges = integral_at(period * np.arange(count + 1))
    return np.diff(edges) / period - parameters.pad[-1]


def superpose(parameters, bits, sequences, period, cursor, offset):
    """The model's far end offset after the clock edge of symbol cursor, for each row of
    sequences (levels in the order sent, the first standing long before), by the model's equations."""
    current, conductance = parameters.currents(bits)
    sequences = np.atleast_2d(np.asarray(sequences, dtype=int))
    settle = settle_symbols(parameters, period)
    lead = settle + 2
    levels = np.concatenate((np.repeat(sequences[:, :1], lead, axis=1), sequences), axis=1)
    previous = np.concatenate((levels[:, :1], levels[:, :-1]), axis=1)
    earlier = np.concatenate((levels[:, :1], previous[:, :-1]), axis=1)
    source, siemens = current[levels, previous, earlier], conductance[levels, previous, earlier]
    gamma = siemens / (1 - siemens * parameters.pad[-1])
    weights = wander(parameters, period, settle + 1)

    # pad current of each symbol with the correction for the pad's distance from its DC voltage
    count = levels.shape[1]
    change = np.zeros(levels.shape)
    correction, last_source, present = np.zeros(len(levels)), np.zeros(len(levels)), np.zeros(len(levels))
    for k in range(count):
        span = min(k, settle)
        history = change[:, k - span:k][:, ::-1] @ weights[1:span + 1] if span else 0.0
        correction = gamma[:, k] * (weights[0] * (source[:, k] - last_source - correction) + history) \
            / (1 - gamma[:, k] * weights[0])
        last_source = source[:, k]
        change[:, k] = last_source + correction - present
        present = last_source + correction

    response = kernel(parameters)
    times = offset + period * (cursor + lead - np.arange(count))
    rise, fall = response(True, times), response(False, times)
    return parameters.vterm + np.sum(change * np.where(change > 0, rise, fall), axis=1)


def refine(parameters, bits, sequence, period, cursor, offset, low):
    """Single-symbol changes of sequence, away from the cursor, that push the model's far end
    further down (low) or up, taken one at a time, steepest first, until none is left."""
    count = 2 ** bits
    sequence = np.array(sequence)
    value = superpose(parameters, bits, [sequence], period, cursor, offset)[0]
    while True:
        variants = []
        for position in range(len(sequence)):
            for level in range(count):
                if position != cursor and level != sequence[position]:
                    variant = sequence.copy()
                    variant[position] = level
                    variants.append(variant)
        values = superpose(parameters, bits, variants, period, cursor, offset)
        pick = np.argmin(values) if low else np.argmax(values)
        if (values[pick] < value - 1e-7) if low else (values[pick] > value + 1e-7):
            sequence, value = variants[pick], values[pick]
        else:
            return value


def worst_eye(parameters, bits, period, phases=32):
    """Worst-pattern eye (V) by peak distortion at the best phase, every sub-eye at one phase.

    Each symbol's DC current depends on its own level and the two before it, so the sequences
    that push each level furthest are found exactly by dynamic programming over the last three
    levels, with the model's shaped steps and the DC currents. Those sequences are then run
    through the model's full equations, output conductance included, and changed one symbol at a
    time while that makes them worse, at the best phases until no other phase can be better.
    """
    if not isinstance(parameters, Parameters):
        parameters = Parameters.read(parameters)
    current, _ = parameters.currents(bits)
    count = 2 ** bits
    settle = settle_symbols(parameters, period)
    response = kernel(parameters)
    pulse = response(True, np.arange(0, settle * period, period / phases))
    pulse = pulse - np.concatenate((np.zeros(phases), pulse[:-phases]))
    peak = np.argmax(np.abs(pulse)) * period / phases
    # dI of a symbol of levels (x0, x1, x2) after one of (x1, x2, x3), indexed [x0, x1, x2, x3]
    change = current[:, :, :, None] - current[None, :, :, :]
    rising = change > 0

    candidates = []
    for phase in peak - period / 2 + period * np.arange(phases) / phases:
        ahead = max(0, int(np.floor(phase / period)))
        offsets = phase + period * np.arange(settle, -ahead - 1, -1)
        rise, fall = response(True, offsets), response(False, offsets)

        def extreme(level, pick):
            # value[x0, x1, x2]: far end summed up to symbol x0, the first state long settled
            value = parameters.step[-1] * current
            choices = []
            for index in range(1, len(offsets)):
                total = value[None, :, :, :] + change * np.where(rising, rise[index], fall[index])
                choice = (np.argmin if pick == "low" else np.argmax)(total, axis=3)
                value = np.take_along_axis(total, choice[..., None], axis=3)[..., 0]
                if index == settle:
                    keep = np.zeros(count, bool)
                    keep[level] = True
                    value = np.where(keep[:, None, None], value, np.inf if pick == "low" else -np.inf)
                choices.append(choice)
            state = np.unravel_index((np.argmin if pick == "low" else np.argmax)(value), value.shape)
            sequence = list(state[::-1])
            for choice in reversed(choices):
                sequence.insert(0, int(choice[tuple(sequence[2::-1])]))
            return sequence

        rows = [extreme(level, "low") for level in range(count - 1)] + \
               [extreme(level, "high") for level in range(1, count)]
        # sequences start two symbols before the first offset's
        values = superpose(parameters, bits, rows, period, settle + 2, phase)
        candidates.append((float((values[:count - 1] - values[count - 1:]).min()), phase, rows))

    # Refining only lowers an eye, so phases are taken best first until the next cannot win.
    best = -np.inf
    for opening, phase, rows in sorted(candidates, key=lambda candidate: -candidate[0]):
        if opening <= best:
            break
        values = np.array([refine(parameters, bits, row, period, settle + 2, phase, index < count - 1)
                           for index, row in enumerate(rows)])
        best = max(best, float((values[:count - 1] - values[count - 1:]).min()))
    return best
