# Receiver drawing and its checks
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tapline import row  # noqa: E402
from tapline.rules import load_rules  # noqa: E402

SCRIPT = ROOT / "cells" / "tapline_rx_1" / "tapline_rx_1.py"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
HEIGHT = 3 * row.ROW_HEIGHT
HALF_RAIL = row.RAIL_WIDTH // 2


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


rx = load("tapline_rx_1", SCRIPT)
rules = load_rules()


def schematic(variant):
    cell = rx.CELLS[variant]
    return ROOT / "cells" / cell / f"{cell}.cdl"


def edited(tmp_path, variant, old, new):
    """A copy of a variant's schematic with one piece of text replaced."""
    text = schematic(variant).read_text()
    assert old in text, f"{old!r} is not in {schematic(variant)}"
    path = tmp_path / f"{rx.CELLS[variant]}.cdl"
    path.write_text(text.replace(old, new))
    return path


def draw(target, variant=None, sites=None):
    """Run the drawing under klayout, as the build does."""
    command = ["klayout", "-zz", "-r", str(SCRIPT), "-rd", f"output={target}"]
    if variant:
        command += ["-rd", f"variant={variant}"]
    if sites:
        command += ["-rd", f"sites={sites}"]
    print("running", " ".join(command[4:]))
    environment = dict(os.environ, KLAYOUT_PATH=str(KIT / "libs.tech" / "klayout"), PDK_ROOT=str(KIT.parent))
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)


def read(path, name):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(name)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def texts(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return [shape.text for shape in cell.shapes(index).each() if shape.is_text()]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rx")
    found = {}
    for variant in ("full", "bare"):
        target = folder / f"{rx.CELLS[variant]}.gds"
        result = draw(target, variant)
        assert result.returncode == 0, result.stderr
        print(result.stdout.strip())
        found[variant] = (target, *read(target, rx.CELLS[variant]))
    return found


# Schematic against drawing

@pytest.mark.parametrize("variant", ["full", "bare"])
def test_schematic_matches_drawing(variant):
    devices = rx.check_schematic(variant)
    print(f"{rx.CELLS[variant]}: {len(devices)} devices agree")
    assert set(devices) == set(rx.drawn_devices(variant))


@pytest.mark.parametrize("variant, old, new, message", [
    ("full", "MCLAMP GATE CLAMP_GATE VSS VSS sg13_lv_nmos m=1 w=40u", "MCLAMP GATE CLAMP_GATE VSS VSS sg13_lv_nmos m=1 w=30u",
     "MCLAMP is sg13_lv_nmos GATE CLAMP_GATE VSS VSS w=30000n"),
    ("full", "XRSERIES A GATE VSS rppd w=1u l=6.6u", "XRSERIES A GATE VSS rppd w=1u l=5u", "XRSERIES is rppd"),
    ("full", "MN1 STACK_N GATE VSS", "MN1 STACK_N MID VSS", "MN1 is sg13_lv_nmos STACK_N MID"),
    ("bare", "MNO Y MID VSS VSS sg13_lv_nmos", "MNO Y MID VSS VSS sg13_lv_pmos", "MNO is sg13_lv_pmos"),
    ("bare", "MP1B MID GATE STACK_P VDD sg13_lv_pmos m=1 w=2.8u l=130.00n ng=4",
     "MP1B MID GATE STACK_P VDD sg13_lv_pmos m=1 w=2.8u l=130.00n ng=2", "MP1B is sg13_lv_pmos MID GATE STACK_P VDD w=2800n l=130n ng=2"),
    ("full", "XRLOW CLAMP_GATE VSS VSS rhigh w=0.5u l=6.08u m=1 b=0\n", "", "XRLOW is drawn but not in the schematic"),
    ("bare", ".ENDS", "MEXTRA Y MID VSS VSS sg13_lv_nmos m=1 w=1u l=130.00n ng=1\n.ENDS", "MEXTRA is not drawn"),
    ("full", ".SUBCKT tapline_rx_1 A Y VDD VSS VSSD", ".SUBCKT tapline_rx_1 A Y VSS VDD VSSD", "has the ports A Y VSS VDD VSSD"),
])
def test_mismatched_schematic_is_refused(tmp_path, variant, old, new, message):
    path = edited(tmp_path, variant, old, new)
    with pytest.raises(rx.ReceiverError) as refusal:
        rx.check_schematic(variant, path)
    print(refusal.value)
    assert message in str(refusal.value)


@pytest.mark.parametrize("old, new, message", [
    (".ENDS", "", "has no .ENDS"),
    (".SUBCKT tapline_rx_1", ".SUBCKT tapline_rx_2", "has no .SUBCKT tapline_rx_1"),
    ("MN1 STACK_N GATE VSS VSS", "MN1 STACK_N GATE VSS", "has 3 nets, and a sg13_lv_nmos takes 4"),
    ("w=1u l=6.6u", "w=1um l=6.6u", "'1um' is not a length"),
    ("XRSERIES A GATE VSS rppd w=1u l=6.6u m=1", "XRSERIES A GATE VSS rppd l=6.6u m=1", "XRSERIES has no w"),
    ("MNO Y MID VSS VSS sg13_lv_nmos m=1", "MNO Y MID VSS VSS sg13_lv_nmos m=2", "m=2"),
    ("XRSERIES A GATE VSS rppd w=1u l=6.6u m=1 b=0", "XRSERIES A GATE VSS rppd w=1u l=6.6u m=1 b=1", "b=1"),
    ("MNO Y MID VSS VSS sg13_lv_nmos", "MNO Y MID VSS VSS sg13_hv_nmos", "none of the models"),
    ("MNO Y MID VSS VSS sg13_lv_nmos", "garbled text here", "cannot read the line"),
    ("MNO Y MID VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1", "MNO Y MID VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=x", "ng=x"),
    ("ng=4", "ng=4 w", "'w' is not a parameter"),
    ("MNO Y", "MN1 Y", "MN1 is named twice"),
])
def test_garbled_schematic_is_refused(tmp_path, old, new, message):
    path = edited(tmp_path, "full", old, new)
    with pytest.raises(rx.ReceiverError) as refusal:
        rx.check_schematic("full", path)
    print(refusal.value)
    assert message in str(refusal.value)


def test_unreadable_schematic_is_refused(tmp_path):
    path = tmp_path / "tapline_rx_1.cdl"
    path.write_bytes(b"\xff\xfe\x00binary")
    with pytest.raises(rx.ReceiverError, match="cannot read the schematic"):
        rx.check_schematic("full", path)
    print("refused a file that is not text")
    with pytest.raises(rx.ReceiverError, match="cannot read the schematic"):
        rx.check_schematic("full", tmp_path / "absent.cdl")
    print("refused a missing file")


# Plan

def test_least_sites_fit_a_slice():
    receiver = rx.plan(rules=rules)
    print(f"{receiver.sites} sites, {receiver.width} nm")
    assert receiver.sites <= rx.MAX_SITES
    assert receiver.width == receiver.sites * row.SITE_WIDTH


def test_more_than_41_sites_are_refused():
    print(f"{rx.MAX_SITES + 1} sites asked for")
    with pytest.raises(rx.ReceiverError, match="wider than the 41"):
        rx.plan(sites=rx.MAX_SITES + 1, rules=rules)
    rx.plan(sites=rx.MAX_SITES, rules=rules)


def test_too_few_sites_are_refused():
    least = rx.plan(rules=rules).sites
    print(f"{least - 1} sites asked for, {least} needed")
    with pytest.raises(rx.ReceiverError, match="too few"):
        rx.plan(sites=least - 1, rules=rules)


def test_block_that_needs_more_than_41_sites_is_refused(monkeypatch):
    monkeypatch.setattr(rx, "SCHMITT_GAP", 5000)
    print("Schmitt trigger columns 5 um apart")
    with pytest.raises(rx.ReceiverError, match="more than 41"):
        rx.plan(rules=rules)


def test_transistors_are_near_their_ties():
    receiver = rx.plan(rules=rules)
    reach = rules.dbu("LU.a")
    for device in receiver.transistors.values():
        tie = receiver.ptap if device.model == "sg13_lv_nmos" else receiver.ntap
        box = device.box
        dx = max(tie.left - box.right, box.left - tie.right, 0)
        dy = max(tie.bottom - box.top, box.bottom - tie.top, 0)
        print(f"{device.name}: {max(dx, dy)} nm from its tie")
        assert (dx * dx + dy * dy) ** 0.5 <= reach


def test_ntap_is_nbl_a_wide():
    ntap = rx.plan(rules=rules).ntap
    print("ntap", ntap)
    assert ntap.width() >= rules.dbu("NBL.a")


def test_tap_leaf_inset_is_the_tap_leafs():
    tap = load("tapline_tap_1", ROOT / "cells" / "tapline_tap_1" / "tapline_tap_1.py")
    inset = tap.plan(rules=rules).buried.left
    print(f"tap leaf nBuLay {inset} nm inside its edge")
    assert inset == rx.TAP_LEAF_INSET


def test_n_activ_keeps_clear_of_neighbour_wells():
    receiver = rx.plan(rules=rules)
    margin = row.NWELL_SIDE_OVERHANG + rules.dbu("NW.d")
    for device in receiver.transistors.values():
        if device.model == "sg13_lv_nmos":
            print(device.name, device.box)
            assert margin <= device.box.left and device.box.right <= receiver.width - margin


# Drawn layout

@pytest.mark.parametrize("variant", ["full", "bare"])
def test_outline_is_three_rows_of_whole_sites(drawn, variant):
    _, layout, cell = drawn[variant]
    outline = region(layout, cell, row.PR_BOUNDARY).bbox()
    print(rx.CELLS[variant], "prBoundary", outline)
    assert outline.left == 0 and outline.bottom == 0 and outline.height() == HEIGHT
    assert outline.width() % row.SITE_WIDTH == 0
    assert outline.width() <= rx.MAX_SITES * row.SITE_WIDTH


@pytest.mark.parametrize("variant", ["full", "bare"])
def test_rails_reach_both_side_edges(drawn, variant):
    _, layout, cell = drawn[variant]
    width = region(layout, cell, row.PR_BOUNDARY).bbox().width()
    metal = region(layout, cell, row.METAL1)
    pins = region(layout, cell, row.METAL1_PIN)
    labels = texts(layout, cell, row.METAL1_TEXT)
    for level, net in enumerate(["VSS", "VDD", "VSS", "VDD"]):
        y = level * row.ROW_HEIGHT
        for left in (0, width - row.SITE_WIDTH // 4):
            stub = db.Region(db.Box(left, y - HALF_RAIL, left + row.SITE_WIDTH // 4, y + HALF_RAIL))
            assert (stub - metal).is_empty() and (stub - pins).is_empty()
        labelled = {text.string for text in labels if abs(text.y - y) < HALF_RAIL}
        print(f"rail at y = {y}: {net}, labels {sorted(labelled)}")
        assert labelled == {net}


@pytest.mark.parametrize("variant", ["full", "bare"])
def test_only_rails_come_near_the_side_edges(drawn, variant):
    _, layout, cell = drawn[variant]
    width = region(layout, cell, row.PR_BOUNDARY).bbox().width()
    rails = db.Region()
    for level in range(4):
        rails.insert(db.Box(0, level * row.ROW_HEIGHT - HALF_RAIL, width, level * row.ROW_HEIGHT + HALF_RAIL))
    for layer, rule in ((row.METAL1, "M1.b"), (row.GATPOLY, "Gat.b")):
        reach = rules.dbu(rule) // 2
        edges = db.Region(db.Box(-reach, -HALF_RAIL, reach, HEIGHT + HALF_RAIL)) + db.Region(
            db.Box(width - reach, -HALF_RAIL, width + reach, HEIGHT + HALF_RAIL))
        near = region(layout, cell, layer) & edges
        stray = near - rails if layer == row.METAL1 else near
        print(f"{layer}: {near.count()} pieces within {reach} nm of a side edge, {stray.count()} off the rails")
        assert stray.is_empty()


@pytest.mark.parametrize("variant", ["full", "bare"])
def test_signal_pins_sit_on_metal2_pads(drawn, variant):
    _, layout, cell = drawn[variant]
    pins = region(layout, cell, row.METAL2_PIN)
    least = rx.VIA + 2 * rx.VIA_END
    labels = {text.string: text for text in texts(layout, cell, row.METAL2_TEXT)}
    assert set(labels) == {"A", "VSSD", "Y"}
    for name, text in labels.items():
        pad = pins.interacting(db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)))
        box = pad.bbox()
        print(f"{name} on {box}")
        assert pad.count() == 1 and box.width() >= least and box.height() >= least
    assert labels["A"].y < row.ROW_HEIGHT and labels["VSSD"].y < row.ROW_HEIGHT
    assert labels["Y"].y > 2 * row.ROW_HEIGHT


@pytest.mark.parametrize("variant", ["full", "bare"])
def test_nothing_above_metal2(drawn, variant):
    _, layout, cell = drawn[variant]
    used = sorted({(layout.get_info(index).layer, layout.get_info(index).datatype) for index in layout.layer_indexes()
                   if not region(layout, cell, (layout.get_info(index).layer, layout.get_info(index).datatype)).is_empty()})
    print("layers", used)
    assert not [layer for layer in used if layer[0] in (29, 30, 49, 50, 66, 67, 125, 126, 133, 134)]


def test_bare_is_the_full_drawing_without_protection(drawn):
    _, full_layout, full_cell = drawn["full"]
    _, bare_layout, bare_cell = drawn["bare"]
    for index in bare_layout.layer_indexes():
        info = bare_layout.get_info(index)
        layer = (info.layer, info.datatype)
        extra = region(bare_layout, bare_cell, layer) - region(full_layout, full_cell, layer)
        print(f"{layer}: {extra.area()} nm2 in bare alone")
        assert extra.is_empty()
    counts = {variant: sum(1 for _ in drawn[variant][2].each_inst()) for variant in ("full", "bare")}
    print("device instances", counts)
    assert counts["bare"] == len(rx.drawn_devices("bare")) + 2
    assert counts["full"] == len(rx.drawn_devices("full")) + 2


@pytest.mark.parametrize("variant", ["full", "bare"])
def test_subcells_are_named_after_the_cell(drawn, variant):
    _, layout, cell = drawn[variant]
    names = sorted(layout.cell(index).name for index in cell.each_child_cell())
    print(names)
    assert names and all(name.startswith(rx.CELLS[variant] + "_") for name in names)


def test_drawing_is_repeatable(drawn, tmp_path):
    again = tmp_path / "again.gds"
    assert draw(again).returncode == 0
    print("compared", again.stat().st_size, "bytes")
    assert again.read_bytes() == drawn["full"][0].read_bytes()


@pytest.mark.parametrize("settings, message", [
    ({"variant": "half"}, "unknown variant 'half'"),
    ({"sites": 42}, "wider than the 41"),
    ({"sites": 20}, "too few"),
])
def test_build_refuses(tmp_path, settings, message):
    target = tmp_path / "refused.gds"
    result = draw(target, **settings)
    print(result.stderr.strip())
    assert result.returncode == 1
    assert message in result.stderr
    assert not target.exists()


# LEF abstract

def test_vssd_is_a_ground_input_that_needs_routing(drawn, tmp_path):
    """VSSD is reached by a wire from the macro's pin, so its LEF pin must not claim to join by abutment."""
    magicrc = KIT / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    lef = tmp_path / "tapline_rx_1.lef"
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(ROOT / "scripts" / "write_lef.tcl"),
               "tapline_rx_1", "-class", "BLOCK", "-gds", str(drawn["full"][0]), "-lef", str(lef),
               "A:input", "Y:output", "VDD", "VSS", "VSSD:bias"]
    print("writing the LEF of the drawn receiver")
    result = subprocess.run(command, cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    pins = dict(re.findall(r"^  PIN (\w+)\n(.*?)^  END \1", lef.read_text(), re.MULTILINE | re.DOTALL))
    assert "DIRECTION INPUT ;" in pins["VSSD"] and "USE GROUND ;" in pins["VSSD"]
    assert "SHAPE" not in pins["VSSD"]
    assert "SHAPE ABUTMENT ;" in pins["VSS"]
