# Geometry core tests

import klayout.db as kdb
import pytest

from knurlcell.gds import write_gds
from knurlcell.geometry import Cell, GeometryError


@pytest.fixture
def cell(rules):
    return Cell("TEST_GEOMETRY", rules, "drp272")


def fails_naming(action, *words):
    with pytest.raises(GeometryError) as caught:
        action()
    message = str(caught.value)
    for word in words:
        assert word in message, f"message {message!r} does not name {word!r}"
    return message


# Grid

@pytest.mark.parametrize("field, value", [("x0", 3), ("x0", 1002), ("y0", 998), ("x1", 1003), ("y1", 2717),
                                          ("x0", -3)])
def test_rectangle_off_grid_names_cell_layer_value(cell, field, value):
    box = {"x0": 0, "y0": 0, "x1": 2000, "y1": 2720}
    box[field] = value
    fails_naming(lambda: cell.add("li1", **box), "TEST_GEOMETRY", "li1", f"{field}={value}")
    assert not cell.rects, "a rejected rectangle was kept"


@pytest.mark.parametrize("box", [(0, 0, 5, 5), (1000, 995, 1005, 2720), (-5, -240, 6440, 240)])
def test_rectangle_on_grid_passes(cell, box):
    rect = cell.add("li1", *box)
    assert (rect.x0, rect.y0, rect.x1, rect.y1) == box, f"stored {rect}, drawn {box}"


def test_coordinate_not_whole_nm_fails(cell):
    fails_naming(lambda: cell.add("li1", 0.0, 0, 170, 170), "TEST_GEOMETRY", "li1", "x0")


def test_label_off_grid_fails(cell):
    fails_naming(lambda: cell.label("li1_label", 1002, 1190, "A"), "TEST_GEOMETRY", "li1_label", "x=1002")


# Empty and inverted

@pytest.mark.parametrize("box", [(100, 100, 100, 300), (100, 100, 300, 100), (300, 100, 100, 300),
                                 (100, 300, 300, 100)])
def test_empty_or_inverted_rectangle_fails(cell, box):
    fails_naming(lambda: cell.add("met1", *box), "TEST_GEOMETRY", "met1", "empty")


def test_one_grid_step_rectangle_passes(cell):
    rect = cell.add("met1", 100, 100, 105, 105)
    assert rect.width == 5 and rect.height == 5, f"{rect} is not 5 nm square"


# Layers

def test_unknown_layer_names_cell_and_layer(cell):
    fails_naming(lambda: cell.add("metal9", 0, 0, 170, 170), "TEST_GEOMETRY", "metal9")


def test_unknown_label_layer_names_cell_and_layer(cell):
    fails_naming(lambda: cell.label("metal9_label", 0, 0, "A"), "TEST_GEOMETRY", "metal9_label")


# Bounding box

def test_bbox_of_empty_cell_fails(cell):
    fails_naming(cell.bbox, "TEST_GEOMETRY")


def test_bbox_of_one_rectangle(cell):
    cell.add("li1", -85, 100, 85, 270)
    assert cell.bbox() == (-85, 100, 85, 270), f"bbox is {cell.bbox()}"


# GDS round trip

def read_boxes(path):
    layout = kdb.Layout()
    layout.read(str(path))
    assert abs(layout.dbu - 0.001) < 1e-12, f"database unit is {layout.dbu} um, expected 0.001"
    tops = layout.top_cells()
    assert len(tops) == 1, f"{len(tops)} top cells in {path}"
    boxes, texts = [], []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in tops[0].shapes(index).each():
            if shape.is_text():
                text = shape.text
                texts.append((info.layer, info.datatype, text.x, text.y, text.string))
                continue
            polygon = shape.polygon
            assert polygon.is_box(), f"shape on {info} is not a rectangle: {polygon}"
            box = polygon.bbox()
            boxes.append((info.layer, info.datatype, box.left, box.bottom, box.right, box.top))
    return tops[0].name, sorted(boxes), sorted(texts)


def test_gds_reads_back_same_rectangles(cell, rules, tmp_path):
    cell.add("prboundary", 0, 0, 1380, 2720)
    cell.add("nwell", -190, 1305, 1570, 2910, "VPB")
    cell.add("li1", 375, 1160, 545, 1490, "A")
    cell.add("li1", 375, 1160, 545, 1490, "A")
    cell.add("met1", 0, -240, 1380, 240, "VGND")
    cell.add("licon", 375, 1240, 545, 1410, "A")
    cell.label("li1_label", 460, 1325, "A", pin=True)

    path = write_gds(cell, tmp_path / "geometry.gds")
    assert path.exists() and not path.with_suffix(".gds.part").exists(), "GDS missing or left as .part"

    name, boxes, texts = read_boxes(path)
    assert name == "TEST_GEOMETRY", f"top cell is {name}"
    expected = sorted((*rules.layer(r.layer).gds, r.x0, r.y0, r.x1, r.y1) for r in cell.rects)
    assert boxes == expected, f"read back {boxes}, wrote {expected}"
    assert texts == [(67, 5, 460, 1325, "A")], f"labels read back as {texts}"
