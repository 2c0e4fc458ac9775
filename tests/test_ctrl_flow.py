"""Tests of the control logic's netlist checks (scripts/ctrl_netlist.py), its flow script
(scripts/ctrl_flow.py) and the netlists that synthesis and the flow write.

The flow's netlists are read from build/ctrl_flow after `make ctrl-flow`; without them
those tests fail. Hand-written cases are in tests/cases/ctrl_flow/.
"""
import json
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import ctrl_flow  # noqa: E402
import ctrl_netlist  # noqa: E402

CASES = ROOT / "tests" / "cases" / "ctrl_flow"
SCRIPT = ROOT / "scripts" / "ctrl_netlist.py"
FLOW = ROOT / "build" / "ctrl_flow" / "results" / "ihp-sg13g2" / "akagate_ctrl" / "base"
SPICE = ROOT / "build" / "spice" / "akagate_ctrl.sp"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"


def reference(tmp_path):
    path = tmp_path / "ordered.sp"
    text = (CASES / "ordered.sp").read_text().replace("LIBRARY", str(CASES / "cells.spice"))
    path.write_text(text)
    return path


def edited(tmp_path, name, old, new):
    text = (CASES / name).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def cli(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True)


def flow_output(name):
    path = FLOW / name
    assert path.is_file(), f"{path} is missing: run make ctrl-flow"
    return path


# phase order

def test_ordered_netlists_keep_the_order(tmp_path):
    for path in (reference(tmp_path), CASES / "ordered.v", CASES / "placed.def"):
        assert ctrl_netlist.order_faults(*ctrl_netlist.read(str(path))) == []


def test_flat_netlist_known_faults():
    faults = ctrl_netlist.order_faults(*ctrl_netlist.read(str(CASES / "flat.v")))
    assert faults == [
        "release: pr does not wait for gr",
        "release: prb does not wait for gr",
        "release: bal does not wait for ps or psb",
        "reset rising: psb does not wait for ps",
        "reset rising: pr does not wait for psb",
        "reset rising: prb does not wait for psb",
        "no loop through gr, prb, pr",
        "no loop through psb, prb, pr, ps",
    ]


def test_release_step_skipped(tmp_path):
    # ps taken straight from the reset skips the plates leaving REF
    path = edited(tmp_path, "ordered.v", ".A(_1_), .B(pr), .Y(ps)", ".A(_1_), .B(_1_), .Y(ps)")
    faults = ctrl_netlist.order_faults(*ctrl_netlist.read(str(path)))
    assert "release: ps does not wait for pr or prb" in faults
    assert "no loop through psb, prb, pr, ps" in faults
    assert not any(fault.startswith("reset rising") for fault in faults)


def test_reset_rising_step_skipped(tmp_path):
    # gr taken straight from the reset closes the gates before the plates reach REF
    path = edited(tmp_path, "ordered.v", ".A(_1_), .B(pr), .X(gr)", ".A(_1_), .B(_1_), .X(gr)")
    faults = ctrl_netlist.order_faults(*ctrl_netlist.read(str(path)))
    assert faults == ["reset rising: gr does not wait for pr or prb", "no loop through gr, prb, pr"]


def test_undriven_phase(tmp_path):
    path = edited(tmp_path, "ordered.v", " sg13g2_or2_2 u4 (.X(bal), .B(psb), .A(_1_));\n", "")
    assert ctrl_netlist.order_faults(*ctrl_netlist.read(str(path))) == ["no cell drives bal"]


def test_order_command_exit_codes():
    assert cli("order", CASES / "ordered.v").returncode == 0
    result = cli("order", CASES / "flat.v")
    assert result.returncode == 1
    assert "release: prb does not wait for gr" in result.stdout


# cell comparison

def test_same_cells_in_every_format(tmp_path):
    spice = ctrl_netlist.read(str(reference(tmp_path)))
    for path in (CASES / "ordered.v", CASES / "placed.def"):
        assert ctrl_netlist.compare(spice, ctrl_netlist.read(str(path))) == []
        assert ctrl_netlist.compare(ctrl_netlist.read(str(path)), spice) == []


def test_resized_cell(tmp_path):
    spice = ctrl_netlist.read(str(reference(tmp_path)))
    path = edited(tmp_path, "placed.def", "u9 sg13g2_inv_4", "u9 sg13g2_inv_2")
    assert ctrl_netlist.compare(spice, ctrl_netlist.read(str(path))) == [
        "missing sg13g2_inv_4 {'A': 'prb', 'Y': 'pr'}",
        "extra sg13g2_inv_2 {'A': 'prb', 'Y': 'pr'}",
    ]


def test_swapped_inputs(tmp_path):
    spice = ctrl_netlist.read(str(reference(tmp_path)))
    path = edited(tmp_path, "ordered.v", ".Y(prb), .A(psb), .B(_2_)", ".Y(prb), .A(_2_), .B(psb)")
    lines = ctrl_netlist.compare(spice, ctrl_netlist.read(str(path)))
    assert len(lines) == 2
    assert lines[0].startswith("missing sg13g2_nand2_2 {'A': 'psb'")
    assert lines[1].startswith("extra sg13g2_nand2_2 {'A': 'sg13g2_or2_1(")


def test_added_buffer_and_decap(tmp_path):
    spice = ctrl_netlist.read(str(reference(tmp_path)))
    text = (CASES / "placed.def").read_text()
    text = text.replace("COMPONENTS 13 ;", "COMPONENTS 15 ;\n"
                        "    - rebuffer1 sg13g2_buf_4 + PLACED ( 90000 68040 ) N ;\n"
                        "    - DECAP_0 sg13g2_decap_4 + PLACED ( 30000 22680 ) N ;")
    text = text.replace("- psb ( PIN psb ) ( u8 A ) ( u5 Y ) ( u4 B )",
                        "- psb ( PIN psb ) ( rebuffer1 X ) ( u4 B ) ;\n    - net1 ( u8 A ) ( u5 Y ) ( rebuffer1 A )")
    path = tmp_path / "buffered.def"
    path.write_text(text)
    lines = ctrl_netlist.compare(spice, ctrl_netlist.read(str(path)))
    assert "extra sg13g2_decap_4 {}" in lines
    assert any(line.startswith("extra sg13g2_buf_4") for line in lines)
    assert any(line.startswith("missing sg13g2_nand2_2") for line in lines)


def test_fill_and_tie_cells_are_ignored():
    cells = ctrl_netlist.read(str(CASES / "placed.def"))[1]
    kinds = sorted(cell.kind for cell in cells)
    assert "sg13g2_fill_8" in kinds and "sg13g2_tielo" in kinds
    assert len(ctrl_netlist.logic_cells(cells)) == 10


def test_other_ports(tmp_path):
    spice = ctrl_netlist.read(str(reference(tmp_path)))
    path = edited(tmp_path, "ordered.v", "module akagate_ctrl (bal, en,", "module akagate_ctrl (bal, enable,")
    assert ctrl_netlist.compare(spice, ctrl_netlist.read(str(path)))[0].startswith("ports ")


def test_compare_command_exit_codes(tmp_path):
    assert cli("compare", reference(tmp_path), CASES / "placed.def").returncode == 0
    path = edited(tmp_path, "placed.def", "u9 sg13g2_inv_4", "u9 sg13g2_inv_2")
    result = cli("compare", reference(tmp_path), path)
    assert result.returncode == 1
    assert "extra sg13g2_inv_2" in result.stdout


# missing and garbled inputs

@pytest.mark.parametrize("name, old, new, says", [
    ("placed.def", "END NETS", "END NOTHING", "no NETS section"),
    ("placed.def", "- u9 sg13g2_inv_4 + PLACED ( 84000 71820 ) FS", "- u9 sg13g2_inv_4", "not placed"),
    ("placed.def", "( u3 C )", "( u33 C )", "unknown component u33"),
    ("ordered.v", "module akagate_ctrl", "module other", "no module akagate_ctrl"),
    ("ordered.v", " sg13g2_inv_1 u1 (.Y(pd), .A(en));", " assign pd = ~en;", "cannot read"),
    ("ordered.v", ".B(_2_)", ".B()", "unconnected"),
    ("ordered.v", ".X(bal), .B(psb), .A(_1_)", ".X(psb), .B(psb), .A(_1_)", "two drivers"),
])
def test_garbled_netlist_fails(tmp_path, name, old, new, says):
    path = edited(tmp_path, name, old, new)
    result = cli("order", path)
    assert result.returncode == 1
    assert says in result.stderr
    assert result.stdout == ""


def test_missing_netlist_fails(tmp_path):
    result = cli("order", tmp_path / "none.v")
    assert result.returncode == 1
    assert "No such file" in result.stderr


def test_spice_cell_missing_from_library(tmp_path):
    path = reference(tmp_path)
    path.write_text(path.read_text().replace("sg13g2_nor2_2", "sg13g2_nor2_8"))
    result = cli("compare", path, CASES / "placed.def")
    assert result.returncode == 1
    assert "sg13g2_nor2_8" in result.stderr


# flow script

def flow_tree(tmp_path, metrics, report):
    logs, reports, results = (tmp_path / name for name in ("logs", "reports", "results"))
    for folder in (logs, reports, results):
        folder.mkdir()
    if metrics is not None:
        (logs / "5_2_route.json").write_text(json.dumps(metrics))
    if report is not None:
        (reports / "5_route_drc.rpt").write_text(report)
    (results / "6_final.odb").write_text("odb")
    return results, reports, logs


DRC = "violation type: Short\n  srcs: net1 net2\nviolation type: Metal2 spacing\n  srcs: net3\n"


def test_violations_known_answer(tmp_path):
    tree = flow_tree(tmp_path, {"detailedroute__route__drc_errors": 2,
                                "detailedroute__antenna__violating__nets": 1}, DRC)
    assert ctrl_flow.violations(*tree) == 3


@pytest.mark.parametrize("metrics, report", [
    (None, DRC),
    ({"detailedroute__route__drc_errors": 2}, DRC),
    ({"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 0}, DRC),
    ({"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 0}, None),
])
def test_violations_unreadable_fail(tmp_path, metrics, report):
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.violations(*flow_tree(tmp_path, metrics, report))


def test_worst_slack_per_corner_in_both_orders():
    runs = {("slow", "release"): (3.9, 0.5), ("slow", "reset_rising"): (-0.2, 0.6),
            ("fast", "release"): (7.5, 0.3), ("fast", "reset_rising"): (7.6, 0.2)}
    assert ctrl_flow.worst_slacks(runs) == {"slow": -0.2, "fast": 0.2}
    swapped = {key: slacks[::-1] for key, slacks in reversed(list(runs.items()))}
    assert ctrl_flow.worst_slacks(swapped) == {"slow": -0.2, "fast": 0.2}


@pytest.mark.parametrize("text", ["", "3.9", "3.9 nan-ish", "1e+30 0.5", "3.9 0.5 0.1"])
def test_unreadable_slack_fails(tmp_path, text):
    path = tmp_path / "run.slack"
    path.write_text(text)
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.read_slacks(path)


def test_slack_known_answer(tmp_path):
    path = tmp_path / "run.slack"
    path.write_text("3.8245 0.4927\n")
    assert ctrl_flow.read_slacks(path) == (3.8245, 0.4927)


# the netlists of this revision

SWITCH_LINES = ("gr", "pr", "prb", "ps", "psb", "bal")


def test_switch_lines_have_x2_to_x4_drivers():
    ports, cells = ctrl_netlist.read(str(SPICE))
    driven = ctrl_netlist.drivers(cells)
    for line in SWITCH_LINES:
        strength = driven[line].kind.rsplit("_", 1)[1]
        assert strength in ("2", "4"), f"{line} is driven by {driven[line].kind}"


def test_routed_netlist_keeps_the_order():
    assert ctrl_netlist.order_faults(*ctrl_netlist.read(str(flow_output("6_final.v")))) == []


def test_placed_cells_equal_the_transistor_netlist():
    placed = ctrl_netlist.read(str(flow_output("6_final.def")))
    assert ctrl_netlist.compare(ctrl_netlist.read(str(SPICE)), placed) == []


def synthesise(tmp_path, patch=None):
    (tmp_path / "scripts").mkdir()
    (tmp_path / "build" / "ctrl").mkdir(parents=True)
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    shutil.copy(ROOT / "scripts" / "synth_ctrl.ys", tmp_path / "scripts")
    shutil.copy(KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib", tmp_path / "build" / "ctrl" / "typ.lib")
    if patch:
        subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True,
                       capture_output=True)
    subprocess.run(["yosys", "-q", "-s", "scripts/synth_ctrl.ys"], cwd=tmp_path, check=True,
                   capture_output=True)
    return ctrl_netlist.read(str(tmp_path / "build" / "ctrl" / "akagate_ctrl_netlist.v"))


def test_synthesis_keeps_the_order(tmp_path):
    assert ctrl_netlist.order_faults(*synthesise(tmp_path)) == []


def test_flat_synthesis_loses_the_order(tmp_path):
    faults = ctrl_netlist.order_faults(*synthesise(tmp_path, CASES / "flat_synthesis.patch"))
    assert "release: prb does not wait for gr" in faults
    assert "release: bal does not wait for ps or psb" in faults
    assert "no loop through gr, prb, pr" in faults
