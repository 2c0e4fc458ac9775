"""Tests of scripts/layout_rules.py on small layouts drawn here at run time."""
import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "layout_rules.py"

ACTIV, PSD, NWELL, METAL1 = (1, 0), (14, 0), (31, 0), (8, 0)
METAL = {2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)
LINE = re.compile(r"^(\w+) = (\S+) \((.*)\)$")


def draw(path, shapes, top="cell"):
    """Write a GDS of boxes given as {layer: [(x1, y1, x2, y2) in um, ...]}."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(x=0.0, y=0.0, size=1.0):
    return {ACTIV: [(x, y, x + size, y + size)], PSD: [(x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)]}


def merge(*parts):
    shapes = {}
    for part in parts:
        for layer, boxes in part.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


# every drawing carries a tie and a lone Metal1 square, so each rule can be measured
BASE = merge(tie(), {METAL1: [(-20, -20, -19.8, -19.8)]})


def measure(tmp_path, shapes, *extra):
    path = draw(tmp_path / "cell.gds", merge(BASE, shapes))
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *extra],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = LINE.match(line)
        assert match, f"unparsed line: {line}"
        figures[match.group(1)] = (match.group(2), match.group(3))
    return result, figures


def value(figures, name):
    text, detail = figures[name]
    margin = re.search(r"margin (-?[\d.]+)", detail)
    return float(text), float(margin.group(1))


def n_plus(x, y, width=1.0, height=1.0):
    return {ACTIV: [(x, y, x + width, y + height)]}


# LU.b

@pytest.mark.parametrize("far, code", [(19.0, 0), (21.0, 1)])
def test_lu_b_both_sides_of_limit(tmp_path, far, code):
    # the N+ box spans far - 1 to far from the tie's edge, so its far side counts
    result, figures = measure(tmp_path, n_plus(far, 0.0))
    assert result.returncode == code, result.stderr
    distance, margin = value(figures, "lu_b_max_um")
    assert distance == pytest.approx(far, abs=0.005)
    assert margin == pytest.approx(20.0 - far, abs=0.005)


def test_lu_b_diagonal_is_euclidean(tmp_path):
    offset = 19.0 / 2 ** 0.5 - 1.0
    result, figures = measure(tmp_path, n_plus(1.0 + offset, 1.0 + offset))
    assert result.returncode == 0, result.stderr
    assert value(figures, "lu_b_max_um")[0] == pytest.approx(19.0, abs=0.005)


@pytest.mark.parametrize("order", [(15.0, 19.5), (19.5, 15.0)])
def test_lu_b_takes_farthest_area(tmp_path, order):
    result, figures = measure(tmp_path, merge(*[n_plus(far, 0.0) for far in order]))
    assert result.returncode == 0, result.stderr
    assert value(figures, "lu_b_max_um") == pytest.approx((19.5, 0.5), abs=0.005)


def test_lu_b_ignores_areas_in_nwell(tmp_path):
    # a pSD area inside NWell is no tie, and N+ inside NWell is a well tap
    shapes = merge(n_plus(10.0, 0.0), tie(9.0, 3.0), n_plus(40.0, 0.0),
                   {NWELL: [(8.0, 2.0, 11.0, 5.0), (39.0, -1.0, 42.0, 2.0)]})
    result, figures = measure(tmp_path, shapes)
    assert result.returncode == 0, result.stderr
    assert value(figures, "lu_b_max_um")[0] == pytest.approx(10.0, abs=0.005)


def test_lu_b_without_tie_fails(tmp_path):
    path = draw(tmp_path / "cell.gds", merge(n_plus(0.0, 0.0), {PSD: [(30, 30, 31, 31)], METAL1: [(0, 0, 1, 1)]}))
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "lu_b_max_um = none (N+ Activ outside NWell but no substrate tie" in result.stdout


# wide-line spacing on Metal1

def wide_with_neighbours(layer, width, length, neighbours):
    """A wide line along x from 0, and neighbours above it given as (space, run, width)."""
    boxes = [(0.0, 0.0, length, width)]
    x = 0.5
    for space, run, neighbour_width in neighbours:
        boxes.append((x, width + space, x + run, width + space + neighbour_width))
        x += run + 1.0
    return {layer: [(b[0], b[1] + 30.0, b[2], b[3] + 30.0) for b in boxes]}


@pytest.mark.parametrize("space, code", [(0.21, 1), (0.23, 0)])
def test_m1_e_both_sides_of_limit(tmp_path, space, code):
    result, figures = measure(tmp_path, wide_with_neighbours(METAL1, 0.5, 5.0, [(space, 2.0, 0.2)]))
    assert result.returncode == code, result.stderr
    found, margin = value(figures, "m1_e_space_um")
    assert found == pytest.approx(space, abs=0.0005)
    assert margin == pytest.approx(space - 0.22, abs=0.0005)
    assert figures["m1_f_space_um"][0] == "none"


@pytest.mark.parametrize("run, qualifies", [(0.99, False), (1.0, False), (1.01, True)])
def test_m1_e_parallel_run(tmp_path, run, qualifies):
    result, figures = measure(tmp_path, wide_with_neighbours(METAL1, 0.5, 5.0, [(0.21, run, 0.2)]))
    if qualifies:
        assert result.returncode == 1
        assert value(figures, "m1_e_space_um")[0] == pytest.approx(0.21, abs=0.0005)
    else:
        assert result.returncode == 0, result.stderr
        assert figures["m1_e_space_um"][0] == "none"
        assert "beside a line wider than 0.3 um" in figures["m1_e_space_um"][1]


@pytest.mark.parametrize("width, qualifies", [(0.3, False), (0.31, True)])
def test_m1_e_width(tmp_path, width, qualifies):
    result, figures = measure(tmp_path, wide_with_neighbours(METAL1, width, 5.0, [(0.21, 2.0, 0.2)]))
    if qualifies:
        assert value(figures, "m1_e_space_um")[0] == pytest.approx(0.21, abs=0.0005)
    else:
        assert figures["m1_e_space_um"] == ("none", "Metal1: no line wider than 0.3 um, limit 0.22")


@pytest.mark.parametrize("spaces", [(0.26, 0.23), (0.23, 0.26)])
def test_m1_e_takes_smallest_space(tmp_path, spaces):
    neighbours = [(space, 1.5, 0.2) for space in spaces]
    result, figures = measure(tmp_path, wide_with_neighbours(METAL1, 0.5, 6.0, neighbours))
    assert result.returncode == 0, result.stderr
    assert value(figures, "m1_e_space_um") == pytest.approx((0.23, 0.01), abs=0.0005)


@pytest.mark.parametrize("space", [0.21, 0.23])
def test_m1_e_between_two_wide_lines(tmp_path, space):
    result, figures = measure(tmp_path, wide_with_neighbours(METAL1, 0.5, 5.0, [(space, 2.0, 0.5)]))
    assert value(figures, "m1_e_space_um") == pytest.approx((space, space - 0.22), abs=0.0005)
    assert result.returncode == (1 if space < 0.22 else 0)


def test_m1_e_below_the_wide_line(tmp_path):
    # the neighbour sits below the line, where its far edge is 0.75 away
    shapes = {METAL1: [(0.0, 30.0, 5.0, 30.5), (0.5, 29.55, 3.0, 29.75)]}
    result, figures = measure(tmp_path, shapes)
    assert value(figures, "m1_e_space_um")[0] == pytest.approx(0.25, abs=0.0005)


@pytest.mark.parametrize("space, run, expected", [(0.5, 11.0, 0.5), (0.7, 11.0, 0.7), (0.5, 9.9, None)])
def test_m1_f_wide_and_long(tmp_path, space, run, expected):
    result, figures = measure(tmp_path, wide_with_neighbours(METAL1, 12.0, 14.0, [(space, run, 0.5)]))
    # the same pair is also an M1.e space above 0.22
    assert value(figures, "m1_e_space_um")[0] == pytest.approx(space, abs=0.0005)
    if expected is None:
        assert figures["m1_f_space_um"][0] == "none"
        assert result.returncode == 0
    else:
        found, margin = value(figures, "m1_f_space_um")
        assert found == pytest.approx(expected, abs=0.0005)
        assert margin == pytest.approx(expected - 0.6, abs=0.0005)
        assert result.returncode == (1 if expected < 0.6 else 0)


def test_m1_f_needs_ten_micron_width(tmp_path):
    result, figures = measure(tmp_path, wide_with_neighbours(METAL1, 9.9, 14.0, [(0.5, 11.0, 0.5)]))
    assert figures["m1_f_space_um"] == ("none", "Metal1: no line wider than 10 um, limit 0.6")


# Metal2 to Metal5 and TopMetal2

@pytest.mark.parametrize("level", [2, 3, 4, 5])
@pytest.mark.parametrize("width, space, expected, code", [
    (0.4, 0.23, 0.23, 1), (0.4, 0.25, 0.25, 0), (0.39, 0.23, None, 0)])
def test_metal_n_e(tmp_path, level, width, space, expected, code):
    result, figures = measure(tmp_path, wide_with_neighbours(METAL[level], width, 5.0, [(space, 2.0, 0.2)]))
    assert result.returncode == code, result.stderr
    name = f"m{level}_e_space_um"
    if expected is None:
        assert figures[name] == ("none", f"Metal{level}: no line wider than 0.39 um, limit 0.24")
    else:
        assert value(figures, name) == pytest.approx((expected, expected - 0.24), abs=0.0005)
    for other in {2, 3, 4, 5} - {level}:
        assert figures[f"m{other}_e_space_um"] == ("none", f"no Metal{other} in the cell, limit 0.24")


@pytest.mark.parametrize("space, run, expected, code", [
    (4.5, 55.0, 4.5, 1), (5.5, 55.0, 5.5, 0), (4.5, 45.0, None, 0)])
def test_topmetal2(tmp_path, space, run, expected, code):
    result, figures = measure(tmp_path, wide_with_neighbours(TOPMETAL2, 6.0, 60.0, [(space, run, 2.0)]))
    assert result.returncode == code, result.stderr
    if expected is None:
        assert figures["tm2_br_space_um"][0] == "none"
    else:
        assert value(figures, "tm2_br_space_um") == pytest.approx((expected, expected - 5.0), abs=0.0005)


# files that cannot be measured

def run_script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    result = run_script(path)
    assert result.returncode == 2
    assert result.stdout == ""


def test_truncated_gds_fails(tmp_path):
    whole = draw(tmp_path / "whole.gds", BASE).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    result = run_script(path)
    assert result.returncode == 2
    assert "unreadable GDS" in result.stderr


def test_missing_top_cell_fails(tmp_path):
    path = draw(tmp_path / "cell.gds", BASE)
    result = run_script(path, "--top", "akagate_fgbuf")
    assert result.returncode == 2
    assert "no cell akagate_fgbuf" in result.stderr


def test_missing_layer_fails(tmp_path):
    path = draw(tmp_path / "cell.gds", tie())
    result = run_script(path)
    assert result.returncode == 2
    assert "no Metal1 (8/0)" in result.stderr
