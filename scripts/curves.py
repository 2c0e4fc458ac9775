#!/usr/bin/env python3
"""Datasheet curves of the amplifier from its own simulation runs.

usage: curves.py simulate RUN [--root DIR]   one run of benches/curves/curves.toml into build/curves/RUN
       curves.py plot [--root DIR]           the plots in doc/, a CSV table per curve and summary.md
                                             in build/curves/

With --root the script works in DIR in place of the project's root, as the tests do.

Every run is transistor level, with the buffers extracted as signoff/akagate.toml sets them,
except linearity, which is the Verilog-A model with its parameters from block runs at the
same corner (benches/records/records.toml).
A run that fails, a record that cannot be read and a plot that cannot be made all stop
the script with a non-zero exit.
"""
import csv
import io
import os
import pathlib
import re
import subprocess
import sys
import textwrap

import numpy as np
from PIL import Image, PngImagePlugin

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import (bandwidth, cmrr_db, decibels, gain_phase_at, integrated_noise,  # noqa: E402
                     line_fit, mean_between, read_wrdata, settling_time)

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "benches/curves/curves.toml"
OUT = pathlib.Path("build/curves")
DOC = pathlib.Path("doc")
MAX_PNG_BYTES = 60_000
VCM = ["0.25", "0.3", "0.35", "0.4", "0.45", "0.5", "0.55", "0.6", "0.65", "0.7", "0.75", "0.8"]

# run name -> bench of benches/curves/curves.toml, its deck, corners and swept parameter
RUNS = {
    "wake": {"bench": "wake_curve", "deck": "benches/wake.sp", "corners": ["tt", "slow", "fast"]},
    "gain": {"bench": "gain_curve", "deck": "benches/curves/gain_sweep.sp", "corners": ["tt"]},
    "cmrr": {"bench": "cmrr_curve", "deck": "benches/curves/cmrr_sweep.sp", "corners": ["tt"]},
    "noise": {"bench": "noise_curve", "deck": "benches/curves/noise_sweep.sp", "corners": ["tt"]},
    "gain_cm": {"bench": "gain_curve", "deck": "benches/curves/gain_sweep.sp", "corners": ["slow"],
                "at": ("vcm", VCM)},
    # a command bench of the model: its table lies in the run folder, its ngspice log below it
    "linearity": {"bench": "linearity", "deck": "benches/records/linearity.sp", "corners": ["tt"],
                  "config": "benches/records/records.toml", "log": "linearity"},
}

# wake.sp raises EN at 1 us (ten) and counts its wake-up time from there
EN_RISE = 1e-6
# wake.sp settles to 0.1 % and takes the final value over 11 us to 13 us
SETTLE_BAND = 1e-3
FINAL_WINDOW = (11e-6, 13e-6)
NOISE_BAND = (10.0, 1e3)
CMRR_POINTS = (10.0, 100.0, 1e3)
# ngspice integrates its noise total on its own; the trapezoid must agree within this
NOISE_AGREEMENT = 0.02


def command(run):
    spec = RUNS[run]
    words = ["signoff", "sim", spec.get("config", CONFIG), spec["bench"], "--corner", ",".join(spec["corners"]),
             "--samples", "0", "--out", str(OUT / run), "-j", "2"]
    if "at" in spec:
        name, values = spec["at"]
        words += ["--at", f"{name}={','.join(values)}"]
    return words


def run_folders(run):
    """(label, folder) of every ngspice run that a curve's command makes."""
    spec = RUNS[run]
    base = OUT / run / "spec" / spec["bench"]
    folders = []
    for corner in spec["corners"]:
        if "at" in spec:
            name, values = spec["at"]
            folders += [(value, base / f"{corner}_{name}_{value}") for value in values]
        else:
            folders.append((corner, base / corner))
    return folders


def check_run(folder):
    log = folder / "run.log"
    if not log.is_file():
        raise ValueError(f"{log}: no such file")
    text = log.read_text(errors="replace")
    if re.search(r"^Error|simulation\(s\) aborted", text, re.M):
        raise ValueError(f"{log}: the run stopped with an ngspice error")
    if "Total elapsed time" not in text:
        raise ValueError(f"{log}: the run did not finish")
    return text


def simulate(run):
    OUT.mkdir(parents=True, exist_ok=True)
    log = OUT / f"{run}.log"
    with open(log, "w") as stream:
        result = subprocess.run(command(run), stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ValueError(f"{' '.join(command(run))} failed, see {log}")
    for _, folder in run_folders(run):
        check_run(folder / RUNS[run].get("log", ""))
    print(f"curves: {run} simulated, log in {log}")


# plotting

def figure(rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=(6.4, 4.0), dpi=100, sharex=True, squeeze=False)
    return fig, [row[0] for row in axes]


def caption(run):
    spec = RUNS[run]
    words = textwrap.wrap(" ".join(command(run)), width=125, break_on_hyphens=False)
    return "\n".join([f"{spec['deck']} ({spec['bench']}) at {', '.join(spec['corners'])}, "
                      "made by scripts/curves.py from"] + words)


def save(fig, run, name):
    text = caption(run)
    fig.text(0.01, 0.01, text, fontsize=6, family="monospace", va="bottom")
    fig.tight_layout(rect=(0, 0.025 * (text.count("\n") + 1), 1, 1))
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png")
    plt.close(fig)

    # a 64-colour palette keeps each plot well under the size bound
    path = DOC / f"curve_{name}.png"
    info = PngImagePlugin.PngInfo()
    info.add_text("Description", text)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True, pnginfo=info)
    size = path.stat().st_size
    if size > MAX_PNG_BYTES:
        raise ValueError(f"{path}: {size} bytes, over {MAX_PNG_BYTES}")
    return path


def hertz(value):
    return f"{value / 1e3:g} kHz" if value >= 1e3 else f"{value:g} Hz"


def write_csv(name, header, columns):
    path = OUT / f"{name}.csv"
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        for row in zip(*columns):
            writer.writerow([f"{value:.6g}" for value in row])
    return path


def wake_curve(summary):
    fig, (axis,) = figure()
    grid = np.arange(0, 13e-6 + 1e-9, 20e-9)
    header, columns = ["time_from_en_us"], [(grid - EN_RISE) * 1e6]
    colours = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
    for corner, folder in run_folders("wake"):
        records, settled, times = {}, {}, {}
        for side in ("plus", "minus"):
            data = read_wrdata(folder / f"wake_{side}.txt", ["time", "vo"])
            time, output = records[side] = data["time"], data["vo"]
            settled[side] = mean_between(time, output, *FINAL_WINDOW)
            times[side] = settling_time(time, output, settled[side], SETTLE_BAND * abs(settled[side]), EN_RISE)
            header.append(f"{corner}_{side}_mv")
            columns.append(np.interp(grid, time, output) * 1e3)
        worst = max(times.values())
        label = f"{corner}: {settled['plus'] * 1e3:+.1f} / {settled['minus'] * 1e3:+.1f} mV, 0.1 % in {worst * 1e6:.2f} us"
        for side, (time, output) in records.items():
            axis.plot((time - EN_RISE) * 1e6, output * 1e3, color=colours[corner], lw=1,
                      label=label if side == "plus" else None)
            axis.axhline(settled[side] * 1e3, color=colours[corner], lw=0.6, ls=":")

        bench = f"wake_curve ({RUNS['wake']['deck']}), {corner}"
        summary.append(("wake-up to 0.1 %, worst of +15 mV and -15 mV", f"{worst * 1e6:.2f} us", bench))
        summary.append(("settled V(OUT) - V(REF) at +15 mV", f"{settled['plus'] * 1e3:.2f} mV", bench))
        summary.append(("settled V(OUT) - V(REF) at -15 mV", f"{settled['minus'] * 1e3:.2f} mV", bench))
    axis.set_xlim(-1, 12)
    axis.set_xlabel("time from EN rising (us)")
    axis.set_ylabel("V(OUT) - V(REF) (mV)")
    axis.set_title("Wake-up with the bridge at +15 mV and -15 mV", fontsize=10)
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=7, loc="center right")
    write_csv("wake", header, columns)
    return save(fig, "wake", "wake")


def gain_curve(summary):
    (label, folder), = run_folders("gain")
    data = read_wrdata(folder / "gain.txt", ["frequency", "gain"])
    freq, response = data["frequency"], data["gain"]
    gain_db = 20 * np.log10(np.abs(response))
    phase = np.degrees(np.unwrap(np.angle(response)))
    f3db = bandwidth(freq, response)
    low_db, _ = gain_phase_at(freq, response, freq[0])
    gain_1k, phase_1k = gain_phase_at(freq, response, 1e3)
    peaking = gain_db.max() - low_db

    fig, (top, bottom) = figure(2)
    top.semilogx(freq, gain_db, lw=1)
    top.axvline(f3db, color="grey", lw=0.6, ls=":")
    top.annotate(f"-3 dB at {f3db / 1e3:.0f} kHz", (f3db, low_db - 3), xytext=(-110, -25),
                 textcoords="offset points", fontsize=7, arrowprops={"arrowstyle": "-", "lw": 0.5})
    top.set_ylabel("gain (dB)")
    top.set_title(f"Differential gain and phase at {label}, {gain_1k:.2f} dB at 1 kHz", fontsize=10)
    bottom.semilogx(freq, phase, lw=1)
    bottom.axvline(f3db, color="grey", lw=0.6, ls=":")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axis in (top, bottom):
        axis.grid(True, which="both", lw=0.3)
    bottom.set_xlim(freq[0], freq[-1])
    write_csv("gain", ["frequency_hz", "gain_db", "phase_deg"], [freq, gain_db, phase])

    bench = f"gain_curve ({RUNS['gain']['deck']}), {label}"
    summary.append(("differential gain at 10 Hz", f"{low_db:.3f} dB", bench))
    summary.append(("differential gain at 1 kHz", f"{gain_1k:.3f} dB", bench))
    summary.append(("phase at 1 kHz", f"{phase_1k:.2f} deg", bench))
    summary.append(("-3 dB bandwidth", f"{f3db / 1e3:.0f} kHz", bench))
    summary.append(("gain peaking above the 10 Hz gain", f"{peaking:.3f} dB", bench))
    return save(fig, "gain", "gain_phase")


def cmrr_curve(summary):
    (label, folder), = run_folders("cmrr")
    differential = read_wrdata(folder / "differential.txt", ["frequency", "differential"])
    common = read_wrdata(folder / "common.txt", ["frequency", "common"])
    freq = differential["frequency"]
    if not np.array_equal(freq, common["frequency"]):
        raise ValueError(f"{folder}: the differential and common-mode runs have different grids")
    rejection = cmrr_db(differential["differential"], common["common"])

    fig, (axis,) = figure()
    axis.semilogx(freq, rejection, lw=1)
    bench = f"cmrr_curve ({RUNS['cmrr']['deck']}), {label}, nominal devices"
    for point in CMRR_POINTS:
        value = float(np.interp(np.log10(point), np.log10(freq), rejection))
        axis.plot(point, value, "o", ms=3, color="tab:red")
        axis.annotate(f"{value:.1f} dB", (point, value), xytext=(0, -12), textcoords="offset points",
                      fontsize=7, ha="center")
        summary.append((f"CMRR at {hertz(point)}", f"{value:.1f} dB", bench))
    axis.set_xlim(freq[0], freq[-1])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("CMRR (dB)")
    axis.set_title(f"Common-mode rejection at {label}, nominal devices (no mismatch)", fontsize=10)
    axis.grid(True, which="both", lw=0.3)
    write_csv("cmrr", ["frequency_hz", "cmrr_db", "differential_db", "common_db"],
              [freq, rejection, 20 * np.log10(np.abs(differential["differential"])),
               20 * np.log10(np.abs(common["common"]))])
    return save(fig, "cmrr", "cmrr")


def noise_curve(summary):
    (label, folder), = run_folders("noise")
    data = read_wrdata(folder / "noise.txt", ["frequency", "inoise_spectrum"])
    freq, density = data["frequency"], data["inoise_spectrum"]
    in_band = integrated_noise(freq, density, *NOISE_BAND)
    whole = integrated_noise(freq, density, freq[0], freq[-1])

    # the deck prints ngspice's own total over its whole grid
    match = re.search(r"^vn_total_uv = ([0-9.eE+-]+)", check_run(folder), re.M)
    if not match:
        raise ValueError(f"{folder}/run.log: no vn_total_uv line")
    ngspice_total = float(match.group(1)) * 1e-6
    if abs(whole / ngspice_total - 1) > NOISE_AGREEMENT:
        raise ValueError(f"integrated noise {whole:.4g} V against ngspice's {ngspice_total:.4g} V")

    fig, (axis,) = figure()
    axis.loglog(freq, density * 1e9, lw=1)
    axis.axvspan(*NOISE_BAND, color="tab:blue", alpha=0.08)
    axis.text(0.97, 0.93, f"{in_band * 1e6:.2f} uV rms from 10 Hz to 1 kHz", transform=axis.transAxes,
              ha="right", va="top", fontsize=8)
    axis.set_xlim(freq[0], freq[-1])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.set_title(f"Input-referred noise density at {label}, bridge resistors included", fontsize=10)
    axis.grid(True, which="both", lw=0.3)
    write_csv("noise", ["frequency_hz", "density_nv_per_rthz"], [freq, density * 1e9])

    bench = f"noise_curve ({RUNS['noise']['deck']}), {label}"
    summary.append(("input-referred noise, 10 Hz to 1 kHz", f"{in_band * 1e6:.2f} uV rms", bench))
    summary.append((f"input-referred noise, {hertz(freq[0])} to {hertz(freq[-1])}", f"{whole * 1e6:.2f} uV rms",
                    bench))
    for point in (10.0, 1e3):
        value = float(np.exp(np.interp(np.log(point), np.log(freq), np.log(density))))
        summary.append((f"noise density at {hertz(point)}", f"{value * 1e9:.0f} nV/rtHz", bench))
    return save(fig, "noise", "noise")


def gain_cm_curve(summary):
    levels, gains = [], []
    for value, folder in run_folders("gain_cm"):
        data = read_wrdata(folder / "gain.txt", ["frequency", "gain"])
        levels.append(float(value))
        gains.append(gain_phase_at(data["frequency"], data["gain"], 1e3)[0])
    levels, gains = np.array(levels), np.array(gains)
    corner = RUNS["gain_cm"]["corners"][0]

    fig, (axis,) = figure()
    axis.plot(levels, gains, "o-", ms=3, lw=1)
    middle = (gains.max() + gains.min()) / 2
    span = max(gains.max() - gains.min(), 0.2)
    axis.set_ylim(middle - 0.6 * span, middle + 0.6 * span)
    axis.set_xlabel("input common mode (V)")
    axis.set_ylabel("gain at 1 kHz (dB)")
    axis.set_title(f"Differential gain at 1 kHz against input common mode, {corner} (1.08 V, -40 C)",
                   fontsize=10)
    axis.grid(True, lw=0.3)
    write_csv("gain_cm", ["vcm_v", "gain_1k_db"], [levels, gains])

    bench = f"gain_curve ({RUNS['gain_cm']['deck']}), {corner}, vcm {VCM[0]} V to {VCM[-1]} V"
    summary.append(("lowest gain at 1 kHz over the common-mode range", f"{gains.min():.3f} dB", bench))
    summary.append(("highest gain at 1 kHz over the common-mode range", f"{gains.max():.3f} dB", bench))
    return save(fig, "gain_cm", "gain_cm")


def linearity_curve(summary):
    (corner, folder), = run_folders("linearity")
    path = folder / "linearity.csv"
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    try:
        inputs = np.array([float(row["input_mv"]) for row in rows]) * 1e-3
        outputs = np.array([float(row["output_mv"]) for row in rows]) * 1e-3
    except (KeyError, TypeError, ValueError):
        raise ValueError(f"{path}: no input_mv and output_mv columns of numbers") from None
    fit = line_fit(inputs, outputs)
    deviation = fit["deviation"] / fit["gain"]
    worst = abs(fit["worst"] / fit["gain"])
    full_scale = 100 * abs(fit["worst"]) / fit["span"]

    fig, (top, bottom) = figure(2)
    top.plot(inputs * 1e3, outputs * 1e3, "o", ms=3)
    top.plot(inputs * 1e3, (fit["gain"] * inputs + fit["offset"]) * 1e3, lw=0.8, color="grey")
    top.set_ylabel("V(OUT) - V(REF) (mV)")
    top.set_title(f"Linearity of the Verilog-A model at {corner}, gain {fit['gain']:.4f} "
                  f"({decibels(fit['gain']):.3f} dB)", fontsize=10)
    bottom.plot(inputs * 1e3, deviation * 1e6, "o-", ms=3, lw=0.8)
    bottom.set_ylabel("deviation at the input (uV)")
    bottom.set_xlabel("V(INP) - V(INN) (mV)")
    bottom.text(0.02, 0.9, f"largest {worst * 1e6:.3g} uV, {full_scale:.3g} % of full scale",
                transform=bottom.transAxes, fontsize=7, va="top")
    for axis in (top, bottom):
        axis.grid(True, lw=0.3)
    write_csv("linearity", ["input_mv", "output_mv", "deviation_in_uv"],
              [inputs * 1e3, outputs * 1e3, deviation * 1e6])

    bench = f"linearity ({RUNS['linearity']['deck']}), {corner}, Verilog-A model"
    summary.append(("gain of the best straight line, -15 mV to +15 mV", f"{fit['gain']:.4f} V/V", bench))
    summary.append(("largest deviation from the line, input-referred", f"{worst * 1e6:.3g} uV", bench))
    summary.append(("largest deviation from the line, of full scale", f"{full_scale:.3g} %", bench))
    return save(fig, "linearity", "linearity")


PLOTS = {"wake": wake_curve, "gain": gain_curve, "cmrr": cmrr_curve, "noise": noise_curve,
         "gain_cm": gain_cm_curve, "linearity": linearity_curve}


def plot():
    summary = []
    made = {}
    for run, make in PLOTS.items():
        for _, folder in run_folders(run):
            check_run(folder / RUNS[run].get("log", ""))
        made[run] = make(summary)
        print(f"curves: {made[run]}")

    lines = ["# Datasheet figures", "",
             "Made by scripts/curves.py (make curves) from the runs below, transistor level with the",
             "extracted buffers of signoff/akagate.toml, except the linearity run, which is the Verilog-A",
             "model with its parameters from block runs at the same corner.", "",
             "| Figure | Value | Bench, corner |", "|---|---|---|"]
    lines += [f"| {name} | {value} | {bench} |" for name, value, bench in summary]
    lines += ["", "| Curve | Plot | Command |", "|---|---|---|"]
    lines += [f"| {run} | {made[run]} | `{' '.join(command(run))}` |" for run in PLOTS]
    (OUT / "summary.md").write_text("\n".join(lines) + "\n")
    print(f"curves: {OUT / 'summary.md'}")


def main(args):
    root = ROOT
    if len(args) >= 2 and args[-2] == "--root":
        root, args = pathlib.Path(args[-1]), args[:-2]
    os.chdir(root)
    if args[:1] == ["simulate"] and len(args) == 2 and args[1] in RUNS:
        simulate(args[1])
    elif args == ["plot"]:
        DOC.mkdir(exist_ok=True)
        plot()
    else:
        sys.exit(__doc__)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ValueError as error:
        sys.exit(f"curves: {error}")
