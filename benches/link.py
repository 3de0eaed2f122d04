#!/usr/bin/env python3
"""Whole transmitter on transistors with the encoder acting: PRBS-7 over the ladder, eye and errors at the far end."""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from clomod import eye, model, netlist, prbs, rail, wave  # noqa: E402

# link_2b passes through the deepest 3-bit symbol (hazard) before its 2-bit record: tb/link_source.sv
# The largest time step keeps the eye within 0.2 mV, the levels within 1.5 mV and the rail figures
# within 0.05 mV of runs at reltol 1e-3 and 20 ps (doc/notes/link-cpu.md); 2-bit mode needs 20 ps.
MODES = {
    "2b": {"bits": 2, "period": 1.25e-9, "mode": 0, "hazard": 1, "preroll": 120e-9, "step": 20e-12},
    "3b": {"bits": 3, "period": 3.0e-9, "mode": 1, "hazard": 0, "preroll": 80e-9, "step": 50e-12},
}
# With hazard set, sent symbols 2 to 5 are the deepest 3-bit symbol and 10 and 11 a shallow one
# (level 2, groups 5 to 9 off), among the 2-bit PRBS (tb/link_source.sv).
DEEP_FROM, DEEP_COUNT, SHALLOW_FROM, SHALLOW_COUNT = 2, 4, 10, 2
DEEP_DEPTH = 0.245      # V below the lowest 2-bit level, half the way to the deepest 3-bit level
AFTER_SWITCH = 4        # 2-bit symbols after the switch printed; all but the first are sliced
# Flop nodes that hold the lanes' states (low turns the state on); lanes 5 to 9 start from them
# in link_2b, as after a power-up before the static clear acts.
PRESET = {"xlmain": ["stored_next", "stored"], "xltaps": ["stored_tap1", "stored_tap2"]}
SCORED = 127            # one whole PRBS-7 period of symbols
RESET_CYCLES = 4
SETTLE_BAND = 1e-3      # vreg within 0.1% of its running value
CABLE_DELAY = 8.4e-9
REXT = 17.5e3           # external 1% reference, moved to the corner's tolerance edge
IBIAS = 10e-6           # level reference, sunk from the ibias pin
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LANE_INPUT = "5f"       # a predriver's d input with its wire, estimated
ROUTED = ROOT / "build/flow/encoder_routed.sp"
CLOCK_WIRE = "27f"      # ck_enc from the clock buffer to the encoder's clk port, estimated as in the lane bench
ENCODER_CYCLES = 24
STRETCH_PERIOD = 1 / 533e6     # 3-bit mode at 533 MS/s, judged on the model alone
# ck_enc to the lanes' inputs beyond the d_cosim delay: input bridge, output bridge and driver
BRIDGE_DELAY = 80e-12
# Each corner takes the routed encoder's latest output at the slow Liberty, or its earliest at the
# fast one where hold binds.
ENCODER_TIMING = {"ss_85C_1v08": "latest", "ss_0C_1v08": "latest", "tt_27C_1v20": "latest",
                  "ff_0C_1v32": "earliest"}


def environment(name):
    value = os.environ.get(name)
    if value is None:
        sys.exit(f"link: {name} is not set; run this bench through signoff")
    return value


def signoff_corner():
    """The corner that signoff runs this bench at, from its environment."""
    return {
        "name": environment("SIGNOFF_CORNER"),
        "vdd": float(environment("SIGNOFF_VDD")),
        "vterm": float(environment("SIGNOFF_VTERM")),
        "rext_scale": float(environment("SIGNOFF_REXT_SCALE")),
        "header": environment("SIGNOFF_HEADER"),
        "netlist": environment("SIGNOFF_NETLIST"),
    }


def compile_source(folder):
    """The PRBS source and encoder for d_cosim, compiled into the run folder."""
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "link_source.vvp"),
                    str(ROOT / "tb/link_source.sv"), str(ROOT / "rtl/encoder.sv")], check=True)


def deep_end(setup):
    """Symbols after reset up to the end of a hazard run's 3-bit symbols."""
    return SHALLOW_FROM + SHALLOW_COUNT if setup["hazard"] else 0


def latency(period):
    """Encoder and the main lanes' two flops plus the cable's flight time."""
    return CABLE_DELAY + (RESET_CYCLES + 4) * period


def outputs():
    """The encoder's output word, lowest bit first."""
    return [f"main{k}" for k in range(10)] + ["mask", "mode_q"]


def lanes():
    """Outputs that enter the transmitter; group 4 is empty, mode_q goes to the clock buffer."""
    return [name for name in outputs() if name not in ("main4", "mode_q")]


def gates():
    """Gate lines of the array's groups, as named in netlist/clomod.sp."""
    groups = [k for k in range(10) if k != 4]
    return [f"g_{kind}{k}" for kind in ("main", "tap1_", "tap2_") for k in groups]


def encoder_delay(corner, step):
    """The d_cosim delays for the corner from the routed encoder's output window (encoder_flow),
    and the arrivals they stand for, in seconds after ck_enc: one for the enables (main and mask)
    and one for mode_q, which leaves its own register. step is the run's largest time step.

    The input bridge reads ck_enc at the run's time points, so it sees an edge up to one step
    late. Where the earliest output binds, the delay leaves that step out as well as the bridges."""
    sys.path.insert(0, str(ROOT / "benches"))
    import encoder_flow  # noqa: E402
    kind = ENCODER_TIMING.get(corner["name"])
    if kind is None:
        sys.exit(f"link: no encoder timing for the corner {corner['name']}")
    arrivals, delays = {}, {}
    groups = (("enables", [name for name in encoder_flow.OUTPUTS if name != "mode_q"]), ("mode_q", ["mode_q"]))
    for group, names in groups:
        window = encoder_flow.output_window(ROOT / "build/flow", names=names)
        if kind == "latest":
            arrivals[group] = delays[group] = window["latest_slow_ns"] * 1e-9
            continue
        arrivals[group] = window["earliest_fast_ns"] * 1e-9
        delays[group] = arrivals[group] - BRIDGE_DELAY - step
        if delays[group] <= 0:
            sys.exit(f"link: the encoder's earliest {group} output is inside the bench's bridges")
    return kind, arrivals, delays


def deck(setup, corner, stop, delays, hold=None, load=None, analysis=None, source="link_source", cable=True):
    """The whole-circuit deck, with the encoder's enables and mode_q each delays[...] after
    ck_enc. hold forces vreg
    (the load run); load is the lanes' average vreg current, carried by the operating point until
    the clock starts. source is the compiled d_cosim source in the run folder; without the cable
    the pad is terminated at once."""
    period = setup["period"]
    names = lanes()
    # d_cosim maps its port list onto the vector most significant bit first: out[11] is mode_q
    vector = " ".join(f"dn_{name}" for name in reversed(outputs()))
    digital = " ".join(["dn_mode_q"] + [f"dn_{name}" for name in reversed(names)])
    bridged = " ".join(["an_mode_q"] + [f"an_{name}" for name in reversed(names)])
    lines = [
        f"* link_{setup['bits']}b at {corner['name']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {ROOT}/netlist/clomod.sp",
        f".include {ROOT}/netlist/awg42.sp",
        f".include {ROOT}/benches/drivers.sp",
        # An eye needs 1 mV on 50 mV steps; these tolerances keep it (doc/notes/link-cpu.md).
        ".option reltol=2e-3 chgtol=1e-13",
        "",
        "* SUPPLIES",
        f"vvdd vdd 0 {corner['vdd']}",
        f"vbench bench 0 {corner['vdd']}",
        f"vterm term 0 {corner['vterm']}",
        "",
        "* CLOCK, ENABLE, MODE",
        f"vclk clk_src 0 pulse({corner['vdd']} 0 {period / 2} 40p 40p {period / 2 - 40e-12} {period})",
        "xclkdrv clk_src clk bench 0 bench_inv",
        # enabled from the operating point on; servo_start covers the start from enable
        "ven en_src 0 0",
        "xendrv en_src enable bench 0 bench_inv",
        # the clock buffer takes the encoder's registered mode (mode_q), driven below
        f"vmode mode_in 0 {corner['vdd'] if setup['mode'] else 0}",
        f"vhazard hazard_in 0 {corner['vdd'] if setup['hazard'] else 0}",
        f"ibias ibias 0 {IBIAS}",
        f"rext rext 0 {REXT * corner['rext_scale']}",
        "cpad_rext rext 0 300f",
        "",
        "* ENCODER AND PRBS SOURCE IN ICARUS",
        f"vrst rst 0 pwl(0 0 {RESET_CYCLES * period} 0 {RESET_CYCLES * period + 50e-12} {corner['vdd']})",
        f"aadc [ck_enc rst mode_in hazard_in] [d_ck d_rst d_mode d_hazard] to_digital",
        f".model to_digital adc_bridge(in_low={corner['vdd'] / 2} in_high={corner['vdd'] / 2} rise_delay=10p fall_delay=10p)",
        f"asource [d_ck d_rst d_mode d_hazard] [{vector}] null source",
        # ngspice lowers the case of a path in sim_args, so the source is named from the run folder.
        # The source delays its enables and mode_q itself (one Icarus instance serves a run).
        f'.model source d_cosim simulation="ivlng" delay=1p sim_args=["./{source}.vvp" '
        f'"+enable_delay={delays["enables"] * 1e12:.0f}" "+mode_delay={delays["mode_q"] * 1e12:.0f}"]',
        f"adac [{digital}] [{bridged}] to_analog",
        "",
        "* ENCODER CLOCK PORT",
        f".include {STDCELL}",
        f"cw_ck_enc ck_enc 0 {CLOCK_WIRE}",
        *clock_port(ROUTED),
        f".model to_analog dac_bridge(out_low=0 out_high={corner['vdd']} t_rise=60p t_fall=60p input_load=1f)",
    ]
    lines += [f"xdrv_{name} an_{name} {name} bench 0 bench_inv" for name in names + ["mode_q"]]
    lines += [
        "",
        "* TRANSMITTER, CABLE, TERMINATION",
        f"xdut {' '.join(names)} clk ck_enc enable mode_q ibias rext pad vdd 0 clomod",
        *(["xcable pad far 0 awg42", "rterm far term 50"] if cable else ["rterm pad term 50"]),
        "",
    ]
    if setup["hazard"]:
        # as after a power-up in 2-bit mode: the gated lanes' flops hold a 1 until their static clear acts
        lines += [f".ic v(xdut.{lane}{k}.{node})=0" for lane, nodes in PRESET.items() for node in nodes
                  for k in (5, 6, 7, 8, 9)]
    if hold is not None:
        lines += [f"vhold xdut.vreg 0 {hold}"]
    if load is not None:
        lines += [f"iload xdut.vreg 0 pwl(0 {load} {period / 2} {load} {period} 0)"]
    lines += analysis or [
        ".save v(far) v(xdut.vreg) i(vvdd) v(ck_enc) v(main0)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 5p {stop} 0 {setup['step'] * 1e12:.0f}p",
        "wrdata wave.txt v(far) v(xdut.vreg) i(vvdd) v(ck_enc) v(main0)",
        "rusage all",
        ".endc",
    ]
    return "\n".join(lines + [".end"]) + "\n"


def clock_port(path):
    """What ck_enc drives at the routed encoder's clk port: the port's extracted wire and the cells
    on it, each with its output net's wire. The cells run from the bench supply, since the
    encoder's own run (encoder_deck) pays their switching."""
    text = Path(path).read_text(errors="replace").replace("\n+", " ")
    body = re.search(r"^\.subckt\s+encoder_routed\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if body is None:
        sys.exit(f"link: no encoder_routed subcircuit in {path}")
    lines = [line.split() for line in body[1].splitlines() if line.strip() and not line.startswith("*")]
    cells = [words for words in lines if words[0].lower().startswith("x") and "clk" in words[1:-1]]
    if not cells:
        sys.exit(f"link: no cell on the routed encoder's clk port in {path}")
    rename = {"clk": "ck_enc", "vdd": "bench", "vss": "0"}
    nets = {"clk"} | {net for words in cells for net in words[1:-1]} - {"vdd", "vss"}
    wires = [words for words in lines if words[0].lower().startswith("c") and words[1] in nets]
    if "clk" not in {words[1] for words in wires}:
        sys.exit(f"link: no wire capacitance on the routed encoder's clk port in {path}")

    def node(net):
        return rename.get(net, f"enc_{net}")

    return ([f"{words[0]}_port {' '.join(node(net) for net in words[1:-1])} {words[-1]}" for words in cells]
            + [f"{words[0]}_port {node(words[1])} 0 {words[3]}" for words in wires])


def encoder_deck(corner, cycles):
    """The routed encoder on the kit's cells, with its clock tree, hold buffers and wire loads,
    clocked with the same PRBS-7 words. The bench driver pays the clk port's input, which the
    whole-circuit run puts on ck_enc."""
    period = MODES["2b"]["period"]
    symbols = prbs.prbs7_bits(2 * cycles).reshape(cycles, 2)
    vdd, edge = corner["vdd"], 40e-12
    lines = [
        "* encoder power at " + corner["name"],
        f".include {corner['header']}",
        f".include {STDCELL}",
        f".include {ROOT}/build/flow/encoder_routed.sp",
        f".include {ROOT}/benches/drivers.sp",
        ".option reltol=1e-3",
        f"venc vdd_enc 0 {vdd}",
        f"vbench bench 0 {vdd}",
        f"vclk clk_src 0 pulse({vdd} 0 {period / 2} {edge} {edge} {period / 2 - edge} {period})",
        "xclkdrv clk_src clk bench 0 bench_inv",
        f"vrst rst_src 0 pwl(0 {vdd} {2 * period} {vdd} {2 * period + edge} 0)",
        "xrstdrv rst_src rst_n bench 0 bench_inv",
        f"vmode mode_src 0 {vdd}",
        "xmodedrv mode_src mode bench 0 bench_inv",
        f"vdata2 data2_src 0 {vdd}",
        "xdata2drv data2_src data_2 bench 0 bench_inv",
    ]
    for bit in (1, 0):
        # data change a quarter period after the encoder's clock edge, inverted by the bench driver
        points = [f"0 {vdd}"]
        for index, word in enumerate(symbols):
            level = vdd * (1 - word[1 - bit])
            at = (index + 1) * period + period / 4
            points += [f"{at:.4e} {points[-1].split()[1]}", f"{at + edge:.4e} {level}"]
        lines += [f"vdata{bit} data{bit}_src 0 pwl({' '.join(points)})",
                  f"xdata{bit}drv data{bit}_src data_{bit} bench 0 bench_inv"]
    ports = routed_ports(ROOT / "build/flow/encoder_routed.sp")
    inputs = ["clk", "rst_n", "mode", "data_2", "data_1", "data_0"]
    missing = [name for name in inputs + ["vdd", "vss"] if name not in ports]
    if missing:
        sys.exit(f"link: the routed encoder has no port {', '.join(missing)}")
    pins = [name for name in ports if name not in inputs + ["vdd", "vss"]]
    supplies = {"vdd": "vdd_enc", "vss": "0"}
    lines += [f"xenc {' '.join(supplies.get(name, name) for name in ports)} encoder_routed"]
    # every output loaded as a lane's d input; main_4 has no lane and keeps only its port
    lines += [f"cload_{name} {name} 0 {LANE_INPUT}" for name in pins if name != "main_4"]
    start, stop = 4 * period, cycles * period
    lines += [
        ".control",
        f"tran 5p {stop}",
        f"meas tran encoder_current avg i(venc) from={start} to={stop}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def routed_ports(path):
    """Ports of the routed encoder's subcircuit, in order."""
    text = Path(path).read_text(errors="replace")
    match = re.search(r"^\.subckt\s+encoder_routed\s+((?:.*\n\+.*)*.*)$", text, re.M | re.I)
    if match is None:
        sys.exit(f"link: no encoder_routed subcircuit in {path}")
    return match[1].replace("\n+", " ").split()


def measure(folder, name, text, figure):
    """Run a short deck and return the one figure it prints."""
    (folder / f"{name}.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    found = [line.split("=", 1)[1].split()[0] for line in run.stdout.splitlines() if line.strip().startswith(figure)]
    if run.returncode != 0 or len(found) != 1 or "failed" in found[0]:
        sys.exit(f"link: the {name} run gave no {figure}, see {folder / name}.log")
    return found[0]


def smooth(time, values, window):
    """Moving average over window seconds, on a uniform grid."""
    grid = np.arange(time[0], time[-1], window / 20)
    resampled = np.interp(grid, time, values)
    kernel = np.ones(20) / 20
    return grid, np.convolve(resampled, kernel, mode="same")


def settled(time, vreg, period, symbols):
    """End of the servo's start-up.

    vreg, averaged over 16 symbols, goes on wandering with the data by more than 0.1%, and that
    wander repeats with the pattern. Its range over the last whole PRBS-7 period of the run, widened
    by 0.1% of the rail, is the band; the start-up ends where the average enters the band for good.
    Returns that time, the running value and the wander (the width of the range).
    """
    grid, average = smooth(time, vreg, 16 * period)
    keep = (grid > grid[0] + 8 * period) & (grid < grid[-1] - 8 * period)
    grid, average = grid[keep], average[keep]
    tail = average[grid >= grid[-1] - symbols * period]
    running, low, high = tail.mean(), tail.min(), tail.max()
    outside = np.nonzero((average < low - SETTLE_BAND * running) | (average > high + SETTLE_BAND * running))[0]
    return (grid[outside[-1] + 1] if outside.size else grid[0]), running, high - low


def sent_levels(setup, count):
    """Levels in the order sent; in a hazard run the deepest 3-bit symbols (marked -1) and the
    shallow ones (-2) sit in the PRBS."""
    levels = prbs.levels(setup["bits"], count)
    if not setup["hazard"]:
        return levels
    between = SHALLOW_FROM - DEEP_FROM - DEEP_COUNT
    return np.concatenate((levels[:DEEP_FROM], np.full(DEEP_COUNT, -1), levels[DEEP_FROM:DEEP_FROM + between],
                           np.full(SHALLOW_COUNT, -2), levels[DEEP_FROM + between:]))[:count]


def switch_errors(time, far, setup, start, found, sent):
    """The 3-bit symbols sent before the 2-bit record and the first 2-bit symbols after them,
    sampled at the record's phase.

    A lane of groups 5 to 9 cleared before the last deep symbol left it shows up as a deep symbol
    well above the deepest level: each must lie more than DEEP_DEPTH below the mean of the lowest
    2-bit level. The shallow 3-bit symbols (groups 5 to 9 off, their taps on after a 2-bit
    symbol) must lie less than DEEP_DEPTH below it and below the highest 2-bit level, so that a
    group of 5 to 9 left on shows. A tap of groups 5 to 9 switched on after them, as a line of
    complements would do, pulls the 2-bit symbols down by more than half a step until the lanes are
    cleared, two symbols later: the second to fourth 2-bit symbols are sliced at the record's
    thresholds and must decode as sent. The first is only printed, because the standing current of
    the 3-bit taps that leaves with it has no tap of its own to cancel its tail on the cable (12 to
    37 mV low at the corners, doc/notes/link-mode-switch.md).
    """
    period = setup["period"]
    first_after = SHALLOW_FROM + SHALLOW_COUNT

    def sample(first, count):
        at = start + found.phase + period * (np.arange(first, first + count) - found.lag)
        if at[0] < time[0]:
            sys.exit("link: the record does not reach back to the 3-bit symbols before it")
        return np.interp(at, time, far)

    deep = sample(DEEP_FROM, DEEP_COUNT)
    shallow = sample(SHALLOW_FROM, SHALLOW_COUNT)
    after = sample(first_after, AFTER_SWITCH)
    for index, value in enumerate(deep):
        print(f"deep_{index}_v = {value:.4f}")
    for index, value in enumerate(shallow):
        print(f"shallow_{index}_v = {value:.4f}")
    errors = int(np.count_nonzero(deep >= found.means[-1] - DEEP_DEPTH))
    errors += int(np.count_nonzero((shallow <= found.means[-1] - DEEP_DEPTH) | (shallow >= found.means[0])))
    decided = (after[:, None] < found.thresholds[None, :]).sum(axis=1)
    expected = sent[first_after:first_after + AFTER_SWITCH]
    for index, (value, level) in enumerate(zip(after, expected)):
        print(f"after_switch_{index}_v = {value:.4f} (level {level})")
    errors += int(np.count_nonzero(decided[1:] != expected[1:]))
    print(f"mode_switch_errors = {errors}")
    return errors


def encoder_output(time, clock, line, vdd):
    """Delay from each rising ck_enc to the next change of one lane input, averaged over the record."""
    def crossings(values):
        above = values > vdd / 2
        index = np.nonzero(above[:-1] != above[1:])[0]
        fraction = (vdd / 2 - values[index]) / (values[index + 1] - values[index])
        return time[index] + fraction * (time[index + 1] - time[index]), above[index + 1]

    edges, rising = crossings(clock)
    edges = edges[rising]
    changes, _ = crossings(line)
    delays = []
    for change in changes:
        before = edges[edges < change]
        if before.size:
            delays.append(change - before[-1])
    if len(delays) < 4:
        sys.exit("link: the lane input main0 changed fewer than four times")
    return float(np.median(delays))


def model_runs(folder, corner, setup):
    """The model at this corner from its own block runs: PRBS-7 in the bench's mode, and in
    3-bit mode a PRBS-15 record at 533 MS/s."""
    folder.mkdir(exist_ok=True)
    parameters = model.block_runs(folder, corner)
    found = {"prbs7": model.eye(parameters, folder, setup["bits"], setup["period"], "prbs7")}
    if setup["bits"] == 3:
        found["stretch"] = model.eye(parameters, folder, 3, STRETCH_PERIOD, "prbs15")
    return found


def score(folder, setup, stop, vdd, scored):
    """Figures of a finished run from its wave.txt: pre-roll, errors, eye, levels, vreg, core power."""
    period, bits = setup["period"], setup["bits"]
    delay = latency(period)
    columns = wave.read(folder / "wave.txt", ["v(far)", "v(xdut.vreg)", "i(vvdd)", "v(ck_enc)", "v(main0)"], until=stop)
    time, far, vreg, supply = columns["time"], columns["v(far)"], columns["v(xdut.vreg)"], columns["i(vvdd)"]

    settle, running, wander = settled(time, vreg, period, scored)
    print(f"preroll_ns = {settle * 1e9:.2f}")
    print(f"vreg_wander_mv = {wander * 1e3:.2f}")
    start = max(settle, RESET_CYCLES * period) + delay
    count = int((time[-1] - start) / period) - 2
    print(f"scored_symbols = {count}")
    if count < scored:
        sys.exit(f"link: vreg settled at {settle * 1e9:.1f} ns, which leaves {count} of {scored} symbols to score")
    count = scored

    sent = sent_levels(setup, count + int(stop / period) + 20)
    nominal = int(round((start - delay) / period)) - RESET_CYCLES
    found = eye.measure(time, far, sent, 2 ** bits, period, start, count,
                        range(max(deep_end(setup), nominal - 16), nominal + 16))
    switched = switch_errors(time, far, setup, start, found, sent) if setup["hazard"] else 0
    print(f"symbol_errors = {found.errors + switched}")
    print(f"record_errors = {found.errors}")
    print(f"eye_mv = {found.eye * 1e3:.2f}")
    print(f"phase_ps = {found.phase * 1e12:.0f}")
    for level, mean in enumerate(found.means):
        print(f"level_{level}_v = {mean:.4f}")
    (folder / "eye.json").write_text(json.dumps({
        "period": period, "start": start, "count": count, "phase": found.phase, "lag": found.lag,
        "thresholds": found.thresholds.tolist(), "eye_mv": found.eye * 1e3, "errors": found.errors}))

    # RAIL
    # vreg is read over the same symbols at the near end, one cable delay earlier.
    means = rail.symbol_means(time, vreg, start - CABLE_DELAY, period, count)
    print(f"vreg_symbol_ptp_mv = {np.ptp(means) * 1e3:.2f}")
    print(f"vreg_ripple_mv = {rail.ripple(time, vreg, start - CABLE_DELAY, period, count) * 1e3:.2f}")

    window = (time >= start) & (time <= start + count * period)
    print(f"vreg_v = {running:.4f}")
    current = np.sum((supply[window][1:] + supply[window][:-1]) / 2 * np.diff(time[window])) / np.ptp(time[window])
    power = -current * vdd
    print(f"core_power_mw = {power * 1e3:.4f}")
    output = encoder_output(time, columns["v(ck_enc)"], columns["v(main0)"], vdd)
    return power, found, output


def run_statistics(log):
    """Where the run's time went, from ngspice's rusage report."""
    wanted = {
        "timepoints_accepted": "Accepted timepoints",
        "timepoints_rejected": "Rejected timepoints",
        "newton_iterations": "Transient iterations",
        "equations": "Circuit Equations",
        "load_s": "Transient load time",
        "factor_s": "Transient factor time",
        "solve_s": "Transient solve time",
        "analysis_s": "Transient analysis time",
    }
    found = {}
    for name, label in wanted.items():
        match = re.findall(rf"^{label} = ([-+0-9.eE]+)\s*$", log, re.M)
        if len(match) != 1:
            sys.exit(f"link: no single '{label}' in ngspice's rusage report")
        found[name] = float(match[0])
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=sorted(MODES))
    parser.add_argument("--preroll", type=float, help="s of run allowed for the servo to settle")
    parser.add_argument("--scored", type=int, default=SCORED, help="symbols to score (short runs)")
    parser.add_argument("--plain", action="store_true", help="PRBS-7 alone, without the mode hazard")
    arguments = parser.parse_args()
    setup = dict(MODES[arguments.mode])
    if arguments.plain:
        setup["hazard"] = 0
    period = setup["period"]

    folder = Path(environment("SIGNOFF_DIR"))
    corner = signoff_corner()
    compile_source(folder)

    # The model's block runs and records take one more thread beside the transistor run.
    background = ThreadPoolExecutor(max_workers=1)
    modelled = background.submit(model_runs, folder / "model", corner, setup)

    # ENCODER TIMING
    # The outputs change at the routed encoder's own figure for the corner, which the run's
    # measured delay from ck_enc to a lane input must cover (encoder_window_margin_ps).
    kind, arrivals, delay = encoder_delay(corner, setup["step"])
    for group in arrivals:
        print(f"encoder_{group}_{kind}_ps = {arrivals[group] * 1e12:.1f}")
        print(f"encoder_{group}_cosim_delay_ps = {delay[group] * 1e12:.0f}")
    arrival = arrivals["enables"]

    preroll = setup["preroll"] if arguments.preroll is None else arguments.preroll
    # two symbols beyond the scored record for the encoder's delay (up to one symbol)
    stop = preroll + latency(period) + (arguments.scored + 14) * period

    # Idle rail, then the lanes' average draw from it with vreg held there. The scored run starts
    # from an operating point that carries this current, so the servo has almost nothing to correct.
    idle = float(measure(folder, "idle", deck(setup, corner, 0, delay, analysis=[
        ".control", "op", "let idle_vreg = v(xdut.vreg)", 'echo "idle_vreg = $&idle_vreg"', ".endc"]), "idle_vreg"))
    # after the deep 3-bit symbols of a hazard run
    first = RESET_CYCLES + 5 + deep_end(setup)
    window = first * period, (first + 8) * period
    load = -float(measure(folder, "load", deck(setup, corner, 0, delay, hold=idle, analysis=[
        ".save i(vhold)", ".control", f"tran 5p {window[1]} 0 20p",
        f"meas tran lane_load avg i(vhold) from={window[0]} to={window[1]}", ".endc"]), "lane_load"))
    print(f"idle_vreg_v = {idle:.4f}")
    print(f"lane_load_ua = {load * 1e6:.2f}")

    (folder / "link.sp").write_text(deck(setup, corner, stop, delay, load=load))
    kinds = netlist.tally(folder / "link.sp")
    print(f"devices = {sum(kinds.values())}")
    print(f"transistors = {sum(number for kind, number in kinds.items() if kind.startswith('sg13_lv_'))}")
    with open(folder / "link.log", "w") as log:
        run = subprocess.Popen(["ngspice", "-b", "link.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(run.pid, 0)
    print(f"cpu_s = {usage.ru_utime:.1f}")
    text = (folder / "link.log").read_text(errors="replace")
    if os.waitstatus_to_exitcode(status) != 0 or re.search("simulation interrupted|timestep too small", text, re.I):
        sys.exit(f"link: ngspice failed, see {folder / 'link.log'}")
    for name, value in run_statistics(text).items():
        print(f"{name} = {value:.6g}")

    power, found, output = score(folder, setup, stop, corner["vdd"], arguments.scored)
    print(f"encoder_output_ps = {output * 1e12:.1f}")
    margin = output - arrival if kind == "latest" else arrival - output
    print(f"encoder_window_margin_ps = {margin * 1e12:.1f}")

    # MODEL AGAINST TRANSISTORS
    # Both eyes are the smallest opening of one whole PRBS-7 period at the best phase. The error
    # stays positive when the transistors' eye is closed, so it never passes its row by its sign.
    figures = modelled.result()
    background.shutdown()
    modelled_eye = figures["prbs7"].eye
    print(f"model_eye_mv = {modelled_eye * 1e3:.2f}")
    print(f"model_eye_error_pct = {abs(modelled_eye / found.eye - 1) * 100:.2f}")
    if "stretch" in figures:
        print(f"model_eye_533_mv = {figures['stretch'].eye * 1e3:.2f}")
        print(f"model_errors_533 = {figures['stretch'].errors}")

    if setup["bits"] == 2:
        encoder = -float(measure(folder, "encoder", encoder_deck(corner, ENCODER_CYCLES), "encoder_current")) * corner["vdd"]
        print(f"encoder_power_mw = {encoder * 1e3:.4f}")
        print(f"supply_power_mw = {(power + encoder) * 1e3:.4f}")
    print(f"cpu_total_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    main()
