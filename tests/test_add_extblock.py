import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import add_extblock  # noqa: E402


def box(cell, layout, pair, left, bottom, right, top):
    cell.shapes(layout.layer(*pair)).insert(db.DBox(left, bottom, right, top))


# a resistor as Magic writes it: marked body, poly heads, and a loose poly strip beside it;
# a transistor cell whose gate poly touches no marker
def write_cells(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    resistor = layout.create_cell("rppd_cell")
    transistor = layout.create_cell("nmos_cell")
    box(resistor, layout, (128, 0), -1.0, -5.75, 1.0, 5.75)
    box(resistor, layout, (5, 0), -1.0, 5.75, 1.0, 6.18)
    box(resistor, layout, (5, 0), -1.0, -6.18, 1.0, -5.75)
    box(resistor, layout, (5, 0), 3.0, -5.0, 4.0, 5.0)
    box(transistor, layout, (5, 0), -0.065, -1.0, 0.065, 1.0)
    for cell, x in ((resistor, 0.0), (resistor, 3.0), (transistor, 20.0)):
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, 0.0)))
    layout.write(str(path))


def extblock(path, name):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(111, 0)
    if index is None:
        return db.Region()
    return db.Region(layout.cell(name).shapes(index))


def test_resistor_cell_gets_extblock_around_body_and_heads(tmp_path):
    path = tmp_path / "cell.gds"
    write_cells(path)
    assert add_extblock.main([str(path)]) == 0
    region = extblock(path, "rppd_cell")
    assert region.count() == 1
    assert region.bbox() == db.Box(-1180, -6360, 1180, 6360)


def test_loose_poly_and_other_cells_get_none(tmp_path):
    path = tmp_path / "cell.gds"
    write_cells(path)
    add_extblock.main([str(path)])
    assert not extblock(path, "rppd_cell").interacting(db.Region(db.Box(3000, -5000, 4000, 5000))).count()
    assert extblock(path, "nmos_cell").is_empty()
    assert extblock(path, "top").is_empty()


def test_missing_or_garbled_gds_fails(tmp_path, capsys):
    assert add_extblock.main([str(tmp_path / "none.gds")]) == 1
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    assert add_extblock.main([str(garbled)]) == 1
    assert "add_extblock: " in capsys.readouterr().err
