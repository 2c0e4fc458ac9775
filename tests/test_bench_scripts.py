"""Tests of the bench helpers scripts/fixture_nodes.py, scripts/mos_vds.py and scripts/bench_cpu.py.

Inputs are written here, in tests/cases/fixture (a two-level netlist and its expected
nodeset list) and tests/cases/cpu (run logs of each kind that bench_cpu.py meets).
"""
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run(script, *args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / script), *map(str, args)],
                          capture_output=True, text=True)


def test_fixture_nodes_known_answer(tmp_path):
    case = CASES / "fixture"
    nodes, restart = tmp_path / "nodes.inc", tmp_path / "restart.inc"
    result = run("fixture_nodes.py", case / "bench.sp", case / "top.sp", case / "leaf.sp", nodes, restart)
    assert result.returncode == 0, result.stderr
    expected = (case / "expected_nodes.inc").read_text().replace("BENCH", str(case / "bench.sp"))
    assert nodes.read_text() == expected
    lines = restart.read_text().splitlines()
    assert lines[-2:] == ["alterparam fx_on = 1", "reset"]
    assert "let fx_5 = v(xdut.xb.ns)[fx_last]" in lines


def test_fixture_nodes_without_xdut_fails(tmp_path):
    case = CASES / "fixture"
    result = run("fixture_nodes.py", case / "top.sp", case / "leaf.sp", tmp_path / "n.inc", tmp_path / "r.inc")
    assert result.returncode != 0
    assert "xdut" in result.stderr


def test_fixture_nodes_unknown_top_fails(tmp_path):
    case = CASES / "fixture"
    result = run("fixture_nodes.py", case / "bench.sp", case / "leaf.sp", tmp_path / "n.inc", tmp_path / "r.inc")
    assert result.returncode != 0
    assert "top_cell" in result.stderr


def test_fixture_nodes_of_the_benches_were_generated():
    for bench in ("gain", "cmrr", "noise", "loop"):
        text = (ROOT / "build" / "bench" / f"{bench}_nodes.inc").read_text()
        assert ".nodeset v(xdut.xbias.pg)" in text
        assert ".nodeset v(xdut.xa1.fgp)" in text


def test_mos_vds_known_answer(tmp_path):
    case = CASES / "fixture"
    out = tmp_path / "vds.inc"
    result = run("mos_vds.py", case / "bench.sp", case / "top.sp", case / "leaf.sp", out)
    assert result.returncode == 0, result.stderr
    lines = out.read_text().splitlines()
    # xa: drain Y is the top's net mid, source of the PMOS is the bench's vdd
    assert "let vds_now = abs(v(xdut.mid)[vds_last] - v(vdd)[vds_last])" in lines
    # xb: NMOS from the bench's out to its own inner net ns; the rppd is not a MOS
    assert "let vds_now = abs(v(out)[vds_last] - v(xdut.xb.ns)[vds_last])" in lines
    assert lines[-1] == "let vds_devices = 4"
    assert sum(line.startswith("if vds_now > 0.1") for line in lines) == 4


def test_mos_vds_without_mos_fails(tmp_path):
    case = CASES / "fixture"
    result = run("mos_vds.py", case / "bench.sp", case / "top.sp", tmp_path / "vds.inc")
    assert result.returncode != 0


def test_bench_cpu_lists_timed_runs():
    result = run("bench_cpu.py", CASES / "cpu" / "good")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "spec/wake" in result.stdout and "11.2" in result.stdout


def test_bench_cpu_passes_over_a_log_without_a_deck():
    result = run("bench_cpu.py", CASES / "cpu" / "good")
    assert "faults" not in result.stdout


def test_bench_cpu_prints_a_run_over_two_minutes_without_failing():
    result = run("bench_cpu.py", CASES / "cpu" / "slow")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "over 120 s" in result.stdout


def test_bench_cpu_fails_a_log_without_time():
    result = run("bench_cpu.py", CASES / "cpu" / "untimed")
    assert result.returncode != 0
    assert "no time line" in result.stdout


def test_bench_cpu_lists_a_stopped_run_as_untimed():
    result = run("bench_cpu.py", CASES / "cpu" / "aborted")
    assert result.returncode == 0
    assert "slow" in result.stdout.splitlines()[-1]


def test_bench_cpu_fails_an_empty_folder(tmp_path):
    result = run("bench_cpu.py", tmp_path)
    assert result.returncode != 0
