# Leaf finishing
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tapline import row  # noqa: E402
from tapline.finish import FinishError, finish_leaf, frame, trim_strap_pads  # noqa: E402

LAYERMAP = {
    "ndiffusion": (3, 0), "pdiffusion": (4, 0), "poly": (5, 0),
    "pdiff_contact": (6, 0), "ndiff_contact": (6, 1), "poly_contact": (7, 0),
    "metal1": (8, 0), "metal1_label": (8, 1), "metal1_pin": (8, 2), "abutment_box": (100, 0),
}


def generated(width=3320, metal=(), pdiffusion=((600, 2400, 900, 3200),), labels=None):
    """A cell as lclayout leaves it: outline, rails, some diffusion, metal and labels."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("tapline_probe_1")

    def shapes(name):
        return cell.shapes(layout.layer(*LAYERMAP[name]))

    shapes("abutment_box").insert(db.Box(0, 0, width, row.ROW_HEIGHT))
    shapes("metal1").insert(db.Box(0, -220, width, 220))
    shapes("metal1").insert(db.Box(0, 3560, width, 4000))
    for box in pdiffusion:
        shapes("pdiffusion").insert(db.Box(*box))
    for box in metal:
        shapes("metal1").insert(db.Box(*box))
    for text, x, y in labels or [("VSS", width // 2, 0), ("VDD", width // 2, row.ROW_HEIGHT)]:
        shapes("metal1_label").insert(db.Text(text, x, y))
    return layout, cell


def layer(layout, key):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*key))).merged()


# Frame

def test_frame_on_whole_sites():
    print("drawing the frame for 9 sites")
    shared = frame(9 * row.SITE_WIDTH)
    assert shared["outline"] == db.Box(0, 0, 4320, 3780)
    assert shared["rails"]["VDD"].height() == row.RAIL_WIDTH


def test_frame_just_past_whole_sites_fails():
    print("drawing the frame for 9 sites and 5 nm")
    with pytest.raises(FinishError, match="not a whole number"):
        frame(9 * row.SITE_WIDTH + 5)


def test_outline_rounds_up_to_sites():
    print("finishing a 3.32 um cell")
    layout = finish_leaf(*generated(width=3320), LAYERMAP)
    assert layer(layout, row.PR_BOUNDARY).bbox() == db.Box(0, 0, 3360, 3780)
    assert layer(layout, row.METAL1).bbox() == db.Box(0, -220, 3360, 4000)
    assert layer(layout, row.NWELL).bbox() == db.Box(-240, 1750, 3600, 4170)


def test_well_is_named_vdd():
    print("finishing a cell and reading the text on its NWell")
    layout = finish_leaf(*generated(width=3320), LAYERMAP)
    top = layout.top_cell()
    texts = [shape.text for shape in top.shapes(layout.find_layer(*row.NWELL)).each() if shape.is_text()]
    assert [text.string for text in texts] == ["VDD"]
    assert not layer(layout, row.NWELL).interacting(db.Region(db.Box(texts[0].x, texts[0].y, texts[0].x + 1, texts[0].y + 1))).is_empty()


# Metal at the side edges

def test_metal_at_side_edge_passes():
    print("finishing with Metal1 up to the left edge")
    finish_leaf(*generated(metal=[(0, 1000, 160, 2000)]), LAYERMAP)


def test_metal_past_side_edge_fails():
    print("finishing with Metal1 5 nm past the left edge")
    with pytest.raises(FinishError, match="past its side edges"):
        finish_leaf(*generated(metal=[(-5, 1000, 160, 2000)]), LAYERMAP)


# pSD band

def test_pmos_at_band_edge_passes():
    print("finishing with P+ diffusion up to the pSD band's top")
    finish_leaf(*generated(pdiffusion=[(600, 2400, 900, row.PSD_TOP)]), LAYERMAP)


def test_pmos_past_band_fails():
    print("finishing with P+ diffusion 5 nm above the pSD band")
    with pytest.raises(FinishError, match="outside the pSD band"):
        finish_leaf(*generated(pdiffusion=[(600, 2400, 900, row.PSD_TOP + 5)]), LAYERMAP)


# Labels and pins

def test_pin_shape_is_its_metal():
    print("finishing with a pin A on a strap")
    layout = finish_leaf(*generated(metal=[(1000, 900, 1160, 2600)],
                                    labels=[("A", 1080, 1500), ("VSS", 100, 0), ("VDD", 100, 3780)]), LAYERMAP)
    pins = layer(layout, row.METAL1_PIN)
    assert pins.interacting(db.Region(db.Box(1079, 1499, 1081, 1501))).bbox() == db.Box(1000, 900, 1160, 2600)


def test_label_without_metal_fails():
    print("finishing with a label A over no metal")
    with pytest.raises(FinishError, match="pin A .* has no Metal1"):
        finish_leaf(*generated(labels=[("A", 1080, 1500), ("VSS", 100, 0), ("VDD", 100, 3780)]), LAYERMAP)


def test_missing_rail_label_fails():
    print("finishing with no VDD label")
    with pytest.raises(FinishError, match="no VDD rail label"):
        finish_leaf(*generated(labels=[("VSS", 100, 0)]), LAYERMAP)


def test_missing_outline_fails():
    print("finishing a cell with no abutment box")
    layout = db.Layout()
    cell = layout.create_cell("tapline_empty_1")
    with pytest.raises(FinishError, match="no abutment box"):
        finish_leaf(layout, cell, LAYERMAP)


# Pad trimming

def strap_with_pad(extra=()):
    metal = db.Region()
    metal.insert(db.Box(335, 840, 495, 2620))
    metal.insert(db.Box(285, 2360, 545, 2620))
    for box in extra:
        metal.insert(db.Box(*box))
    contacts = db.Region(db.Box(335, 2410, 495, 2570))
    return metal.merged(), contacts


def test_strap_pad_sides_are_cut():
    print("trimming a pad at the top of a vertical strap")
    metal, contacts = strap_with_pad()
    trimmed = trim_strap_pads(metal, contacts, 50)
    assert trimmed.bbox() == db.Box(335, 840, 495, 2620)


def test_pad_with_side_wire_is_kept():
    print("trimming a pad that a wire leaves sideways")
    metal, contacts = strap_with_pad(extra=[(545, 2410, 900, 2570)])
    trimmed = trim_strap_pads(metal, contacts, 50)
    assert trimmed.bbox().left == 285


def test_lone_pad_is_kept():
    print("trimming a pad with no strap")
    metal = db.Region(db.Box(285, 2360, 545, 2620))
    trimmed = trim_strap_pads(metal, db.Region(db.Box(335, 2410, 495, 2570)), 50)
    assert trimmed.bbox() == db.Box(285, 2360, 545, 2620)


def test_trim_that_splits_a_net_fails():
    print("trimming a pad whose overhang carries a wire up")
    metal, contacts = strap_with_pad(extra=[(500, 2620, 545, 3000)])
    with pytest.raises(FinishError, match="split a Metal1 net"):
        trim_strap_pads(metal, contacts, 50)
