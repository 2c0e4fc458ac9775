"""Known-answer tests of scripts/measure.py on records built here."""
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from measure import (ac_response, bandwidth, capacitor_groups, closed_loop_fit, cmrr_db, crossing,  # noqa: E402
                     gain_phase_at, integrated_noise, mean_between, read_wrdata, settling_time, slew_rate,
                     worst)

CASES = ROOT / "tests" / "cases" / "measure"
TAU = 1e-6

from measure import decibels, error_pct, line_fit, wake_up  # noqa: E402


def write_rows(path, header, rows):
    lines = [" ".join(f"{name:<15}" for name in header)] if header else []
    lines += [" ".join(f"{value: .8e}" if isinstance(value, float) else str(value) for value in row)
              for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def first_order(start=0.0, stop=20e-6, step=1e-9, rising=True):
    t = np.arange(0, stop + step / 2, step)
    decay = np.where(t > start, np.exp(-(t - start) / TAU), 1.0)
    return t, (1 - decay) if rising else decay


def poles(freq, gain, *corners):
    h = np.full(len(freq), gain, dtype=complex)
    for corner in corners:
        h /= 1 + 1j * freq / corner
    return h


# read_wrdata

def test_read_wrdata_with_header_and_complex_column(tmp_path):
    path = write_rows(tmp_path / "ac.txt", ["frequency", "v(out)", "v(out)", "v(ref)"],
                      [[10.0, 1.0, -2.0, 0.6], [100.0, 0.5, -0.25, 0.6]])
    data = read_wrdata(path, ["frequency", "v(out)", "V(REF)"])
    assert list(data) == ["frequency", "v(out)", "v(ref)"]
    assert data["frequency"].tolist() == [10.0, 100.0]
    assert data["v(out)"].tolist() == [1 - 2j, 0.5 - 0.25j]
    assert data["v(ref)"].tolist() == [0.6, 0.6]


def test_read_wrdata_without_header(tmp_path):
    path = write_rows(tmp_path / "tran.txt", None, [[0.0, 0.1, 0.2], [1e-9, 0.3, 0.4]])
    data = read_wrdata(path, ["time", "a", "b"])
    assert data["b"].tolist() == [0.2, 0.4]
    assert data["a"].tolist() == [0.1, 0.3]


def test_read_wrdata_from_ngspice(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(f"""rc low-pass with a 1 us time constant
vin in 0 dc 0 ac 1 pwl(0 0 1u 0 1.001u 1)
r1 in out 1k
c1 out 0 1n
.control
set wr_singlescale
set wr_vecnames
tran 1n 12u 0 2n
wrdata {tmp_path}/tran.txt v(in) v(out)
ac dec 50 1k 10meg
wrdata {tmp_path}/ac.txt v(out)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    tran = read_wrdata(tmp_path / "tran.txt", ["time", "v(out)"])
    assert settling_time(tran["time"], tran["v(out)"], 1.0, 1e-3, 1.0005e-6) == \
        pytest.approx(TAU * math.log(1000), rel=2e-3)
    ac = read_wrdata(tmp_path / "ac.txt", ["frequency", "v(out)"])
    gain, phase = gain_phase_at(ac["frequency"], ac["v(out)"], 1 / (2 * math.pi * TAU))
    assert gain == pytest.approx(-3.0103, abs=0.01)
    assert phase == pytest.approx(-45, abs=0.1)


@pytest.mark.parametrize("case", ["absent", "empty", "header_only", "text", "nan", "inf",
                                  "short_row", "long_row", "decreasing", "repeated", "no_column"])
def test_read_wrdata_rejects(tmp_path, case):
    header = ["time", "v(out)"]
    rows = {"empty": None, "header_only": [],
            "text": [[0.0, 1.0], [1e-9, "abc"]],
            "nan": [[0.0, 1.0], [1e-9, "nan"]],
            "inf": [[0.0, 1.0], [1e-9, "inf"]],
            "short_row": [[0.0, 1.0], [1e-9]],
            "long_row": [[0.0, 1.0], [1e-9, 1.0, 2.0]],
            "decreasing": [[1e-9, 1.0], [0.0, 1.0]],
            "repeated": [[0.0, 1.0], [0.0, 1.0]],
            "no_column": [[0.0, 1.0], [1e-9, 1.0]]}.get(case)
    path = tmp_path / "data.txt"
    if case == "empty":
        path.write_text("")
    elif case != "absent":
        write_rows(path, header, rows)
    wanted = ["time", "v(in)"] if case == "no_column" else ["time", "v(out)"]
    with pytest.raises(ValueError):
        read_wrdata(path, wanted)


def test_read_wrdata_rejects_too_few_columns_without_header(tmp_path):
    path = write_rows(tmp_path / "data.txt", None, [[0.0, 1.0], [1e-9, 2.0]])
    with pytest.raises(ValueError):
        read_wrdata(path, ["time", "a", "b"])


def test_read_wrdata_committed_garbled_case():
    with pytest.raises(ValueError):
        read_wrdata(CASES / "garbled.txt", ["time", "v(out)"])


# crossing

def test_crossing_rise_and_fall():
    t = np.linspace(0, 4, 401)
    y = np.abs(((t + 1) % 2) - 1)  # triangle: 0 at t = 0, 2, 4 and 1 at t = 1, 3
    assert crossing(t, y, 0.25, "rise") == pytest.approx(0.25)
    assert crossing(t, y, 0.25, "fall") == pytest.approx(1.75)
    assert crossing(t, y, 0.25, "rise", after=0.3) == pytest.approx(2.25)
    assert crossing(t, y, 0.25, "fall", after=1.8) == pytest.approx(3.75)


def test_crossing_picks_the_first_in_both_orders():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    slow_then_fast = np.array([0.0, 0.5, 1.0, 0.0, 2.0, 0.0])
    fast_then_slow = np.array([0.0, 2.0, 0.0, 0.5, 1.0, 0.0])
    assert crossing(t, slow_then_fast, 0.75, "rise") == pytest.approx(1.5)
    assert crossing(t, fast_then_slow, 0.75, "rise") == pytest.approx(0.375)
    assert crossing(t, slow_then_fast, 0.75, "fall") == pytest.approx(2.25)
    assert crossing(t, fast_then_slow, 0.75, "fall") == pytest.approx(1.625)


def test_crossing_none_raises():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        crossing(t, t, 2.0, "rise")
    with pytest.raises(ValueError):
        crossing(t, t, 0.5, "fall")
    with pytest.raises(ValueError):
        crossing(t, t, 0.5, "rise", after=0.6)
    with pytest.raises(ValueError):
        crossing(t, t, 0.5, "up")


# mean_between

def test_mean_between_ramp_on_uneven_grid():
    t = np.array([0.0, 0.1, 0.7, 1.0, 1.9, 3.0])
    y = 2 * t + 1
    assert mean_between(t, y, 0.5, 1.5) == pytest.approx(3.0)
    assert mean_between(t, y, 0.0, 3.0) == pytest.approx(4.0)


def test_mean_between_is_time_weighted():
    t = np.array([0.0, 1.0, 1.001, 4.0])
    y = np.array([0.0, 0.0, 1.0, 1.0])
    assert mean_between(t, y, 0.0, 4.0) == pytest.approx((0.001 / 2 + 2.999) / 4)


def test_mean_between_rejects_bad_windows():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        mean_between(t, t, -0.1, 0.5)
    with pytest.raises(ValueError):
        mean_between(t, t, 0.5, 1.1)
    with pytest.raises(ValueError):
        mean_between(t, t, 0.51, 0.59)
    with pytest.raises(ValueError):
        mean_between(t, t, 0.6, 0.4)
    with pytest.raises(ValueError):
        mean_between(t, np.where(t > 0.5, np.nan, t), 0.0, 1.0)


# settling_time

def test_settling_time_of_a_first_order_step():
    t, y = first_order(start=2e-6)
    assert settling_time(t, y, 1.0, 1e-3, 2e-6) == pytest.approx(TAU * math.log(1000), rel=1e-4)
    assert settling_time(t, y, 1.0, 1e-2, 2e-6) == pytest.approx(TAU * math.log(100), rel=1e-4)


def test_settling_time_of_a_falling_step_and_from_a_later_start():
    t, y = first_order(start=2e-6, rising=False)
    assert settling_time(t, y, 0.0, 1e-3, 2e-6) == pytest.approx(TAU * math.log(1000), rel=1e-4)
    assert settling_time(t, y, 0.0, 1e-3, 3e-6) == pytest.approx(TAU * math.log(1000) - 1e-6, rel=1e-4)


def test_settling_time_takes_the_last_exit_from_below_or_above():
    t = np.linspace(0, 10, 1001)
    ringing = 1 - np.exp(-t / 2) * np.cos(2 * math.pi * t)
    # the envelope is 0.05 at t = 2 ln 20 = 5.99, so the last exit lies just before that
    settled = settling_time(t, ringing, 1.0, 0.05, 0.0)
    assert 5.0 < settled < 2 * math.log(20)
    assert abs(ringing[t >= settled] - 1).max() <= 0.05 + 1e-12
    mirrored = settling_time(t, 2 - ringing, 1.0, 0.05, 0.0)
    assert mirrored == pytest.approx(settled)


def test_settling_time_inside_from_the_start():
    t = np.linspace(0, 1, 11)
    assert settling_time(t, np.full(11, 0.5), 0.5, 0.01, 0.2) == 0.0


def test_settling_time_raises_when_not_settled():
    t, y = first_order(start=2e-6, stop=5e-6)
    with pytest.raises(ValueError):
        settling_time(t, y, 1.0, 1e-3, 2e-6)


# wake_up

def two_wakes(levels=(0.3, -0.2), taus=(1e-6, 0.5e-6), period=20e-6, step=2e-9):
    """Wakes from zero, each starting at k * period + 1 us and falling back at 13.5 us."""
    t = np.arange(0, len(levels) * period + step / 2, step)
    y = np.zeros_like(t)
    for index, (level, tau) in enumerate(zip(levels, taus)):
        start = index * period + 1e-6
        on = (t > start) & (t <= start + 12.5e-6)
        y[on] = level * (1 - np.exp(-(t[on] - start) / tau))
    return t, y


def expected_wake(level, tau):
    # the final value is the mean over 10 us to 12 us, short of the level by shortfall
    shortfall = tau / 2e-6 * (math.exp(-10e-6 / tau) - math.exp(-12e-6 / tau))
    final = level * (1 - shortfall)
    return -tau * math.log(1 - 0.999 * (1 - shortfall)), final


def test_wake_up_of_each_wake_in_a_long_record():
    t, y = two_wakes()
    for index, (level, tau) in enumerate([(0.3, 1e-6), (-0.2, 0.5e-6)]):
        start = index * 20e-6 + 1e-6
        time, final, settled = wake_up(t, y, start, start + 12e-6, (start + 10e-6, start + 12e-6))
        when, value = expected_wake(level, tau)
        assert settled
        assert time == pytest.approx(when, rel=1e-3)
        assert final == pytest.approx(value, rel=1e-6)
    assert expected_wake(0.3, 1e-6)[0] == pytest.approx(6.888e-6, rel=1e-3)


def test_wake_up_band_follows_the_fraction():
    t, y = two_wakes()
    loose, _, _ = wake_up(t, y, 1e-6, 13e-6, (11e-6, 13e-6), fraction=1e-2)
    tight, _, _ = wake_up(t, y, 1e-6, 13e-6, (11e-6, 13e-6), fraction=1e-3)
    assert loose == pytest.approx(TAU * math.log(100), rel=1e-3)
    assert tight > 1.49 * loose


def test_wake_up_still_moving_takes_the_whole_window():
    t, y = two_wakes(taus=(5e-6, 0.5e-6))
    time, final, settled = wake_up(t, y, 1e-6, 13e-6, (11e-6, 13e-6))
    assert not settled
    assert time == pytest.approx(12e-6)
    assert final < 0.3


@pytest.mark.parametrize("window", [(0.0, 12e-6, (10e-6, 12e-6)), (1e-6, 50e-6, (11e-6, 13e-6)),
                                    (1e-6, 13e-6, (12e-6, 14e-6)), (1e-6, 13e-6, (0.5e-6, 2e-6))])
def test_wake_up_rejects_windows_outside(window):
    t, y = two_wakes()
    start, stop, final_window = window
    with pytest.raises(ValueError):
        wake_up(t[t >= 0.5e-6], y[t >= 0.5e-6], start, stop, final_window)


def test_wake_up_rejects_a_zero_final_and_garbled_records():
    t, y = two_wakes()
    with pytest.raises(ValueError):
        wake_up(t, np.zeros_like(y), 1e-6, 13e-6, (11e-6, 13e-6))
    with pytest.raises(ValueError):
        wake_up(t, np.where(t > 5e-6, np.nan, y), 1e-6, 13e-6, (11e-6, 13e-6))
    with pytest.raises(ValueError):
        wake_up(t, y, 1e-6, 13e-6, (11e-6, 13e-6), fraction=0)


# slew_rate

def ramp(levels, edges, step=1e-9):
    """Piecewise-linear record through (time, level) corners."""
    t = np.arange(0, edges[-1] + step / 2, step)
    return t, np.interp(t, edges, levels)


def test_slew_rate_rising_and_falling():
    t, y = ramp([0, 0, 1, 1], [0, 1e-6, 2e-6, 4e-6])
    assert slew_rate(t, y) == pytest.approx(1e6, rel=1e-6)
    assert slew_rate(t, 1 - y) == pytest.approx(-1e6, rel=1e-6)
    assert slew_rate(t, 2 * y) == pytest.approx(2e6, rel=1e-6)


def test_slew_rate_uses_its_fractions():
    # 0 -> 1 V: the first 0.5 V take 1 us, the rest 4 us
    t, y = ramp([0, 0, 0.5, 1, 1], [0, 1e-6, 2e-6, 6e-6, 8e-6])
    assert slew_rate(t, y, 0.2, 0.4) == pytest.approx(5e5, rel=1e-6)
    assert slew_rate(t, y, 0.6, 0.8) == pytest.approx(1.25e5, rel=1e-6)


def test_slew_rate_picks_the_largest_step_in_both_orders():
    # a 0.3 V step at 3 V/us and a 1 V step at 1 V/us
    small_first = ramp([0, 0, 0.3, 0.3, 0, 0, 1, 1],
                       [0, 1e-6, 1.1e-6, 3e-6, 3.1e-6, 5e-6, 6e-6, 8e-6])
    large_first = ramp([0, 0, 1, 1, 0, 0, 0.3, 0.3, 0],
                       [0, 1e-6, 2e-6, 3e-6, 3.001e-6, 5e-6, 5.1e-6, 7e-6, 7.1e-6])
    assert slew_rate(*small_first) == pytest.approx(1e6, rel=1e-6)
    assert slew_rate(*large_first) == pytest.approx(1e6, rel=1e-6)


def test_slew_rate_without_a_step_raises():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        slew_rate(t, np.ones(11))
    with pytest.raises(ValueError):
        slew_rate(t, t, 0.8, 0.2)


# ac_response and gain_phase_at

FREQ = np.logspace(0, 9, 9 * 200 + 1)


def test_single_pole_response():
    figures = ac_response(FREQ, poles(FREQ, 1000, 100.0))
    assert figures["dc_gain"] == pytest.approx(1000, rel=1e-4)
    assert figures["f3db_hz"] == pytest.approx(100, rel=1e-4)
    assert figures["unity_hz"] == pytest.approx(100 * math.sqrt(1000 ** 2 - 1), rel=1e-4)
    assert figures["phase_margin_deg"] == pytest.approx(180 - math.degrees(math.atan(math.sqrt(1000 ** 2 - 1))),
                                                      abs=0.01)
    assert figures["gain_margin_db"] is None


def test_two_pole_phase_margin():
    gain, low, high = 1e4, 10.0, 1e5
    # |h| = 1 solves a quadratic in f squared
    a, b, c = 1 / (low * high) ** 2, 1 / low ** 2 + 1 / high ** 2, 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / low) + math.atan(unity / high))
    figures = ac_response(FREQ, poles(FREQ, gain, low, high))
    assert figures["unity_hz"] == pytest.approx(unity, rel=1e-4)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.01)
    assert 45 < margin < 60
    assert figures["gain_margin_db"] is None


def test_three_pole_gain_margin():
    # three equal poles: -180 degrees at sqrt(3) times the pole, where |h| is gain / 8
    figures = ac_response(FREQ, poles(FREQ, 4.0, 1e3, 1e3, 1e3))
    assert figures["gain_margin_db"] == pytest.approx(20 * math.log10(2), abs=0.01)
    unity = math.sqrt(4 ** (2 / 3) - 1)
    assert figures["unity_hz"] == pytest.approx(1e3 * unity, rel=1e-4)
    assert figures["phase_margin_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(unity)), abs=0.01)
    assert figures["f3db_hz"] == pytest.approx(1e3 * math.sqrt(2 ** (1 / 3) - 1), rel=1e-4)


def test_ac_response_raises_without_crossings():
    with pytest.raises(ValueError):
        ac_response(FREQ, poles(FREQ, 0.5, 100.0))
    short = np.logspace(0, 1, 11)
    with pytest.raises(ValueError):
        ac_response(short, poles(short, 1000, 100.0))
    with pytest.raises(ValueError):
        ac_response(FREQ[::-1], poles(FREQ[::-1], 1000, 100.0))


def test_bandwidth_of_closed_loop_responses():
    assert bandwidth(FREQ, poles(FREQ, 20.0, 3e5)) == pytest.approx(3e5, rel=1e-4)
    assert bandwidth(FREQ, poles(FREQ, 0.5, 3e5)) == pytest.approx(3e5, rel=1e-4)
    # two equal poles: 3 dB down where each pole gives 1.5 dB
    assert bandwidth(FREQ, poles(FREQ, 20.0, 1e4, 1e4)) == pytest.approx(1e4 * math.sqrt(math.sqrt(2) - 1),
                                                                         rel=1e-4)
    short = np.logspace(0, 3, 31)
    with pytest.raises(ValueError):
        bandwidth(short, poles(short, 20.0, 1e5))


def closed_loop(freq, ideal, beta, ugf, p2=None):
    """Closed-loop response of a two-pole amplifier (one pole without p2) in a loop of beta."""
    s = 1j * freq
    loop = beta * ugf / s
    if p2 is not None:
        loop = loop / (1 + s / p2)
    return ideal * loop / (1 + loop)


@pytest.mark.parametrize("beta, ugf, p2", [(1 / 11, 4.7e6, 1.2e6), (0.65, 4.4e6, 7.3e6), (0.65, 2.2e6, 2.3e6)])
def test_closed_loop_fit_recovers_both_poles(beta, ugf, p2):
    fit = closed_loop_fit(FREQ, closed_loop(FREQ, 4.0, beta, ugf, p2), beta)
    assert fit["ugf_hz"] == pytest.approx(ugf, rel=0.01)
    assert fit["p2_hz"] == pytest.approx(p2, rel=0.01)
    assert fit["f3db_hz"] == pytest.approx(bandwidth(FREQ, closed_loop(FREQ, 4.0, beta, ugf, p2)))


def test_closed_loop_fit_scales_with_the_feedback_factor():
    gain = closed_loop(FREQ, 1.0, 0.5, 3e6, 9e6)
    assert closed_loop_fit(FREQ, gain, 0.25)["ugf_hz"] == pytest.approx(6e6, rel=0.01)
    assert closed_loop_fit(FREQ, gain, 0.5)["ugf_hz"] == pytest.approx(3e6, rel=0.01)


def test_closed_loop_fit_of_a_first_order_loop():
    fit = closed_loop_fit(FREQ, closed_loop(FREQ, 4.0, 0.1, 5e6), 0.1)
    assert fit["ugf_hz"] == pytest.approx(5e6, rel=0.01)
    assert fit["p2_hz"] == pytest.approx(10 * 0.1 * 5e6, rel=0.01)


def test_closed_loop_fit_rejects():
    gain = closed_loop(FREQ, 4.0, 0.1, 5e6, 2e6)
    for beta in (0.0, -0.1, 1.5):
        with pytest.raises(ValueError):
            closed_loop_fit(FREQ, gain, beta)
    flat = np.logspace(0, 3, 31)
    with pytest.raises(ValueError):
        closed_loop_fit(flat, closed_loop(flat, 4.0, 0.1, 5e6, 2e6), 0.1)
    broken = gain.copy()
    broken[3] = np.nan
    with pytest.raises(ValueError):
        closed_loop_fit(FREQ, broken, 0.1)


def test_gain_phase_at_known_points():
    h = poles(FREQ, 10.0, 1e3)
    gain, phase = gain_phase_at(FREQ, h, 1e3)
    assert gain == pytest.approx(20 - 10 * math.log10(2), abs=1e-3)
    assert phase == pytest.approx(-45, abs=0.01)
    gain, phase = gain_phase_at(FREQ, h, 1e4)
    assert gain == pytest.approx(20 - 10 * math.log10(101), abs=1e-3)
    assert phase == pytest.approx(-math.degrees(math.atan(10)), abs=0.01)
    with pytest.raises(ValueError):
        gain_phase_at(FREQ, h, 2e9)


# cmrr_db

def test_cmrr_db_sign_and_elements():
    assert cmrr_db(100, 1e-3) == pytest.approx(100)
    assert cmrr_db(1e-3, 100) == pytest.approx(-100)
    figures = cmrr_db(np.array([20 + 0j, 20j]), np.array([0.002j, -0.02]))
    assert figures == pytest.approx([80, 60])
    with pytest.raises(ValueError):
        cmrr_db(np.array([20, 20]), np.array([0.1, 0]))


# integrated_noise

def test_white_noise_integrates_to_density_root_bandwidth():
    freq = np.logspace(0, 4, 401)
    white = np.full(len(freq), 10e-9)
    assert integrated_noise(freq, white, 10, 1010) == pytest.approx(10e-9 * math.sqrt(1000), rel=1e-9)
    assert integrated_noise(freq, white, 37, 913) == pytest.approx(10e-9 * math.sqrt(876), rel=1e-9)


def test_flicker_noise_integrates_to_log_ratio():
    freq = np.logspace(0, 4, 4001)
    flicker = np.sqrt(1e-12 / freq)
    assert integrated_noise(freq, flicker, 10, 1000) == pytest.approx(math.sqrt(1e-12 * math.log(100)),
                                                                       rel=1e-4)


def test_integrated_noise_rejects_bad_bands():
    freq = np.logspace(1, 3, 41)
    density = np.full(41, 1e-9)
    with pytest.raises(ValueError):
        integrated_noise(freq, density, 1, 1000)
    with pytest.raises(ValueError):
        integrated_noise(freq, density, 100, 10)
    with pytest.raises(ValueError):
        integrated_noise(freq, np.where(freq > 100, np.nan, density), 10, 1000)


# worst

def test_worst_in_both_orders():
    assert worst({"tt": 1.0, "slow": 3.0, "fast": 2.0}, "max") == ("slow", 3.0)
    assert worst({"fast": 2.0, "slow": 3.0, "tt": 1.0}, "max") == ("slow", 3.0)
    assert worst({"tt": 1.0, "slow": 3.0, "fast": 2.0}, "min") == ("tt", 1.0)
    assert worst({"fast": 2.0, "slow": 3.0, "tt": -1.0}, "min") == ("tt", -1.0)


def test_worst_rejects():
    with pytest.raises(ValueError):
        worst({}, "max")
    with pytest.raises(ValueError):
        worst({"tt": 1.0, "slow": float("nan")}, "max")
    with pytest.raises(ValueError):
        worst({"tt": 1.0}, "largest")


# line_fit and error_pct

def test_line_fit_of_a_straight_line():
    x = np.linspace(-15e-3, 15e-3, 31)
    fit = line_fit(x, 20 * x + 2e-3)
    assert fit["gain"] == pytest.approx(20)
    assert fit["offset"] == pytest.approx(2e-3)
    assert abs(fit["worst"]) < 1e-12
    assert fit["span"] == pytest.approx(0.6)
    assert line_fit(x, -10 * x)["gain"] == pytest.approx(-10)


def test_line_fit_of_a_bow():
    # y = x^2 on an even grid over -1..1: the line is flat at the mean of x^2, so the ends
    # sit 1 - mean above it and the middle the mean below it
    x = np.linspace(-1, 1, 21)
    mean = float(np.mean(x ** 2))
    fit = line_fit(x, 5 * x + x ** 2)
    assert fit["gain"] == pytest.approx(5)
    assert fit["offset"] == pytest.approx(mean)
    assert fit["worst"] == pytest.approx(1 - mean)
    assert abs(fit["worst_at"]) == 1
    assert fit["deviation"][10] == pytest.approx(-mean)
    assert line_fit(x, 5 * x - x ** 2)["worst"] == pytest.approx(-(1 - mean))


def test_line_fit_picks_the_largest_deviation_in_both_orders():
    x = np.arange(7.0)
    bumps = np.zeros(7)
    bumps[2], bumps[5] = 0.3, -0.5
    fit = line_fit(x, 2 * x + bumps)
    assert fit["worst_at"] == 5
    assert fit["worst"] < 0
    bumps[2], bumps[5] = 0.5, -0.3
    fit = line_fit(x, 2 * x + bumps)
    assert fit["worst_at"] == 2
    assert fit["worst"] > 0


@pytest.mark.parametrize("points", [([0, 1], [0, 1]), ([0, 1, 2], [0, 1]), ([1, 1, 1], [0, 1, 2]),
                                    ([0, 1, 2], [0, float("nan"), 2]), ([[0, 1, 2]], [[0, 1, 2]])])
def test_line_fit_rejects(points):
    with pytest.raises(ValueError):
        line_fit(*points)


def test_error_pct_sign_follows_the_size():
    assert error_pct(0.297, 0.3) == pytest.approx(-1.0)
    assert error_pct(-0.297, -0.3) == pytest.approx(-1.0)
    assert error_pct(0.15, 0.3) == pytest.approx(-50.0)
    assert error_pct(0.303, 0.3) == pytest.approx(1.0)


def test_decibels():
    assert decibels(20.0) == pytest.approx(26.0206, abs=1e-4)
    assert decibels(-10.0) == pytest.approx(20.0)
    assert decibels(0.5) == pytest.approx(-6.0206, abs=1e-4)
    for ratio in (0.0, float("nan"), float("inf")):
        with pytest.raises(ValueError):
            decibels(ratio)


def test_error_pct_rejects():
    with pytest.raises(ValueError):
        error_pct(0.1, 0.0)
    with pytest.raises(ValueError):
        error_pct(float("nan"), 0.3)


# capacitor_groups

KIT_NETLIST = """* kit form
.subckt other a b
XC1 a b cap_cmim w=10u l=10u m=1
.ends
.subckt akagate_fgbuf FGP FGN XS XC VSS
XCS[1] FGP XS cap_cmim w=36.45u l=36.45u m=1
XCS[0] FGP XS cap_cmim
+ w=36.45u l=36.45u m=1
XCC FGN XC cap_cmim w=20e-6 l=10e-6 m=2
XM1 d FGP VSS VSS sg13_lv_nmos w=1u l=1u
XR1 a b rppd w=1u l=2u
.ends akagate_fgbuf
"""

EXTRACTED_NETLIST = """* extracted form, renumbered
.subckt akagate_fgbuf fgp fgn xs xc vss
C0 fgn xc cap_cmim w=1e-05 l=2e-05
X7 fgp xs cap_cmim l=36.45u w=36.45u
X3 fgn xc cap_cmim l=20u
+ w=10u
C1 fgn vss 1.2f
X9 fgp xs cap_cmim l=36.45u w=36.45u
.ends
"""


def test_capacitor_groups_kit_netlist():
    groups = capacitor_groups(KIT_NETLIST, "akagate_fgbuf")
    assert groups == {("fgp", "xs"): [pytest.approx((36.45e-6, 36.45e-6))] * 2,
                      ("fgn", "xc"): [pytest.approx((20e-6, 10e-6))] * 2}


def test_capacitor_groups_extracted_netlist():
    groups = capacitor_groups(EXTRACTED_NETLIST, "AKAGATE_FGBUF")
    assert sorted(groups) == [("fgn", "xc"), ("fgp", "xs")]
    assert groups[("fgp", "xs")] == [pytest.approx((36.45e-6, 36.45e-6))] * 2
    assert sorted(groups[("fgn", "xc")]) == [pytest.approx((1e-5, 2e-5)), pytest.approx((10e-6, 20e-6))]


def test_capacitor_groups_rejects():
    with pytest.raises(ValueError):
        capacitor_groups(KIT_NETLIST, "akagate_missing")
    with pytest.raises(ValueError):
        capacitor_groups(KIT_NETLIST, "akagate_fgbuf", device="cap_rfcmim")
    with pytest.raises(ValueError):
        capacitor_groups(".subckt top a b\nXC1 a b cap_cmim w=abc l=1u\n.ends\n", "top")
