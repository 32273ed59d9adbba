import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import rules  # noqa: E402

KIT_KLAYOUT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "klayout"


def um(*values):
    return [round(value * 1000) for value in values]


def boxes(*corners):
    region = db.Region()
    for corner in corners:
        region.insert(db.Box(*um(*corner)))
    return region


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("top")


def draw(layout, cell, name, *corners):
    layer = layout.layer(*rules.LAYERS[name])
    for corner in corners:
        cell.shapes(layer).insert(db.Box(*um(*corner)))


def draw_tie(layout, cell, x, y, size=1.0):
    draw(layout, cell, "Activ", (x, y, x + size, y + size))
    draw(layout, cell, "pSD", (x - 0.1, y - 0.1, x + size + 0.1, y + size + 0.1))
    draw(layout, cell, "Cont", (x + 0.4, y + 0.4, x + 0.56, y + 0.56))


# LAYER NUMBERS
def test_layers_match_kit_layer_properties():
    tree = ElementTree.parse(KIT_KLAYOUT / "tech" / "sg13g2.lyp")
    kit = {}
    for entry in tree.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            kit[name] = (int(layer), int(datatype))
    for name, numbers in rules.LAYERS.items():
        kit_name = name if "." in name else name + ".drawing"
        assert kit[kit_name] == numbers, name


# TIE DISTANCE
def test_box_thirty_um_from_tie():
    distance = rules.largest_distance(boxes((0, 0, 1, 1)), boxes((31, 0, 32, 1)))
    assert distance == pytest.approx(31.0, abs=0.02)


def test_worst_point_inside_area():
    # Ties at the four corners of a 10 um square leave its centre 5·√2 um away, which no vertex shows.
    nplus = boxes((0, 0, 10, 10))
    ties = boxes((-1, -1, 0, 0), (10, -1, 11, 0), (-1, 10, 0, 11), (10, 10, 11, 11))
    assert rules.largest_distance(nplus, ties) == pytest.approx(5 * math.sqrt(2), abs=0.02)


@pytest.mark.parametrize("order", [0, 1])
def test_farther_area_wins_in_either_order(order):
    # the first area lies 12 um from its tie, the second 18 um from its own
    areas = [(0, 0, 1, 1), (0, 25, 1, 26)]
    ties = [(12, 0, 13, 1), (-18, 25, -17, 26)]
    if order:
        areas.reverse()
        ties.reverse()
    assert rules.largest_distance(boxes(*areas), boxes(*ties)) == pytest.approx(18.0, abs=0.02)


def test_no_nplus_fails():
    with pytest.raises(rules.RuleError):
        rules.largest_distance(db.Region(), boxes((0, 0, 1, 1)))


def test_no_tie_fails():
    with pytest.raises(rules.RuleError):
        rules.largest_distance(boxes((0, 0, 1, 1)), db.Region())


# WIDE METAL SPACE
def space(*corners, width=0.39, run=1.0):
    return rules.least_wide_space(boxes(*corners), width, run, 10.0)


def test_two_wide_lines():
    assert space((0, 0, 5, 1), (0, 1.5, 5, 2.5)) == pytest.approx(0.5, abs=1e-6)


def test_narrow_line_beside_wide_counts():
    assert space((0, 0, 5, 1), (0, 1.3, 5, 1.5)) == pytest.approx(0.3, abs=1e-6)


def test_two_narrow_lines_do_not_count():
    assert space((0, 0, 5, 0.39), (0, 0.7, 5, 1.09)) is None
    assert space((0, 0, 5, 0.392), (0, 0.7, 5, 1.09)) == pytest.approx(0.308, abs=1e-6)


def test_short_run_does_not_count():
    assert space((0, 0, 1, 1), (0, 1.3, 1, 1.5)) is None
    assert space((0, 0, 1.001, 1), (0, 1.3, 1.001, 1.5)) == pytest.approx(0.3, abs=1e-6)


def test_lone_shapes_give_none():
    assert space((0, 0, 5, 1)) is None
    assert space((0, 0, 5, 1), (2, 1, 2.2, 3)) is None
    assert space((0, 0, 5, 1), (0, 0, 1, 5)) is None


def test_notch_in_one_shape():
    assert space((0, 0, 5, 1), (0, 0, 1, 4), (1.3, 0, 2.3, 4)) == pytest.approx(0.3, abs=1e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_least_of_two_gaps_in_either_order(order):
    gaps = [0.45, 0.3]
    if order:
        gaps.reverse()
    corners = [(0, 0, 5, 1), (0, 1 + gaps[0], 5, 2 + gaps[0]), (0, -gaps[1] - 1, 5, -gaps[1])]
    assert space(*corners) == pytest.approx(0.3, abs=1e-6)


# WHOLE LAYOUT
@pytest.mark.parametrize("gaps", [(0.5, 0.4), (0.4, 0.5)])
def test_measure_layout(gaps):
    layout, top = new_layout()
    draw(layout, top, "Activ", (0, 0, 2, 2), (0, 40, 2, 42))
    draw(layout, top, "NWell", (-1, 39, 3, 43))  # in a well, so no N+
    draw_tie(layout, top, 32, 0)
    draw(layout, top, "Activ", (-20, 0, -19, 1))
    draw(layout, top, "pSD", (-20.1, -0.1, -18.9, 1.1))  # p+ with no contact, so no tie
    draw(layout, top, "Metal2", (0, 10, 20, 11), (0, 11 + gaps[0], 20, 12 + gaps[0]))
    draw(layout, top, "Metal4", (0, 20, 20, 21), (0, 21 + gaps[1], 20, 22 + gaps[1]))
    draw(layout, top, "Metal1", (0, 30, 20, 30.31), (0, 30.56, 20, 30.86))
    draw(layout, top, "Metal1", (0, 35, 20, 35.3), (0, 35.5, 20, 35.8))  # exactly 0.3 um wide, so not wide
    draw(layout, top, "Metal3", (0, 50, 20, 62), (0, 62.7, 20, 75))
    draw(layout, top, "TopMetal2", (0, 100, 60, 106), (0, 112, 60, 118))

    figures = rules.measure(layout, "top")
    assert figures["tie_distance_um"] == pytest.approx(math.hypot(32, 2 - 1), abs=0.02)
    assert figures["space_metal1_um"] == pytest.approx(0.25, abs=1e-6)
    assert figures["space_metal2to5_um"] == pytest.approx(0.4, abs=1e-6)
    assert figures["space_wide10_um"] == pytest.approx(0.7, abs=1e-6)
    assert figures["space_topmetal2_um"] == pytest.approx(6.0, abs=1e-6)


def test_classes_without_wide_metal_give_none():
    layout, top = new_layout()
    draw(layout, top, "Activ", (0, 0, 1, 1))
    draw_tie(layout, top, 3, 0)
    draw(layout, top, "Metal2", (0, 10, 20, 10.39), (0, 10.6, 20, 10.99))
    figures = rules.measure(layout, "top")
    assert [figures[key] for key, *_ in rules.SPACE_CLASSES] == [None] * 4


def test_inductor_excluded_from_topmetal2():
    layout, top = new_layout()
    draw(layout, top, "Activ", (0, 0, 1, 1))
    draw_tie(layout, top, 3, 0)
    draw(layout, top, "TopMetal2", (0, 100, 60, 106), (0, 112, 60, 118))
    assert rules.measure(layout, "top")["space_topmetal2_um"] == pytest.approx(6.0, abs=1e-6)
    draw(layout, top, "IND", (-1, 90, 61, 130))
    assert rules.measure(layout, "top")["space_topmetal2_um"] is None


def test_kit_devices():
    base = KIT_KLAYOUT / "python"
    sys.path[:0] = [str(base), str(base / "pycell4klayout-api" / "source" / "python")]
    import sg13g2_pycell_lib  # noqa: F401

    layout, top = new_layout()
    nmos = layout.create_cell("nmos", "SG13_dev", {"w": 2e-6, "l": 0.13e-6, "ng": 1})
    ptap = layout.create_cell("ptap1", "SG13_dev", {})
    top.insert(db.CellInstArray(nmos.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(ptap.cell_index(), db.Trans(*um(15, 0))))

    # nmos Activ 0.81 x 2.0 um and ptap1 Activ 0.78 um square, both from the origin
    figures = rules.measure(layout, top)
    assert figures["tie_distance_um"] == pytest.approx(math.hypot(15, 2.0 - 0.78), abs=0.02)


def test_empty_layout_fails():
    layout, _ = new_layout()
    with pytest.raises(rules.RuleError):
        rules.measure(layout, "top")


def test_missing_cell_fails():
    layout, _ = new_layout()
    with pytest.raises(rules.RuleError):
        rules.measure(layout, "core")


def test_nplus_with_no_tie_fails():
    layout, top = new_layout()
    draw(layout, top, "Activ", (0, 0, 2, 2), (5, 0, 6, 1))
    draw(layout, top, "pSD", (4.9, -0.1, 6.1, 1.1))
    with pytest.raises(rules.RuleError):
        rules.measure(layout, "top")


def test_command_line(tmp_path, capsys):
    layout, top = new_layout()
    draw(layout, top, "Activ", (0, 0, 1, 1))
    draw_tie(layout, top, 11, 0)
    gds = tmp_path / "small.gds"
    layout.write(str(gds))
    assert rules.main(["rules.py", str(gds), "top"]) == 0
    out = capsys.readouterr().out.splitlines()
    name, value = out[0].split(" = ")
    assert name == "tie_distance_um" and float(value) == pytest.approx(11.0, abs=0.02)
    assert "space_metal1_um = none" in out
    assert rules.main(["rules.py", str(tmp_path / "missing.gds"), "top"]) == 1
    assert rules.main(["rules.py", str(gds), "core"]) == 1
