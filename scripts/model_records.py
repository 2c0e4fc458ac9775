#!/usr/bin/env python3
"""Long records of the Verilog-A model, too long for CI: linearity and a duty-cycled run.

usage: model_records.py linearity|duty_cycle

Runs in SIGNOFF_DIR as a command bench of benches/records/records.toml. It makes its own
block runs for the model's parameters with scripts/model_params.py, runs the model in its
deck of benches/records, prints its figures, and writes them with the record's table to
RECORD.md and RECORD.csv beside them. Any failed run, unreadable record or figure that
cannot be made exits non-zero.
"""
import os
import pathlib
import random
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import model_bench  # noqa: E402
import model_params  # noqa: E402

ROOT = model_params.ROOT
DECKS = ROOT / "benches" / "records"
OSDI = ROOT / "build" / "model" / "akagate.osdi"
GAIN = 20.0
FULL_SCALE = 15e-3

# both decks raise EN at 1 us; a wake is judged as the wake bench judges it, over the
# 12 us after EN with its final value the mean over 10 us to 12 us
EN_RISE = 1e-6
WAKE = 12e-6
FINAL = (10e-6, 12e-6)
BAND = 1e-3
MAX_WAKE = 10e-6
MAX_ERROR = 0.5

# linearity: the first level is held through the wake, then each level for STEP after an
# edge of EDGE, read over the last READ of its step and compared with the READ before
LEVELS = [1e-3 * level for level in range(-15, 16)]
STEP = 8e-6
EDGE = 200e-9
READ = 1e-6

# duty cycle: EN high for HIGH in every PERIOD, the bridge moved MOVE before EN rises
WAKES = 100
PERIOD = 20e-6
HIGH = 12.5e-6
MOVE = 4e-6
SEED = 1


class RecordError(Exception):
    pass


def model(folder, deck, inputs):
    """Block runs for the card, then the deck on the model with inputs written beside it.

    The deck runs as run.sp, as signoff names its own decks, so that bench_cpu.py times it.
    """
    params = folder / "params"
    params.mkdir(parents=True, exist_ok=True)
    card = params / "akagate_model.inc"
    card.unlink(missing_ok=True)
    with open(folder / "model_params.log", "w") as log:
        code = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_params.py"), str(params)],
                              stdout=log, stderr=subprocess.STDOUT).returncode
    if code != 0 or not card.is_file():
        raise RecordError(f"model_params.py failed, see {folder / 'model_params.log'}")

    header, netlist, _ = model_params.corner()
    include = f".include {header}\n.include {netlist}\n"
    run = folder / deck.stem
    run.mkdir(parents=True, exist_ok=True)
    for name, text in inputs.items():
        (run / name).write_text(text)
    (run / "run.sp").write_text(deck.read_text())
    model_params.ngspice(run / "run.sp", run, model_bench.dut(include, card), OSDI, "dut.inc")
    return run


def pwl(points):
    return " ".join(f"{time:.9g} {value:.9g}" for time, value in points)


def bridge(inputs, levels):
    """Stop when the pins did not follow the bridge levels, so that no figure is made of a
    run whose input never moved."""
    for vin, level in zip(inputs, levels):
        if abs(vin - level) > 1e-3 * FULL_SCALE + 1e-3 * abs(level):
            raise RecordError(f"V(INP) - V(INN) is {1e3 * vin:.4f} mV at a bridge level of {1e3 * level:.4f} mV")


def report(folder, name, title, figures, header, rows, values, notes=()):
    """Figures on stdout for signoff, NAME.md with the rows as text, and NAME.csv with the
    same columns as values in full precision."""
    for key, value in figures:
        print(f"{key} = {value}")
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    lines = [f"## {title}, {corner}", "", "| Figure | Value |", "|---|---|"]
    lines += [f"| {key} | {value} |" for key, value in figures]
    lines += [""] + list(notes)
    lines += ["| " + " | ".join(label for label, _ in header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    (folder / f"{name}.md").write_text("\n".join(lines) + "\n")
    csv = [",".join(column for _, column in header)]
    csv += [",".join(value if isinstance(value, str) else f"{value:.15g}" for value in row) for row in values]
    (folder / f"{name}.csv").write_text("\n".join(csv) + "\n")


# linearity

def staircase():
    """End of each level's step, and steps.inc with the staircase and the stop time; the
    run goes on for one edge past the last end so that no window meets the record's end."""
    ends = [EN_RISE + WAKE + index * STEP for index in range(len(LEVELS))]
    points = [(0.0, LEVELS[0])]
    for end, previous, level in zip(ends, LEVELS, LEVELS[1:]):
        points += [(end, previous), (end + EDGE, level)]
    return ends, f"vset set 0 pwl({pwl(points)})\n.csparam tstop = {ends[-1] + EDGE:.9g}\n"


def linearity(folder):
    ends, steps = staircase()
    run = model(folder, DECKS / "linearity.sp", {"steps.inc": steps})
    record = measure.read_wrdata(run / "linearity.dat", ["time", "vo", "vi"])
    time = record["time"]

    inputs, outputs, changes = [], [], []
    for end in ends:
        inputs.append(measure.mean_between(time, record["vi"], end - READ, end))
        outputs.append(measure.mean_between(time, record["vo"], end - READ, end))
        changes.append(outputs[-1] - measure.mean_between(time, record["vo"], end - 2 * READ, end - READ))
    bridge(inputs, LEVELS)
    fit = measure.line_fit(inputs, outputs)
    gain = fit["gain"]
    _, change = measure.worst({index: abs(value) for index, value in enumerate(changes)}, "max")

    figures = [("points", f"{len(inputs)}"),
               ("gain", f"{gain:.6g}"),
               ("gain_db", f"{measure.decibels(gain):.5f}"),
               ("gain_error_pct", f"{measure.error_pct(gain, GAIN):.4g}"),
               ("offset_out_mv", f"{1e3 * fit['offset']:.4g}"),
               ("deviation_in_uv", f"{1e6 * abs(fit['worst'] / gain):.4g}"),
               ("deviation_fs_pct", f"{100 * abs(fit['worst']) / fit['span']:.4g}"),
               ("deviation_at_mv", f"{1e3 * fit['worst_at']:.4g}"),
               ("last_change_in_uv", f"{1e6 * change / abs(gain):.4g}")]
    header = [("V(INP) - V(INN) (mV)", "input_mv"), ("V(OUT) - V(REF) (mV)", "output_mv"),
              ("deviation at OUT (uV)", "deviation_out_uv"), ("deviation at the input (uV)", "deviation_in_uv"),
              ("change over its last 1 us, at the input (uV)", "last_change_in_uv")]
    values = [[1e3 * vin, 1e3 * vout, 1e6 * deviation, 1e6 * deviation / gain, 1e6 * step / gain]
              for vin, vout, deviation, step in zip(inputs, outputs, fit["deviation"], changes)]
    rows = [[f"{value:.4f}" for value in row] for row in values]
    notes = [f"Each point is the mean over the last {1e6 * READ:g} us of its {1e6 * STEP:g} us step. Full scale "
             "is the best line's swing over the input range.", ""]
    report(folder, "linearity", "Linearity of the Verilog-A model", figures, header, rows, values, notes)


# duty cycle

def sequence():
    """Bridge level of each wake, fixed by SEED, within +/-15 mV in steps of 0.1 mV."""
    generator = random.Random(SEED)
    return [round(generator.uniform(-FULL_SCALE, FULL_SCALE), 4) for _ in range(WAKES)]


def cycles(levels):
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        move = EN_RISE + index * PERIOD - MOVE
        points += [(move, levels[index - 1]), (move + EDGE, levels[index])]
    stop = EN_RISE + (len(levels) - 1) * PERIOD + HIGH
    return (f"vset set 0 pwl({pwl(points)})\n"
            f".param period = {PERIOD:.9g}\n.param high = {HIGH:.9g}\n"
            f".csparam tstop = {stop:.9g}\n")


def duty_cycle(folder):
    levels = sequence()
    run = model(folder, DECKS / "duty_cycle.sp", {"cycles.inc": cycles(levels)})
    record = measure.read_wrdata(run / "duty_cycle.dat", ["time", "vo", "vi"])
    time = record["time"]

    inputs, finals, times, errors, verdicts = [], [], {}, {}, []
    for index in range(len(levels)):
        start = EN_RISE + index * PERIOD
        window = (start + FINAL[0], start + FINAL[1])
        wake, final, settled = measure.wake_up(time, record["vo"], start, start + WAKE, window, BAND)
        vin = measure.mean_between(time, record["vi"], *window)
        error = measure.error_pct(final, GAIN * vin)
        inputs.append(vin)
        finals.append(final)
        times[index], errors[index] = wake, error
        reasons = []
        if not settled:
            reasons.append("not settled by 12 us")
        elif wake > MAX_WAKE:
            reasons.append(f"wake-up {1e6 * wake:.2f} us")
        if abs(error) > MAX_ERROR:
            reasons.append(f"error {error:+.3f} %")
        verdicts.append(reasons)
    bridge(inputs, levels)

    # wake-to-wake spread: each wake against the best line through all of them
    fit = measure.line_fit(inputs, finals)
    _, spread = measure.worst({index: abs(value) for index, value in enumerate(fit["deviation"])}, "max")
    slowest, wake = measure.worst(times, "max")
    largest, _ = measure.worst({index: abs(value) for index, value in errors.items()}, "max")
    failed = [index for index, reasons in enumerate(verdicts) if reasons]

    figures = [("wakes", f"{len(levels)}"),
               ("t_wake_worst_us", f"{1e6 * wake:.4g}"),
               ("t_wake_worst_wake", f"{slowest}"),
               ("error_worst_pct", f"{errors[largest]:.4g}"),
               ("error_worst_wake", f"{largest}"),
               ("failed_wakes", f"{len(failed)}"),
               ("failed_wake_up", f"{sum(1 for value in times.values() if value > MAX_WAKE)}"),
               ("failed_error", f"{sum(1 for value in errors.values() if abs(value) > MAX_ERROR)}"),
               ("gain_fit", f"{fit['gain']:.6g}"),
               ("spread_in_uv", f"{1e6 * spread / abs(fit['gain']):.4g}")]
    header = [("Wake", "wake"), ("Bridge level (mV)", "level_mv"), ("V(INP) - V(INN) (mV)", "input_mv"),
              ("Final V(OUT) - V(REF) (mV)", "final_mv"), ("Wake-up (us)", "wake_up_us"),
              ("Error against 20 x input (%)", "error_pct"), ("Verdict", "verdict")]
    values = [[str(index), 1e3 * level, 1e3 * vin, 1e3 * final, 1e6 * times[index], errors[index],
               " and ".join(reasons) or "pass"]
              for index, (level, vin, final, reasons) in enumerate(zip(levels, inputs, finals, verdicts))]
    rows = [[index, f"{level:.1f}", f"{vin:.4f}", f"{final:.3f}", f"{wake:.3f}", f"{error:+.4f}", verdict]
            for index, level, vin, final, wake, error, verdict in values]
    notes = [f"EN is high for {1e6 * HIGH:g} us in every {1e6 * PERIOD:g} us, RST rises 0.5 us before EN and "
             f"falls 0.5 us after it, and the bridge moves {1e6 * MOVE:g} us before EN rises. A wake fails when "
             f"its wake-up exceeds {1e6 * MAX_WAKE:g} us or its final value is more than {MAX_ERROR:g} % from "
             f"{GAIN:g} times its input. Failed wakes: {len(failed)} of {len(levels)}"
             + (f" ({', '.join(str(index) for index in failed)})." if failed else "."), ""]
    report(folder, "duty_cycle", "Duty-cycled record of the Verilog-A model", figures, header, rows, values,
           notes)


def main(argv):
    records = {"linearity": linearity, "duty_cycle": duty_cycle}
    if len(argv) != 2 or argv[1] not in records:
        sys.exit(__doc__)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    if not OSDI.is_file():
        sys.exit(f"model_records: {OSDI} is not built (make model)")
    try:
        records[argv[1]](folder)
    except (RecordError, model_params.RunError, ValueError) as error:
        sys.exit(f"model_records: {error}")


if __name__ == "__main__":
    main(sys.argv)
