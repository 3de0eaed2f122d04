#!/usr/bin/env python3
"""Whole transmitter on transistors with the encoder acting: PRBS-7 over the ladder, eye and errors at the far end."""

import argparse
import json
import os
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
MODES = {
    "2b": {"bits": 2, "period": 1.25e-9, "mode": 0, "hazard": 1, "preroll": 120e-9},
    "3b": {"bits": 3, "period": 3.0e-9, "mode": 1, "hazard": 0, "preroll": 120e-9},
}
DEEP_FROM, DEEP_COUNT = 2, 4    # sent symbols 2 to 5 are the deepest 3-bit symbol when hazard is set
DEEP_DEPTH = 0.245      # V below the lowest 2-bit level, half the way to the deepest 3-bit level
# Flop node that holds a lane's data (low turns g on); lanes 5 to 9 start from it in link_2b.
PRESET = "stored"
SCORED = 127            # one whole PRBS-7 period of symbols
RESET_CYCLES = 4
SETTLE_BAND = 1e-3      # vreg within 0.1% of its running value
CABLE_DELAY = 8.4e-9
REXT = 17.5e3           # external 1% reference, moved to the corner's tolerance edge
IBIAS = 10e-6           # level reference, sunk from the ibias pin
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LANE_INPUT = "5f"       # a predriver's d input with its wire, estimated
ENCODER_CYCLES = 24
STRETCH_PERIOD = 1 / 533e6     # 3-bit mode at 533 MS/s, judged on the model alone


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
    """Symbols after reset up to the end of a hazard run's deep 3-bit symbols."""
    return DEEP_FROM + DEEP_COUNT if setup["hazard"] else 0


def latency(period):
    """Encoder and lane pipeline plus the cable's flight time."""
    return CABLE_DELAY + (RESET_CYCLES + 3) * period


def outputs():
    """The encoder's output word, lowest bit first."""
    return [f"{kind}{k}" for kind in ("main", "tap1_", "tap2_") for k in range(10)]


def lanes():
    """Outputs that have a lane; group 4 is empty."""
    return [name for name in outputs() if not name.endswith("4")]


def deck(setup, corner, stop, hold=None, load=None, analysis=None):
    """The whole-circuit deck. hold forces vreg (the load run); load is the lanes' average vreg
    current, carried by the operating point until the clock starts."""
    period = setup["period"]
    names = lanes()
    # d_cosim maps its port list onto the vector most significant bit first: out[30] is mode_q
    vector = " ".join(["dn_mode_q"] + [f"dn_{name}" for name in reversed(outputs())])
    digital = " ".join(["dn_mode_q"] + [f"dn_{name}" for name in reversed(names)])
    bridged = " ".join(["an_mode_q"] + [f"an_{name}" for name in reversed(names)])
    lines = [
        f"* link_{setup['bits']}b at {corner['name']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {ROOT}/netlist/clomod.sp",
        f".include {ROOT}/netlist/awg42.sp",
        f".include {ROOT}/benches/drivers.sp",
        # An eye needs 1 mV on 50 mV steps; 1e-3 keeps that and costs a third of the CPU of 1e-4.
        ".option reltol=1e-3",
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
        # The outputs change 500 ps after ck_enc, within the routed encoder's range at every corner
        # (0.28 to 0.50 ns at the fast Liberty, up to 1.19 ns at the slow one, doc/encoder.md), and
        # 270 to 400 ps after ck, since ck_enc leads ck. 300 ps gave symbol errors at ss_85C_1v08
        # (doc/notes/link-encoder-delay.md). The slowest enables of the slow corner are not shown.
        f'.model source d_cosim simulation="ivlng" sim_args=["./link_source.vvp"] delay=500p',
        f"adac [{digital}] [{bridged}] to_analog",
        f".model to_analog dac_bridge(out_low=0 out_high={corner['vdd']} t_rise=60p t_fall=60p input_load=1f)",
    ]
    lines += [f"xdrv_{name} an_{name} {name} bench 0 bench_inv" for name in names + ["mode_q"]]
    lines += [
        "",
        "* TRANSMITTER, CABLE, TERMINATION",
        f"xdut {' '.join(names)} clk ck_enc enable mode_q ibias rext pad vdd 0 clomod",
        "xcable pad far 0 awg42",
        "rterm far term 50",
        "",
    ]
    if setup["hazard"]:
        # as after a power-up in 2-bit mode: the gated lanes' flops hold a 1 until their static clear acts
        lines += [f".ic v(xdut.xl{name}.{PRESET})=0" for name in names if name[-1] in "56789"]
    if hold is not None:
        lines += [f"vhold xdut.vreg 0 {hold}"]
    if load is not None:
        lines += [f"iload xdut.vreg 0 pwl(0 {load} {period / 2} {load} {period} 0)"]
    lines += analysis or [
        ".save v(far) v(xdut.vreg) i(vvdd)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 5p {stop} 0 20p",
        "wrdata wave.txt v(far) v(xdut.vreg) i(vvdd)",
        ".endc",
    ]
    return "\n".join(lines + [".end"]) + "\n"


def encoder_deck(corner, cycles):
    """The routed encoder on the kit's cells, with its clock tree, hold buffers and wire loads,
    clocked with the same PRBS-7 words."""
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
    pins = [f"{kind}_{k}" for kind in ("main", "tap1", "tap2") for k in range(9, -1, -1)] + ["mode_q"]
    lines += [f"xenc clk rst_n mode data_2 data_1 data_0 {' '.join(pins)} vdd_enc 0 encoder_routed"]
    lines += [f"cload_{name} {name} 0 {LANE_INPUT}" for name in pins]
    start, stop = 4 * period, cycles * period
    lines += [
        ".control",
        f"tran 5p {stop}",
        f"meas tran encoder_current avg i(venc) from={start} to={stop}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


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
    """Levels in the order sent; in a hazard run the deepest 3-bit symbols (marked -1) sit in the PRBS."""
    levels = prbs.levels(setup["bits"], count)
    if not setup["hazard"]:
        return levels
    return np.concatenate((levels[:DEEP_FROM], np.full(DEEP_COUNT, -1), levels[DEEP_FROM:]))[:count]


def deep_errors(time, far, setup, start, found):
    """The deepest 3-bit symbols sent before the 2-bit record, sampled at the record's phase.

    A lane of groups 5 to 9 cleared before the last of them left it shows up as a symbol well above
    the deepest level. Each must lie more than DEEP_DEPTH below the mean of the lowest 2-bit level.
    """
    period = setup["period"]
    at = start + found.phase + period * (np.arange(DEEP_FROM, DEEP_FROM + DEEP_COUNT) - found.lag)
    if at[0] < time[0]:
        sys.exit("link: the record does not reach back to the deep 3-bit symbols")
    values = np.interp(at, time, far)
    limit = found.means[-1] - DEEP_DEPTH
    for index, value in enumerate(values):
        print(f"deep_{index}_v = {value:.4f}")
    errors = int(np.count_nonzero(values >= limit))
    print(f"mode_switch_errors = {errors}")
    return errors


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
    columns = wave.read(folder / "wave.txt", ["v(far)", "v(xdut.vreg)", "i(vvdd)"], until=stop)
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
    switch_errors = deep_errors(time, far, setup, start, found) if setup["hazard"] else 0
    print(f"symbol_errors = {found.errors + switch_errors}")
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
    return power, found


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

    preroll = setup["preroll"] if arguments.preroll is None else arguments.preroll
    stop = preroll + latency(period) + (arguments.scored + 12) * period

    # Idle rail, then the lanes' average draw from it with vreg held there. The scored run starts
    # from an operating point that carries this current, so the servo has almost nothing to correct.
    idle = float(measure(folder, "idle", deck(setup, corner, 0, analysis=[
        ".control", "op", "let idle_vreg = v(xdut.vreg)", 'echo "idle_vreg = $&idle_vreg"', ".endc"]), "idle_vreg"))
    # after the deep 3-bit symbols of a hazard run
    first = RESET_CYCLES + 4 + deep_end(setup)
    window = first * period, (first + 8) * period
    load = -float(measure(folder, "load", deck(setup, corner, 0, hold=idle, analysis=[
        ".save i(vhold)", ".control", f"tran 5p {window[1]} 0 20p",
        f"meas tran lane_load avg i(vhold) from={window[0]} to={window[1]}", ".endc"]), "lane_load"))
    print(f"idle_vreg_v = {idle:.4f}")
    print(f"lane_load_ua = {load * 1e6:.2f}")

    (folder / "link.sp").write_text(deck(setup, corner, stop, load=load))
    kinds = netlist.tally(folder / "link.sp")
    print(f"devices = {sum(kinds.values())}")
    print(f"transistors = {sum(number for kind, number in kinds.items() if kind.startswith('sg13_lv_'))}")
    with open(folder / "link.log", "w") as log:
        run = subprocess.Popen(["ngspice", "-b", "link.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(run.pid, 0)
    print(f"cpu_s = {usage.ru_utime:.1f}")
    text = (folder / "link.log").read_text(errors="replace").lower()
    if os.waitstatus_to_exitcode(status) != 0 or "simulation interrupted" in text or "timestep too small" in text:
        sys.exit(f"link: ngspice failed, see {folder / 'link.log'}")

    power, found = score(folder, setup, stop, corner["vdd"], arguments.scored)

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
