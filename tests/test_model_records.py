"""Tests of the inputs that scripts/model_records.py gives its decks, and of its failures."""
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_records  # noqa: E402


def test_sequence_is_fixed_and_within_full_scale():
    levels = model_records.sequence()
    assert len(levels) == 100
    assert levels[:4] == [-0.011, 0.0104, 0.0079, -0.0073]
    assert levels == model_records.sequence()
    assert max(abs(level) for level in levels) <= 15e-3
    assert min(levels) < -13e-3 and max(levels) > 13e-3
    assert all(round(level * 1e4) == pytest.approx(level * 1e4) for level in levels)


def test_staircase_holds_each_level_for_its_step():
    ends, text = model_records.staircase()
    assert len(ends) == 31
    assert ends[0] == pytest.approx(13e-6)
    assert ends[-1] - ends[-2] == pytest.approx(8e-6)
    assert ends[-1] == pytest.approx(13e-6 + 30 * 8e-6)
    line, stop = text.splitlines()
    numbers = [float(value) for value in line[line.index("(") + 1:-1].split()]
    times, values = numbers[0::2], numbers[1::2]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert values[0] == -0.015 and values[-1] == 0.015
    assert float(stop.split("=")[1]) > ends[-1]


def test_cycles_move_the_bridge_while_en_is_low():
    levels = [0.01, -0.005, 0.002]
    text = model_records.cycles(levels)
    line = text.splitlines()[0]
    numbers = [float(value) for value in line[line.index("(") + 1:-1].split()]
    times = numbers[0::2]
    # EN rises at 1 us + k * 20 us and is high for 12.5 us, so it is low from 13.5 us to 21 us
    assert times[1:] == pytest.approx([17e-6, 17.2e-6, 37e-6, 37.2e-6])
    assert numbers[1::2] == [0.01, 0.01, -0.005, -0.005, 0.002]
    assert "tstop = 5.35e-05" in text


def test_bridge_rejects_an_input_that_did_not_follow():
    model_records.bridge([0.015, -0.0070001], [0.015, -0.007])
    with pytest.raises(model_records.RecordError):
        model_records.bridge([0.015, 0.0], [0.015, -0.007])
    with pytest.raises(model_records.RecordError):
        model_records.bridge([0.0], [0.015])


@pytest.mark.parametrize("args", [[], ["noise"], ["linearity", "extra"]])
def test_unknown_record_fails(args):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_records.py"), *args],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


def test_run_without_a_corner_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_records.py"), "linearity"],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "model_records:" in result.stderr
    assert " = " not in result.stdout
