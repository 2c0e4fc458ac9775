"""Tests of scripts/curves.py's plot step on run folders of known records built here."""
import math
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import curves  # noqa: E402

# time constants of the +15 mV and -15 mV wakes, the slower one first and second in turn
TAUS = {"tt": (1.0e-6, 0.9e-6), "slow": (1.2e-6, 1.3e-6), "fast": (0.7e-6, 0.7e-6)}
LEVELS = {"plus": 0.3, "minus": -0.25}
POLE = 4e5
NOISE = 100e-9
# linearity: a bow of BOW x^2 on a gain of 20 over -15 mV to +15 mV in 1 mV steps
BOW = 1.0


def write_record(path, names, columns, log=""):
    path.parent.mkdir(parents=True, exist_ok=True)
    header = [name for name, column in zip(names, columns) for _ in range(2 if np.iscomplexobj(column) else 1)]
    fields = []
    for column in columns:
        fields += [column.real, column.imag] if np.iscomplexobj(column) else [column]
    lines = [" ".join(f"{name:<16}" for name in header)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in zip(*fields)]
    path.write_text("\n".join(lines) + "\n")
    (path.parent / "run.log").write_text(log + "Total elapsed time (seconds) = 1.0\n")


def build_runs(root, noise_total=None):
    out = root / "build" / "curves"
    time = np.arange(0, 13e-6 + 1e-12, 5e-9)
    for corner, taus in TAUS.items():
        folder = out / "wake" / "spec" / "wake_curve" / corner
        for (side, level), tau in zip(LEVELS.items(), taus):
            step = np.where(time > 1e-6, 1 - np.exp(-(time - 1e-6) / tau), 0.0)
            write_record(folder / f"wake_{side}.txt", ["time", "vo"], [time, level * step])

    freq = np.logspace(1, 7, 121)
    gain = 20 / (1 + 1j * freq / POLE)
    write_record(out / "gain" / "spec" / "gain_curve" / "tt" / "gain.txt", ["frequency", "gain"], [freq, gain])
    folder = out / "cmrr" / "spec" / "cmrr_curve" / "tt"
    write_record(folder / "differential.txt", ["frequency", "differential"], [freq, gain])
    write_record(folder / "common.txt", ["frequency", "common"], [freq, 2e-3 * (1 + 1j * freq / 100.0)])

    freq = np.logspace(1, 5, 81)
    whole = NOISE * math.sqrt(freq[-1] - freq[0]) if noise_total is None else noise_total
    write_record(out / "noise" / "spec" / "noise_curve" / "tt" / "noise.txt", ["frequency", "inoise_spectrum"],
                 [freq, np.full(len(freq), NOISE)], log=f"vn_total_uv = {whole * 1e6:.6g}\n")

    freq = np.logspace(1, 7, 121)
    for value in curves.VCM:
        level = 10 ** ((25.9 + 0.1 * float(value)) / 20)
        write_record(out / "gain_cm" / "spec" / "gain_curve" / f"slow_vcm_{value}" / "gain.txt",
                     ["frequency", "gain"], [freq, level / (1 + 1j * freq / POLE)])

    folder = out / "linearity" / "spec" / "linearity" / "tt"
    (folder / "linearity").mkdir(parents=True)
    (folder / "linearity" / "run.log").write_text("Total elapsed time (seconds) = 1.0\n")
    inputs = np.arange(-15, 16) * 1e-3
    lines = ["input_mv,output_mv,deviation_out_uv"]
    lines += [f"{1e3 * vin:.4f},{1e3 * (20 * vin + BOW * vin ** 2):.6f},0" for vin in inputs]
    (folder / "linearity.csv").write_text("\n".join(lines) + "\n")
    return out


def plot(root):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "curves.py"), "plot", "--root", str(root)],
                          capture_output=True, text=True)


def figures(summary):
    rows = {}
    for line in summary.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 3 and re.match(r"^-?[0-9.]+(e[+-]?[0-9]+)? ", cells[1]):
            rows[(cells[0], cells[2].split(", ")[1])] = float(cells[1].split()[0])
    return rows


def test_plot_known_answers(tmp_path):
    out = build_runs(tmp_path)
    result = plot(tmp_path)
    assert result.returncode == 0, result.stderr
    rows = figures((out / "summary.md").read_text())

    for corner, taus in TAUS.items():
        settle = []
        for (side, level), tau in zip(LEVELS.items(), taus):
            # the final value is the mean over 11 us to 13 us, short of the step by shortfall
            shortfall = tau / 2e-6 * (math.exp(-10e-6 / tau) - math.exp(-12e-6 / tau))
            settle.append(-tau * math.log(1 - 0.999 * (1 - shortfall)))
            sign = "+" if level > 0 else "-"
            assert rows[(f"settled V(OUT) - V(REF) at {sign}15 mV", corner)] == \
                pytest.approx(1e3 * level * (1 - shortfall), abs=0.01)
        assert rows[("wake-up to 0.1 %, worst of +15 mV and -15 mV", corner)] == \
            pytest.approx(max(settle) * 1e6, abs=0.01)
    assert rows[("wake-up to 0.1 %, worst of +15 mV and -15 mV", "tt")] == pytest.approx(6.89, abs=0.01)
    assert rows[("differential gain at 1 kHz", "tt")] == pytest.approx(20 * math.log10(20), abs=0.001)
    assert rows[("-3 dB bandwidth", "tt")] == pytest.approx(POLE / 1e3, abs=2)
    assert rows[("CMRR at 10 Hz", "tt")] == pytest.approx(80 - 20 * math.log10(math.sqrt(1.01)), abs=0.05)
    assert rows[("CMRR at 1 kHz", "tt")] == pytest.approx(80 - 20 * math.log10(math.sqrt(101)), abs=0.05)
    assert rows[("input-referred noise, 10 Hz to 1 kHz", "tt")] == pytest.approx(NOISE * math.sqrt(990) * 1e6,
                                                                                abs=0.01)
    assert rows[("lowest gain at 1 kHz over the common-mode range", "slow")] == pytest.approx(25.925, abs=0.001)
    assert rows[("highest gain at 1 kHz over the common-mode range", "slow")] == pytest.approx(25.98, abs=0.001)
    # the mean of x^2 over the grid is 80 mV^2, so the ends lie 145 uV above the line at OUT
    assert rows[("gain of the best straight line, -15 mV to +15 mV", "tt")] == pytest.approx(20.0, abs=1e-4)
    assert rows[("largest deviation from the line, input-referred", "tt")] == pytest.approx(7.25, abs=0.01)
    assert rows[("largest deviation from the line, of full scale", "tt")] == pytest.approx(0.02417, abs=1e-4)

    for name in ("wake", "gain_phase", "cmrr", "noise", "gain_cm", "linearity"):
        png = tmp_path / "doc" / f"curve_{name}.png"
        assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert png.stat().st_size < curves.MAX_PNG_BYTES
    assert (out / "wake.csv").read_text().startswith("time_from_en_us,tt_plus_mv,tt_minus_mv,")


@pytest.mark.parametrize("damage", ["missing_record", "garbled_record", "unfinished_run", "ngspice_error",
                                    "noise_total_disagrees", "unsettled_wake", "garbled_linearity",
                                    "unfinished_linearity"])
def test_plot_fails_on_a_broken_run(tmp_path, damage):
    out = build_runs(tmp_path, noise_total=2e-6 if damage == "noise_total_disagrees" else None)
    slow = out / "wake" / "spec" / "wake_curve" / "slow"
    if damage == "missing_record":
        (out / "cmrr" / "spec" / "cmrr_curve" / "tt" / "common.txt").unlink()
    elif damage == "garbled_record":
        path = out / "gain" / "spec" / "gain_curve" / "tt" / "gain.txt"
        path.write_text(path.read_text().replace("e+01", "e+0x", 1))
    elif damage == "unfinished_run":
        (out / "gain_cm" / "spec" / "gain_curve" / "slow_vcm_0.5" / "run.log").write_text("")
    elif damage == "ngspice_error":
        (slow / "run.log").write_text("Error: no such vector\nTotal elapsed time (seconds) = 1.0\n")
    elif damage == "unsettled_wake":
        path = slow / "wake_plus.txt"
        lines = path.read_text().splitlines()
        time = float(lines[-1].split()[0])
        path.write_text("\n".join(lines + [f" {time + 1e-9:.10e}  1.0000000000e+00"]) + "\n")
    elif damage == "garbled_linearity":
        path = out / "linearity" / "spec" / "linearity" / "tt" / "linearity.csv"
        path.write_text(path.read_text().replace("-14.0000", "-14.00x0", 1))
    elif damage == "unfinished_linearity":
        (out / "linearity" / "spec" / "linearity" / "tt" / "linearity" / "run.log").write_text("")
    result = plot(tmp_path)
    assert result.returncode != 0
    assert result.stderr.startswith("curves: ")


def test_linearity_runs_the_model_bench_of_the_records():
    words = curves.command("linearity")
    assert words[:4] == ["signoff", "sim", "benches/records/records.toml", "linearity"]
    assert words[words.index("--corner") + 1] == "tt"
    assert curves.command("wake")[2] == curves.CONFIG
    assert "benches/records/records.toml linearity" in curves.caption("linearity").replace("\n", " ")
