"""Tests of scripts/ctrl_spice.py, the generator of the control logic's SPICE netlist.

Inputs are hand-written in tests/cases/: a Yosys-style JSON netlist of two cells, a two-cell
library with the kit's pin order, and the netlist that the generator must type out from them.
"""
import copy
import json
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "ctrl_spice.py"
LIBRARY = CASES / "cells_two.spice"


def run(tmp_path, design, library=LIBRARY):
    source = tmp_path / "in.json"
    if isinstance(design, str):
        source.write_text(design)
    else:
        source.write_text(json.dumps(design))
    out = tmp_path / "out.sp"
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(library), str(out)],
                            capture_output=True, text=True)
    return result, out


def design():
    return json.loads((CASES / "ctrl_two_cells.json").read_text())


def test_known_answer(tmp_path):
    result, out = run(tmp_path, design())
    assert result.returncode == 0, result.stderr
    expected = (CASES / "ctrl_two_cells.expected.sp").read_text().replace("LIBRARY", str(LIBRARY))
    assert out.read_text() == expected


def test_generated_netlist_of_the_rtl_has_the_ports_and_at_most_ten_cells():
    netlist = ROOT / "build" / "spice" / "akagate_ctrl.sp"
    lines = netlist.read_text().splitlines()
    assert lines[2] == ".subckt akagate_ctrl VDD VSS en rst rdy pd hold gr pr prb ps psb bal"
    cells = [line for line in lines if line.startswith("x")]
    assert 1 <= len(cells) <= 10
    assert all(line.split()[-1].startswith("sg13g2_") for line in cells)


def test_garbled_json_fails(tmp_path):
    result, out = run(tmp_path, '{"modules": {"akagate_ctrl": ')
    assert result.returncode != 0
    assert not out.exists()


def test_missing_library_fails(tmp_path):
    result, out = run(tmp_path, design(), tmp_path / "none.spice")
    assert result.returncode != 0
    assert not out.exists()


def test_missing_port_fails(tmp_path):
    broken = design()
    del broken["modules"]["akagate_ctrl"]["ports"]["psb"]
    result, out = run(tmp_path, broken)
    assert result.returncode != 0
    assert "ports" in result.stderr


def test_unknown_cell_fails(tmp_path):
    broken = design()
    broken["modules"]["akagate_ctrl"]["cells"]["$abc$2"]["type"] = "cell_xor9"
    result, out = run(tmp_path, broken)
    assert result.returncode != 0
    assert "cell_xor9" in result.stderr


@pytest.mark.parametrize("bit", ["0", "1", "x"])
def test_constant_or_undriven_input_fails(tmp_path, bit):
    broken = design()
    broken["modules"]["akagate_ctrl"]["cells"]["$abc$2"]["connections"]["B"] = [bit]
    result, out = run(tmp_path, broken)
    assert result.returncode != 0
    assert not out.exists()


def test_unconnected_pin_fails(tmp_path):
    broken = design()
    del broken["modules"]["akagate_ctrl"]["cells"]["$abc$2"]["connections"]["B"]
    result, out = run(tmp_path, broken)
    assert result.returncode != 0
    assert "unconnected" in result.stderr


def test_pin_not_in_library_fails(tmp_path):
    broken = design()
    broken["modules"]["akagate_ctrl"]["cells"]["$abc$1"]["connections"]["Z"] = [12]
    result, out = run(tmp_path, broken)
    assert result.returncode != 0
    assert "no pin Z" in result.stderr


def test_more_than_ten_cells_fails(tmp_path):
    broken = design()
    cells = broken["modules"]["akagate_ctrl"]["cells"]
    for index in range(10):
        cells[f"$extra${index}"] = copy.deepcopy(cells["$abc$1"])
    result, out = run(tmp_path, broken)
    assert result.returncode != 0
    assert "cells" in result.stderr
    assert not out.exists()
