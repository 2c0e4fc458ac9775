"""Tests of scripts/ctrl_sim.py, the control logic's bench: the Icarus reset test on the RTL and
on broken copies (tests/cases/ctrl_*.patch), and the waveform checks on waveforms made here
with a known answer.
"""
import importlib.util
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "ctrl_sim.py"

spec = importlib.util.spec_from_file_location("ctrl_sim", SCRIPT)
ctrl_sim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ctrl_sim)

VDD = 1.2
US = 1e-6
NS = 1e-9
GAIN = 19.9


def reset_test(tmp_path, patch=None):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "akagate_ctrl.sv", copy / "rtl")
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-i", str(CASES / patch)], cwd=copy, check=True)
    result = subprocess.run([sys.executable, str(SCRIPT), "--reset-test", str(tmp_path / "run"),
                             str(copy / "rtl" / "akagate_ctrl.sv")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 1 and lines[0].startswith("unknowns = ")
    return int(lines[0].split(" = ")[1])


def test_reset_test_of_the_rtl_has_no_unknown_output(tmp_path):
    assert reset_test(tmp_path) == 0


@pytest.mark.parametrize("patch", ["ctrl_latch.patch", "ctrl_undriven.patch"])
def test_reset_test_counts_unknowns_of_a_broken_copy(tmp_path, patch):
    assert reset_test(tmp_path, patch) > 0


def test_reset_test_of_a_missing_rtl_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--reset-test", str(tmp_path),
                             str(tmp_path / "none.sv")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "unknowns" not in result.stdout


# waveforms of a logic that behaves, and of logic with one slip each

RELEASE_NS = {"gr": 2, "prb": 3, "pr": 4, "ps": 5, "psb": 6, "bal": 7}
RESET_NS = {"ps": 2, "bal": 2, "psb": 3, "prb": 4, "pr": 5, "gr": 6}
READY_US = 2.0


def levels(edges, end):
    # (time, level) steps as a list, starting low
    return [(0.0, 0)] + [(at * US, value) for at, value in edges] + [(end, None)]


def value_at(steps, at):
    current = 0
    for moment, value in steps:
        if moment > at or value is None:
            break
        current = value
    return current


def ramp(time, switches, start, width=1 * NS):
    # a rail-to-rail signal from its start level through each (time, level) switch
    wave = np.full_like(time, VDD * start)
    for moment, value in switches:
        target = VDD * value
        part = np.clip((time - moment) / width, 0, 1)
        wave = np.where(time >= moment, wave + (target - wave) * part, wave)
    return wave


def synthetic(release=RELEASE_NS, reset=RESET_NS, ignore_ready=False, gain=GAIN, sign=1, ready_us=READY_US):
    end = ctrl_sim.STOP_US * US
    en = levels(ctrl_sim.EN_EDGES, end)
    rst = levels(ctrl_sim.RST_EDGES, end)

    # bias-ready: READY_US after hold last fell, cleared 20 ns after hold rises
    hold_edges = []
    last = 1
    for moment in sorted({m for m, v in en + rst if v is not None}):
        hold = int(value_at(rst, moment) or not value_at(en, moment))
        if hold != last:
            hold_edges.append((moment, hold))
            last = hold
    rdy_edges = []
    for index, (moment, hold) in enumerate(hold_edges):
        if hold:
            rdy_edges.append((moment + 20 * NS, 0))
        else:
            ready = moment + ready_us * US
            following = hold_edges[index + 1][0] if index + 1 < len(hold_edges) else end
            if ready < following:
                rdy_edges.append((ready, 1))
    rdy = [(0.0, 0)] + rdy_edges

    # internal reset changes, then each phase output from them
    changes = sorted([(m, "hold", h) for m, h in hold_edges] + [(m, "rdy", r) for m, r in rdy_edges])
    state = {"hold": 1, "rdy": 0}
    internal = 1
    moves = {name: [] for name in ctrl_sim.OUTPUTS}
    releases = []
    for moment, name, value in changes:
        state[name] = value
        value = int(state["hold"] or (not state["rdy"] and not ignore_ready))
        if ignore_ready and name == "rdy":
            continue
        if value == internal:
            continue
        internal = value
        table = reset if value else release
        for phase, delay in table.items():
            target = ctrl_sim.POWER_DOWN[phase] if value else ctrl_sim.RELEASED[phase]
            moves[phase].append((moment + delay * NS, target))
        if not value:
            releases.append(moment)

    # fine steps around every switching moment, as the simulator's breakpoints give
    moments = [m for m, _ in sum(moves.values(), [])] + [m for m, _ in rdy_edges + hold_edges]
    moments += [a * US for a, _ in ctrl_sim.EN_EDGES + ctrl_sim.RST_EDGES]
    time = np.union1d(np.arange(0, end, 5 * NS),
                      np.concatenate([np.arange(m - 20 * NS, m + 20 * NS, 0.1 * NS) for m in moments]))
    waves = {"time": time}
    waves["en"] = ramp(time, [(m, v) for m, v in en if v is not None], 0, 2 * NS)
    waves["rst"] = ramp(time, [(m, v) for m, v in rst if v is not None], 0, 2 * NS)
    waves["rdy"] = ramp(time, rdy[1:], 0)
    pd = [(m + 1 * NS, 1 - v) for m, v in en if v is not None]
    waves["pd"] = ramp(time, pd, 1)
    waves["hold"] = ramp(time, [(m + 1 * NS, h) for m, h in hold_edges], 1)
    for name in ctrl_sim.PHASES:
        waves[name] = ramp(time, sorted(moves[name]), ctrl_sim.POWER_DOWN[name])

    # output: settles with 1 us after each release, returns to REF in reset
    vin = 0.015 * sign
    waves["ref"] = np.full_like(time, VDD / 2)
    waves["inp"] = VDD / 2 + vin + np.zeros_like(time)
    waves["inn"] = np.full_like(time, VDD / 2)
    settled = np.zeros_like(time)
    released = waves["bal"] < VDD / 2
    for moment in releases:
        after = time >= moment
        settled = np.where(after, 1 - np.exp(-(time - moment) / (1 * US)), settled)
    waves["out"] = waves["ref"] + gain * vin * settled * released
    return waves


def judge(waves, vdiff=0.015):
    checks = ctrl_sim.Checks()
    ctrl_sim.check_run(waves, VDD, vdiff, checks)
    return checks


def failed(checks):
    return [name for name, passed, _ in checks.items if not passed]


def test_logic_that_behaves_passes_every_check():
    checks = judge(synthetic())
    assert failed(checks) == []
    names = [name for name, _, _ in checks.items]
    assert sum(".release_order@" in name for name in names) == 6
    assert sum(".reset_order@" in name for name in names) == 5
    assert sum(".settled_" in name for name in names) == 6
    assert len(names) >= 30


def test_balance_before_plates_fails_every_release():
    early = dict(RELEASE_NS, bal=3)
    bad = failed(judge(synthetic(release=early)))
    assert len(bad) == 6
    assert all(".release_order@" in name for name in bad)


def test_plates_on_ref_after_gates_on_reset_rising_fails():
    late = dict(RESET_NS, pr=7, prb=7)
    bad = failed(judge(synthetic(reset=late)))
    assert len([name for name in bad if ".reset_order@" in name]) == 5
    assert len([name for name in bad if ".gates_with_plates_on_ref@" in name]) == 5


def test_release_before_bias_ready_fails():
    bad = failed(judge(synthetic(ignore_ready=True)))
    assert any(".release_after_ready@" in name for name in bad)
    assert any(".no_uncaused_switching" in name for name in bad)


def test_a_bias_that_is_never_ready_in_time_fails():
    # a 12 us ready delay leaves the short wakes unreleased
    bad = failed(judge(synthetic(ready_us=12)))
    assert "+15mV.every_wake_released" in bad


def test_plates_signal_complement_that_follows_pr_fails():
    # psb moving with ps instead of against it
    waves = synthetic()
    waves["psb"] = waves["ps"].copy()
    bad = failed(judge(waves))
    assert any(".complements" in name for name in bad)
    assert any(".release_order@" in name for name in bad)


def test_output_at_half_gain_or_wrong_sign_fails_the_final_value():
    assert any(".final_gain" in name for name in failed(judge(synthetic(gain=GAIN / 2))))
    assert any(".final_gain" in name for name in failed(judge(synthetic(gain=-GAIN))))
    assert failed(judge(synthetic(sign=-1), vdiff=-0.015)) == []


@pytest.mark.parametrize("step", [+1, -1])
def test_a_late_step_either_way_fails_its_settling(step):
    waves = synthetic()
    time = waves["time"]
    # 0.6 % of the final value, 0.5 us before the end of the re-wake window
    bump = (time > 47.5 * US) & (time < 47.6 * US)
    waves["out"] = waves["out"] + step * 0.006 * GAIN * 0.015 * bump
    bad = failed(judge(waves))
    assert bad == ["+15mV.settled_rewake"]


def test_output_between_rails_fails_clean_levels():
    waves = synthetic()
    time = waves["time"]
    waves["bal"] = np.where((time > 30 * US) & (time < 30.1 * US), VDD / 2, waves["bal"])
    assert "+15mV.clean_levels" in failed(judge(waves))


def test_crossings_known_answer():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert ctrl_sim.crossings(time, value, 0.25) == [(0.25, 1), (2.75, -1)]


def test_order_error_names_the_phase_out_of_order():
    group = [(1.0, "gr", -1), (2.0, "prb", 1), (3.0, "pr", -1), (2.5, "ps", 1), (4.0, "psb", -1), (5.0, "bal", -1)]
    assert "ps" in ctrl_sim.order_error(sorted(group), ctrl_sim.RELEASE)
    group = [(1.0, "gr", -1), (2.0, "prb", 1), (3.0, "pr", -1), (3.5, "ps", 1), (4.0, "psb", -1), (5.0, "bal", -1)]
    assert ctrl_sim.order_error(group, ctrl_sim.RELEASE) == ""
    assert "wrong way" in ctrl_sim.order_error([(1.0, "gr", 1)] + group[1:], ctrl_sim.RELEASE)


def write_waves(path, waves, names=None):
    names = names or ctrl_sim.WAVES
    header = " ".join(["time"] + [f"v({name})" for name in names])
    rows = np.column_stack([waves["time"]] + [waves[name] for name in names])
    np.savetxt(path, rows, header=header, comments="")


def test_read_waves_round_trip(tmp_path):
    waves = synthetic()
    write_waves(tmp_path / "waves.txt", waves)
    read = ctrl_sim.read_waves(tmp_path / "waves.txt")
    assert np.allclose(read["bal"], waves["bal"])


def test_read_waves_missing_garbled_or_short_fails(tmp_path):
    with pytest.raises(ctrl_sim.BenchError):
        ctrl_sim.read_waves(tmp_path / "none.txt")
    waves = synthetic()
    write_waves(tmp_path / "columns.txt", waves, ctrl_sim.WAVES[:-1])
    with pytest.raises(ctrl_sim.BenchError):
        ctrl_sim.read_waves(tmp_path / "columns.txt")
    write_waves(tmp_path / "garbled.txt", waves)
    text = (tmp_path / "garbled.txt").read_text().splitlines()
    text[500] = text[500].replace("e", "x", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(text))
    with pytest.raises(ctrl_sim.BenchError):
        ctrl_sim.read_waves(tmp_path / "garbled.txt")
    (tmp_path / "short.txt").write_text("\n".join(text[:20]))
    with pytest.raises(ctrl_sim.BenchError):
        ctrl_sim.read_waves(tmp_path / "short.txt")


def test_bridge_gives_the_input_difference():
    deck = ctrl_sim.deck(-0.015, VDD, "h", "n", "p", "o", "i")
    values = dict(line.split()[0:4:3] for line in deck.splitlines() if line.startswith("r") and len(line.split()) == 4)
    top = 10e3
    bottom = float(values["rbp"])
    inp = VDD * bottom / (top + bottom)
    assert inp - VDD / 2 == pytest.approx(-0.015, rel=1e-4)
    assert "namp vdd 0 inp inn ref out pd hold gr pr ps bal rdy akagate_fit" in deck


def test_bench_without_signoff_folder_fails(tmp_path):
    env = {"PATH": "/usr/local/bin:/usr/bin:/bin"}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env, cwd=tmp_path)
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_cosimulation_wrapper_maps_ports_in_the_deck_order():
    # d_cosim takes the most significant bit of each vector first
    text = ctrl_sim.COSIM_WRAPPER.format(delay="#2", rtl="rtl.sv")
    inputs = ["en", "rst", "rdy"]
    for index, name in enumerate(inputs):
        assert f".{name:<5}(in[{len(inputs) - 1 - index}])" in text
    for index, name in enumerate(ctrl_sim.OUTPUTS):
        assert f".{name:<5}(out[{len(ctrl_sim.OUTPUTS) - 1 - index}])" in text
    deck = ctrl_sim.deck(0.015, VDD, "h", "n", "p", "o", "lib.so")
    assert "alogic_in [en rst rdy] [d_en d_rst d_rdy] to_logic" in deck
    assert "alogic [d_en d_rst d_rdy] [" + " ".join(f"d_{name}" for name in ctrl_sim.OUTPUTS) + "] ctrl_logic" in deck
