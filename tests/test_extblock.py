"""layout/extblock.py: EXTBlock over a drawn rppd, and a GDS without one refused."""
import runpy
import sys

import klayout.db as db
import pytest


def write_gds(path, with_resistor):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("res")
    if with_resistor:
        # a 0.63 um x 10 um body with a 0.43 um poly head at each end
        cell.shapes(layout.layer(128, 0)).insert(db.Box(0, 0, 630, 10000))
        cell.shapes(layout.layer(28, 0)).insert(db.Box(-200, 0, 830, 10000))
        cell.shapes(layout.layer(5, 0)).insert(db.Box(0, 10000, 630, 10430))
        cell.shapes(layout.layer(5, 0)).insert(db.Box(0, -430, 630, 0))
    else:
        cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(path))


def run(src, dst):
    argv = sys.argv
    sys.argv = ["extblock.py", str(src), str(dst)]
    try:
        runpy.run_path("layout/extblock.py", run_name="__main__")
    finally:
        sys.argv = argv


def test_extblock_covers_body_and_heads(tmp_path):
    write_gds(tmp_path / "in.gds", True)
    run(tmp_path / "in.gds", tmp_path / "out.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "out.gds"))
    cell = layout.cell("res")
    block = db.Region(cell.shapes(layout.find_layer(111, 0)))
    assert block.bbox() == db.Box(-380, -610, 1010, 10610)
    assert block.count() == 1


def test_extblock_refuses_a_layout_without_rppd(tmp_path):
    write_gds(tmp_path / "in.gds", False)
    with pytest.raises(SystemExit):
        run(tmp_path / "in.gds", tmp_path / "out.gds")
    assert not (tmp_path / "out.gds").exists()
