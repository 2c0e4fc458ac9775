#!/usr/bin/env python3
"""Self-checking bench of the control logic: the Icarus reset test, then the RTL, compiled by
Verilator, in ngspice (d_cosim) around the amplifier's Verilog-A model, with the model's
parameters made by scripts/model_params.py in this run.

usage: ctrl_sim.py                          the bench, in $SIGNOFF_DIR
       ctrl_sim.py --reset-test DIR [RTL]   the reset test alone
"""
import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "akagate_ctrl.sv"
RESET_TB = ROOT / "benches" / "ctrl_reset_tb.sv"
MODEL_PARAMS = ROOT / "scripts" / "model_params.py"
MODEL_OSDI = ROOT / "build" / "model" / "akagate.osdi"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_SPICEINIT = pathlib.Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
KIT_ENVIRONMENT = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2")

US = 1e-6
NS = 1e-9

# stimulus, as (time, level) edges of EN and RST at their sources
EN_EDGES = [(1.0, 1), (25.0, 0), (25.1, 1), (36.0, 0), (36.5, 1), (48.0, 0), (50.0, 1),
            (61.0, 0), (62.0, 1), (63.0, 0), (63.5, 1)]
RST_EDGES = [(0.5, 1), (1.5, 0), (14.0, 1), (14.1, 0), (61.5, 1), (62.5, 0)]
STOP_US = 75.0

# each wake: the edge that starts it, and the end of its settled window (next stimulus edge)
WAKES = [
    ("normal_wake", 1.0, 14.0),
    ("rst_pulse", 14.1, 25.0),
    ("en_pulse", 25.1, 36.0),
    ("rewake", 36.5, 48.0),
    ("rst_low_wake", 50.0, 61.0),
    ("en_toggle_in_ready_delay", 63.5, STOP_US),
]
SETTLE_US = 10.0
SETTLE_BAND = 0.005
# the normal wake's final value is its mean over this window before the RST pulse
FINAL_US = (13.0, 14.0)
# the specification's gain window, for the final value against the ideal gain of 20
GAIN_DB = (25.7, 26.3)
VDIFF = (0.015, -0.015)

OUTPUTS = ["pd", "hold", "gr", "pr", "prb", "ps", "psb", "bal"]
PHASES = ["gr", "pr", "prb", "ps", "psb", "bal"]
RELEASE = [[("gr", -1)], [("pr", -1), ("prb", 1)], [("ps", 1), ("psb", -1)], [("bal", -1)]]
RESET = [[("ps", -1), ("bal", 1)], [("psb", 1)], [("prb", -1), ("pr", 1)], [("gr", 1)]]
POWER_DOWN = {"pd": 1, "hold": 1, "gr": 1, "pr": 1, "prb": 0, "ps": 0, "psb": 1, "bal": 1}
RELEASED = {"gr": 0, "pr": 0, "prb": 1, "ps": 1, "psb": 0, "bal": 0}

# the first 0.2 us holds the cosimulation's own start, where every output leaves its initial 0
START = 0.2 * US
MATCH = 200 * NS
QUIET = 20 * NS
MID_RAIL = 5 * NS

# logic driver and switch load on each phase line, input load of a logic pin
DRIVE_OHM = 1000
SWITCH_LOAD = "0.3p"
PIN_LOAD = "5f"
DAC_EDGE = "0.5n"
# one gate delay for the RTL's interlock in cosimulation
GATE_DELAY = "#2"

# vlnggen lists a module's ports in its own order, so the RTL is wrapped with one input
# vector and one output vector, each most significant bit first
COSIM_WRAPPER = """`define AKAGATE_GATE_DELAY {delay}
`include "{rtl}"

module ctrl_cosim (
  input  logic [2:0] in,
  output logic [7:0] out
);
  akagate_ctrl u_ctrl (
    .en   (in[2]),
    .rst  (in[1]),
    .rdy  (in[0]),
    .pd   (out[7]),
    .hold (out[6]),
    .gr   (out[5]),
    .pr   (out[4]),
    .prb  (out[3]),
    .ps   (out[2]),
    .psb  (out[1]),
    .bal  (out[0])
  );
endmodule
"""

WAVES = ["en", "rst", "rdy"] + OUTPUTS + ["out", "ref", "inp", "inn"]


class BenchError(Exception):
    pass


class Checks:
    def __init__(self):
        self.items = []

    def add(self, name, passed, detail=""):
        self.items.append((name, bool(passed), detail))

    @property
    def failures(self):
        return sum(1 for _, passed, _ in self.items if not passed)

    def lines(self):
        return [f"{'pass' if passed else 'FAIL'}  {name}  {detail}".rstrip()
                for name, passed, detail in self.items]


def run(command, log, cwd, environment=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT,
                                env=environment)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} failed (exit {result.returncode}), see {log}")


# reset test

def reset_test(folder, rtl=None):
    folder = pathlib.Path(folder)
    rtl = rtl or RTL
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_tb.vvp"
    log = folder / "reset_tb.log"
    run(["iverilog", "-g2012", "-o", str(image), str(RESET_TB), str(rtl)], folder / "reset_tb.build.log", folder)
    run(["vvp", "-n", str(image)], log, folder)
    found = re.findall(r"^unknowns = (\d+)$", log.read_text(), re.M)
    if len(found) != 1:
        raise BenchError(f"reset test printed no single unknowns line, see {log}")
    return int(found[0])


# deck

def pwl(edges, vdd, edge=2 * NS):
    points = [(0.0, 0.0)]
    level = 0.0
    for time_us, value in edges:
        start = time_us * US
        points.append((start, level))
        level = vdd * value
        points.append((start + edge, level))
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def deck(vdiff, vdd, header, netlist, params, osdi, library):
    half = vdd / 2
    rplus = 10e3 * (half + vdiff) / (half - vdiff)
    digital = " ".join(f"d_{name}" for name in OUTPUTS)
    driven = " ".join(f"drv_{name}" for name in OUTPUTS)
    lines = [
        f"akagate control logic around the amplifier model, bridge at {vdiff * 1e3:+.0f} mV",
        f".include {header}",
        f".include {netlist}",
        f".include {params}",
        "",
        f"vdd vdd 0 {vdd}",
        f"vref refs 0 {half}",
        "rref refs ref 100",
        "",
        "* bridge with its own excitation, 5 kohm at each input",
        "vbottom bottom 0 0",
        f"vex ex bottom {vdd}",
        "rtp ex inp 10k",
        f"rbp inp bottom {rplus:.6g}",
        "rtn ex inn 10k",
        "rbn inn bottom 10k",
        "",
        "* EN and RST through 500 ohm with 2 ns edges",
        f"ven ens 0 pwl({pwl(EN_EDGES, vdd)})",
        "rens ens en 500",
        f"cen en 0 {PIN_LOAD}",
        f"vrst rsts 0 pwl({pwl(RST_EDGES, vdd)})",
        "rrsts rsts rst 500",
        f"crst rst 0 {PIN_LOAD}",
        "",
        "namp vdd 0 inp inn ref out pd hold gr pr ps bal rdy akagate_fit",
        f"crdy rdy 0 {PIN_LOAD}",
        "cload out 0 2p",
        "rload out ref 100k",
        "",
        "* control logic, compiled by Verilator",
        f'.model ctrl_logic d_cosim simulation="{library}"',
        f".model to_logic adc_bridge in_low={half} in_high={half}",
        f".model from_logic dac_bridge out_low=0 out_high={vdd} t_rise={DAC_EDGE} t_fall={DAC_EDGE}",
        "alogic_in [en rst rdy] [d_en d_rst d_rdy] to_logic",
        f"alogic [d_en d_rst d_rdy] [{digital}] ctrl_logic",
        f"alogic_out [{digital}] [{driven}] from_logic",
        "",
        "* driver resistance and switch gates on each phase line",
    ]
    for name in OUTPUTS:
        lines.append(f"rdrv_{name} drv_{name} {name} {DRIVE_OHM}")
        lines.append(f"cload_{name} {name} 0 {SWITCH_LOAD}")
    lines += [
        "",
        ".control",
        f"pre_osdi {osdi}",
        ".endc",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(f"v({name})" for name in WAVES),
        f"tran 0.1n {STOP_US}u 0 1n",
        "wrdata waves.txt " + " ".join(f"v({name})" for name in WAVES),
        "rusage totalcputime",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_waves(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise BenchError(f"no waveforms in {path}")
    rows = path.read_text().splitlines()
    if not rows:
        raise BenchError(f"{path} is empty")
    names = rows[0].split()
    expected = ["time"] + [f"v({name})" for name in WAVES]
    if names != expected:
        raise BenchError(f"{path}: columns {names}, not {expected}")
    try:
        data = np.array([[float(field) for field in row.split()] for row in rows[1:] if row.strip()])
    except ValueError as error:
        raise BenchError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or data.shape[0] < 100 or data.shape[1] != len(expected):
        raise BenchError(f"{path}: garbled waveform table")
    if np.any(np.diff(data[:, 0]) < 0) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: time not increasing or values not finite")
    waves = {name: data[:, index + 1] for index, name in enumerate(WAVES)}
    waves["time"] = data[:, 0]
    return waves


# checks on the waveforms

def crossings(time, value, level):
    high = value > level
    found = []
    for index in np.nonzero(high[1:] != high[:-1])[0]:
        v0, v1 = value[index], value[index + 1]
        at = time[index] + (level - v0) * (time[index + 1] - time[index]) / (v1 - v0)
        found.append((float(at), 1 if high[index + 1] else -1))
    return found


def state(waves, name, at, level):
    return int(np.interp(at, waves["time"], waves[name]) > level)


def expected_events(waves, level):
    # the internal reset as the RTL should form it: RST or not EN or not bias-ready
    changes = []
    for name in ("en", "rst", "rdy"):
        changes += [(at, name, direction) for at, direction in crossings(waves["time"], waves[name], level)]
    changes.sort()
    now = {name: state(waves, name, START, level) for name in ("en", "rst", "rdy")}
    reset = now["rst"] or not now["en"] or not now["rdy"]
    events = []
    for at, name, direction in changes:
        if at <= START:
            continue
        now[name] = 1 if direction > 0 else 0
        value = now["rst"] or not now["en"] or not now["rdy"]
        if value != reset:
            events.append((at, "reset" if value else "release"))
            reset = value
    return events


def phase_transitions(waves, level):
    moves = []
    for name in PHASES:
        moves += [(at, name, direction) for at, direction in crossings(waves["time"], waves[name], level)
                  if at > START]
    moves.sort()
    return moves


def order_error(group, phases):
    wanted = [move for phase in phases for move in phase]
    seen = {}
    for at, name, direction in group:
        if name in seen:
            return f"{name} switched more than once"
        seen[name] = (at, direction)
    for name, direction in wanted:
        if name not in seen:
            return f"{name} did not switch"
        if seen[name][1] != direction:
            return f"{name} switched the wrong way"
    for before, after in zip(phases, phases[1:]):
        last = max(seen[name][0] for name, _ in before)
        first = min(seen[name][0] for name, _ in after)
        if first <= last:
            names = "/".join(name for name, _ in after)
            earlier = "/".join(name for name, _ in before)
            return f"{names} at {first / NS:.3f} ns not after {earlier} at {last / NS:.3f} ns"
    return ""


def check_sequences(waves, level, checks, tag):
    events = expected_events(waves, level)
    moves = phase_transitions(waves, level)
    release_way = dict(sum(RELEASE, []))
    used = set()

    # each switch movement belongs to the last change of the internal reset before it
    for index, (at, kind) in enumerate(events):
        until = min(at + MATCH, events[index + 1][0]) if index + 1 < len(events) else at + MATCH
        group = [move for move in moves if at <= move[0] < until]
        used.update(group)
        error = order_error(group, RELEASE if kind == "release" else RESET) if group else "no switch moved"
        checks.add(f"{tag}.{kind}_order@{at / US:.3f}us", not error, error or "in order")

        if kind == "release":
            previous = events[index - 1][0] if index else START
            early = [(moment, name) for moment, name, direction in moves
                     if previous < moment < at and release_way[name] == direction]
            late = [moment for moment, _, _ in group if not state(waves, "rdy", moment, level)]
            passed = not early and not late
            if early:
                detail = f"{early[0][1]} released at {early[0][0] / US:.3f} us, before bias-ready and its wake"
            elif late:
                detail = f"switched at {late[0] / US:.3f} us with rdy low"
            else:
                detail = "after bias-ready"
            checks.add(f"{tag}.release_after_ready@{at / US:.3f}us", passed, detail)

    releases = sum(1 for _, kind in events if kind == "release")
    checks.add(f"{tag}.every_wake_released", releases == len(WAKES),
               f"{releases} releases for {len(WAKES)} wakes")

    uncaused = [move for move in moves if move not in used]
    checks.add(f"{tag}.no_uncaused_switching", not uncaused,
               ", ".join(f"{name} at {moment / US:.4f} us" for moment, name, _ in uncaused[:6]) or "none")

    for at, name, direction in moves:
        if name != "gr":
            continue
        plates = {sig: state(waves, sig, at, level) for sig in ("pr", "prb", "ps", "psb")}
        passed = plates == {"pr": 1, "prb": 0, "ps": 0, "psb": 1}
        checks.add(f"{tag}.gates_with_plates_on_ref@{at / US:.3f}us", passed,
                   "plates on REF" if passed else " ".join(f"{sig}={value}" for sig, value in plates.items()))
    return events


def check_levels(waves, level, checks, tag, vdd):
    time = waves["time"]
    start = int(np.searchsorted(time, START))
    problems = []
    for name in OUTPUTS:
        value = waves[name][start:]
        middle = (value > 0.1 * vdd) & (value < 0.9 * vdd)
        edges = np.diff(middle.astype(int))
        starts = list(np.nonzero(edges == 1)[0] + 1)
        ends = list(np.nonzero(edges == -1)[0] + 1)
        if middle[0]:
            starts.insert(0, 0)
        if middle[-1]:
            ends.append(len(middle) - 1)
        for begin, end in zip(starts, ends):
            if time[start + end] - time[start + begin] > MID_RAIL:
                problems.append(f"{name} between rails at {time[start + begin] / US:.3f} us")
                break
    checks.add(f"{tag}.clean_levels", not problems, "; ".join(problems) or "every output at a rail")


def quiet_samples(waves, level, names):
    time = waves["time"]
    moments = [at for name in names for at, _ in crossings(time, waves[name], level)]
    grid = np.arange(START, time[-1], 50 * NS)
    if moments:
        moments = np.array(sorted(moments))
        nearest = np.abs(grid[:, None] - moments[None, :]).min(axis=1)
        grid = grid[nearest > QUIET]
    return grid


def check_static(waves, level, checks, tag):
    power_down = {name: state(waves, name, 0.4 * US, level) for name in OUTPUTS}
    wrong = [f"{name}={power_down[name]}" for name in OUTPUTS if power_down[name] != POWER_DOWN[name]]
    checks.add(f"{tag}.power_down_state", not wrong, " ".join(wrong) or "all switches in reset")

    grid = quiet_samples(waves, level, ["en", "rst", "pd", "hold"])
    en = np.interp(grid, waves["time"], waves["en"]) > level
    rst = np.interp(grid, waves["time"], waves["rst"]) > level
    pd = np.interp(grid, waves["time"], waves["pd"]) > level
    hold = np.interp(grid, waves["time"], waves["hold"]) > level
    bad = np.nonzero((pd != ~en) | (hold != (rst | ~en)))[0]
    checks.add(f"{tag}.requests", len(grid) > 100 and not len(bad),
               f"pd = not EN and hold = RST or not EN at {len(grid)} points" if not len(bad)
               else f"wrong at {grid[bad[0]] / US:.3f} us")

    grid = quiet_samples(waves, level, PHASES)
    bad = []
    for true, complement in (("pr", "prb"), ("ps", "psb")):
        a = np.interp(grid, waves["time"], waves[true]) > level
        b = np.interp(grid, waves["time"], waves[complement]) > level
        bad += [f"{complement} equals {true} at {grid[index] / US:.3f} us" for index in np.nonzero(a == b)[0][:1]]
    checks.add(f"{tag}.complements", len(grid) > 100 and not bad, "; ".join(bad) or "prb = not pr, psb = not ps")


def check_settling(waves, checks, tag, vdiff):
    # Each settled output is held to the final value of this run's normal wake, not to the
    # ideal 20 (INP - INN): the model carries the gain of the block runs, whose error
    # against 20 may exceed the 0.5 % band while the gain row holds. That final value is
    # held to the gain row's window against the input.
    time = waves["time"]
    out = waves["out"] - waves["ref"]
    vin = waves["inp"] - waves["inn"]
    window = (time >= FINAL_US[0] * US) & (time <= FINAL_US[1] * US)
    if window.sum() < 10:
        raise BenchError("too few points in the final-value window")
    final = float(np.mean(out[window]))
    gain = final / float(np.mean(vin[window]))
    gain_db = 20 * math.log10(abs(gain)) if gain else -math.inf
    checks.add(f"{tag}.final_gain", gain > 0 and GAIN_DB[0] <= gain_db <= GAIN_DB[1],
               f"{gain_db:.3f} dB, output {final * 1e3:.3f} mV for {vdiff * 1e3:+.0f} mV")
    for name, start, end in WAKES:
        span = (time >= (start + SETTLE_US) * US) & (time <= end * US)
        if span.sum() < 10:
            raise BenchError(f"too few points after {name}")
        error = float(np.max(np.abs(out[span] - final)))
        passed = error <= SETTLE_BAND * abs(final)
        checks.add(f"{tag}.settled_{name}", passed,
                   f"{100 * error / abs(final):.4f} % of the final value from {start + SETTLE_US:.1f} us to {end:.1f} us")


def check_run(waves, vdd, vdiff, checks):
    tag = f"{vdiff * 1e3:+.0f}mV"
    level = vdd / 2
    check_static(waves, level, checks, tag)
    check_levels(waves, level, checks, tag, vdd)
    check_sequences(waves, level, checks, tag)
    check_settling(waves, checks, tag, vdiff)


# bench

def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT_SPICEINIT, folder / ".spiceinit")
    (folder / "run.sp").write_text(text)
    run(["ngspice", "-b", "run.sp"], folder / "run.log", folder, KIT_ENVIRONMENT)
    log = (folder / "run.log").read_text(errors="replace")
    if re.search(r"^(Error|ERROR)|simulation\(s\) aborted|doAnalyses: ", log, re.M):
        raise BenchError(f"ngspice reported an error, see {folder / 'run.log'}")
    return read_waves(folder / "waves.txt")


def compile_logic(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ctrl_cosim.v").write_text(COSIM_WRAPPER.format(delay=GATE_DELAY, rtl=RTL))
    library = folder / "ctrl_cosim.so"
    library.unlink(missing_ok=True)
    # ngspice's vlnggen script ends without an error code when Verilator fails, so the
    # library itself is the proof of a build
    run(["ngspice", "--", "vlnggen", "--timing", "-sv", "--top-module", "ctrl_cosim",
         "ctrl_cosim.v"], folder / "vlnggen.log", folder)
    if not library.exists():
        raise BenchError(f"vlnggen built no {library.name}, see {folder / 'vlnggen.log'}")
    return library


def bench():
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(key):
            raise BenchError(f"{key} is not set")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    unknowns = reset_test(folder / "reset")

    model = folder / "model"
    model.mkdir(parents=True, exist_ok=True)
    run([sys.executable, str(MODEL_PARAMS), str(model)], folder / "model_params.log", ROOT)
    params = model / "akagate_model.inc"
    if not params.exists():
        raise BenchError(f"model_params.py wrote no {params}")
    if not MODEL_OSDI.exists():
        raise BenchError(f"no compiled model at {MODEL_OSDI} (make model)")

    library = compile_logic(folder / "logic")

    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        for vdiff in VDIFF:
            text = deck(vdiff, vdd, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                        params, MODEL_OSDI, library)
            run_folder = folder / ("plus" if vdiff > 0 else "minus")
            jobs[vdiff] = pool.submit(simulate, run_folder, text)
        waves = {vdiff: job.result() for vdiff, job in jobs.items()}

    checks = Checks()
    for vdiff in VDIFF:
        check_run(waves[vdiff], vdd, vdiff, checks)
    (folder / "ctrl_sim_checks.log").write_text("\n".join(checks.lines() + [
        f"reset test: {unknowns} unknown outputs (reset/reset_tb.log)",
        f"{len(checks.items)} checks, {checks.failures} failed"]) + "\n")
    print(f"failures = {checks.failures}")
    print(f"checks = {len(checks.items)}")
    print(f"unknowns = {unknowns}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--reset-test", nargs="+", metavar=("DIR", "RTL"))
    args = parser.parse_args()
    try:
        if args.reset_test:
            if len(args.reset_test) > 2:
                parser.error("--reset-test takes DIR and an optional RTL")
            rtl = pathlib.Path(args.reset_test[1]) if len(args.reset_test) == 2 else RTL
            print(f"unknowns = {reset_test(args.reset_test[0], rtl)}")
        else:
            bench()
    except BenchError as error:
        sys.exit(f"ctrl_sim: {error}")


if __name__ == "__main__":
    main()
