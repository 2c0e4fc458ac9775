import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = "tests/cases/loop"


def generate(cells, out):
    return subprocess.run([sys.executable, "scripts/loop_netlist.py", f"{CASE}/top.sp", f"{CASE}/{cells}", str(out)],
                          cwd=ROOT, capture_output=True, text=True)


def test_loop_netlist_known_answer(tmp_path):
    out = tmp_path / "top.inc"
    result = generate("cells.sp", out)
    assert result.returncode == 0, result.stderr
    assert out.read_text() == (ROOT / CASE / "expected_top.inc").read_text()


def test_loop_netlist_without_mi2_fails(tmp_path):
    out = tmp_path / "top.inc"
    result = generate("cells_no_mi2.sp", out)
    assert result.returncode != 0
    assert "mi2" in result.stderr
    assert not out.exists()

