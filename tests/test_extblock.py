"""Tests of scripts/extblock.py on small GDS files written here."""
import pathlib
import subprocess
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]


def write_gds(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for (layer, datatype), (x1, y1, x2, y2) in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))


def read_boxes(path, layer, datatype):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(layer, datatype)
    assert index is not None, "no layer %d/%d" % (layer, datatype)
    return [shape.bbox() for shape in layout.top_cell().each_shape(index)]


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "extblock.py"), *map(str, args)],
                          capture_output=True, text=True)


def test_block_covers_the_resistor_and_its_heads(tmp_path):
    src, dst = tmp_path / "in.gds", tmp_path / "out.gds"
    write_gds(src, [((5, 0), (0, 0, 1, 12)),      # resistor poly with its heads
                    ((52, 0), (0, 1, 1, 11)),     # resistor body
                    ((5, 0), (10, 0, 10.13, 5))])  # a gate elsewhere
    result = run(src, dst)
    assert result.returncode == 0, result.stderr
    assert read_boxes(dst, 111, 0) == [db.Box(-180, -180, 1180, 12180)]


def test_no_resistor_fails(tmp_path):
    src, dst = tmp_path / "in.gds", tmp_path / "out.gds"
    write_gds(src, [((5, 0), (0, 0, 1, 12))])
    result = run(src, dst)
    assert result.returncode != 0
    assert not dst.exists()
