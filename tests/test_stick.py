# Stick drawer tests
import importlib.util
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tapline import row, stick  # noqa: E402
from tapline.rules import Rules, load_rules  # noqa: E402
from tapline.stick import Break, Diffusion, Gate, StickError  # noqa: E402

MUX_SCRIPT = ROOT / "cells" / "tapline_mux4_1" / "tapline_mux4_1.py"
MUX_SCHEMATIC = ROOT / "cells" / "tapline_mux4_1" / "tapline_mux4_1.cdl"
FLIP_FLOP_SCRIPT = ROOT / "cells" / "tapline_sdff_1" / "tapline_sdff_1.py"
FLIP_FLOP_SCHEMATIC = ROOT / "cells" / "tapline_sdff_1" / "tapline_sdff_1.cdl"


def drawing_module(script):
    spec = importlib.util.spec_from_file_location(script.stem + "_drawing", script)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def mux_module():
    return drawing_module(MUX_SCRIPT)


def changed_rules(**values):
    kit = load_rules()
    return Rules({**kit.values, **{name.replace(".", "_"): value for name, value in values.items()}}, "test values")


INVERTER = [Diffusion("VDD", "VSS"), Gate("A"), Diffusion("Y", "Y")]

INVERTER_CDL = """* inverter
.SUBCKT inv A Y VDD VSS
MN Y A VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MP Y A VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
.ENDS
"""


# Grid against the kit's rule values

def test_grid_keeps_the_kit_rules():
    print("checking the stick grid against the kit's rule file")
    stick.check_rules(load_rules())


@pytest.mark.parametrize("rule, value, message", [
    ("M1.b", 0.19, "Metal1 levels"),
    ("Cnt.f", 0.26, "Cnt.f"),
    ("Gat.c", 0.19, "end caps"),
    ("pSD.j", 0.31, "pSD.j"),
    ("NW.d", 0.32, "NW.c or NW.d"),
    ("Gat.b", 0.19, "one slot apart"),
    ("Cnt.e", 0.235, "Cnt.e"),
    ("M1.c1", 0.055, "M1.c1"),
    ("Cnt.a", 0.17, "Cnt.a"),
    ("Cnt.c", 0.075, "NMOS contacts"),
    ("Gat.b", 0.185, "poly lane"),
    ("Gat.a", 0.14, "Gat.a"),
    ("M1.a", 0.2, "one slot over"),
])
def test_grid_just_past_a_rule_fails(rule, value, message):
    with pytest.raises(StickError, match=message):
        stick.check_rules(changed_rules(**{rule: value}))


# Drawing against the schematic

def test_inverter_matches_its_schematic(tmp_path):
    cdl = tmp_path / "inv.cdl"
    cdl.write_text(INVERTER_CDL)
    stick.check_schematic(INVERTER, cdl, "inv")


def test_multiplexer_drawing_matches_its_schematic():
    module = mux_module()
    stick.check_schematic(module.columns(), MUX_SCHEMATIC, "tapline_mux4_1", module.LABELS)


def test_flip_flop_drawing_matches_its_schematic():
    module = drawing_module(FLIP_FLOP_SCRIPT)
    stick.check_schematic(module.columns(), FLIP_FLOP_SCHEMATIC, "tapline_sdff_1", module.LABELS)


def test_drawing_with_a_wrong_gate_fails(tmp_path):
    cdl = tmp_path / "inv.cdl"
    cdl.write_text(INVERTER_CDL)
    with pytest.raises(StickError, match="does not match"):
        stick.check_schematic([Diffusion("VDD", "VSS"), Gate("B"), Diffusion("Y", "Y")], cdl, "inv")


def test_labels_rename_nets_to_their_pins(tmp_path):
    cdl = tmp_path / "inv.cdl"
    cdl.write_text(INVERTER_CDL)
    renamed = [Diffusion("VDD", "VSS"), Gate("IN"), Diffusion("Y", "Y")]
    stick.check_schematic(renamed, cdl, "inv", {"IN": "A"})
    with pytest.raises(StickError, match="does not match"):
        stick.check_schematic(renamed, cdl, "inv")


def test_narrower_schematic_device_fails(tmp_path):
    cdl = tmp_path / "inv.cdl"
    cdl.write_text(INVERTER_CDL.replace("w=960.00n", "w=950.00n"))
    with pytest.raises(StickError, match="does not match"):
        stick.check_schematic(INVERTER, cdl, "inv")


@pytest.mark.parametrize("text, message", [
    (INVERTER_CDL.replace("MN Y A VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1", "MN Y A"), "cannot read"),
    (INVERTER_CDL.replace("sg13_lv_nmos", "nmos"), "unknown model"),
    (INVERTER_CDL.replace(" w=990.00n", ""), "no width"),
    (INVERTER_CDL.replace(".SUBCKT inv", ".SUBCKT other"), "no devices"),
])
def test_garbled_schematic_fails(tmp_path, text, message):
    cdl = tmp_path / "inv.cdl"
    cdl.write_text(text)
    with pytest.raises(StickError, match=message):
        stick.check_schematic(INVERTER, cdl, "inv")


def test_gate_without_diffusion_on_both_sides_fails():
    with pytest.raises(StickError, match="diffusion"):
        stick.drawn_devices([Gate("A"), Diffusion("Y", "Y")])
    with pytest.raises(StickError, match="diffusion columns on both sides"):
        stick.drawn_devices([Diffusion("VDD", "VSS"), Gate("A"), Break(), Diffusion("Y", "Y")])


# Routing

def test_inverter_routes_and_draws(tmp_path):
    # pin pads one slot apart would break M1.b, so Y's pin sits one column further over
    columns = INVERTER + [Break()]
    pins = {"A": ("m", 1, stick.CHANNEL), "Y": ("m", 3, stick.CHANNEL)}
    routes = stick.route(stick.problem(columns, pins, static=()), iterations=5)
    assert set(routes) == {"A", "Y"}
    path = tmp_path / "inv.gds"
    stick.write(path, "inv", columns, routes, pins)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    labels = sorted(shape.text.string for shape in cell.shapes(layout.layer(*row.METAL1_TEXT)).each())
    assert labels == ["A", "VDD", "VSS", "Y"]
    outline = db.Region(cell.begin_shapes_rec(layout.layer(*row.PR_BOUNDARY))).bbox()
    assert outline.width() % row.SITE_WIDTH == 0
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*row.METAL1)))
    assert metal.bbox().left >= 0 and metal.bbox().right <= outline.right
    wells = [shape.text.string for shape in cell.shapes(layout.layer(*row.NWELL)).each() if shape.is_text()]
    assert wells == ["VDD"]


def drawn_layer(path, layer):
    layout = db.Layout()
    layout.read(str(path))
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layer))).merged()


def test_chosen_contacts_sit_where_the_route_put_them(tmp_path):
    columns = INVERTER + [Break()]
    pins = {"A": ("m", 1, stick.CHANNEL), "Y": ("m", 3, stick.CHANNEL)}
    task = stick.problem(columns, pins, static=(), choose_contacts=True)
    assert task.contacts == {("d", 2, "p"), ("d", 2, "n")}
    routes = stick.route(task, iterations=5)
    levels = {a[1:]: b[2] for edges in routes.values() for a, b in
              [edge if edge[0][0] == "d" else edge[::-1] for edge in edges] if a[0] == "d"}
    assert set(levels) == {(2, "p"), (2, "n")}
    assert levels[(2, "n")] in stick.contact_choices("n") and levels[(2, "p")] in stick.contact_choices("p")
    path = tmp_path / "inv.gds"
    stick.write(path, "inv", columns, routes, pins)
    contacts = drawn_layer(path, row.CONT)
    for side, level in levels.items():
        x, y = stick.slot_x(side[0]), stick.LEVEL_Y[stick.LEVELS[level]]
        assert not contacts.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).is_empty()


def test_net_with_one_terminal_fails():
    columns = [Diffusion("VDD", "VSS"), Gate("A"), Diffusion("Y", "Z")]
    with pytest.raises(StickError, match="net Z has one terminal"):
        stick.problem(columns, {"A": ("m", 1, stick.CHANNEL), "Y": ("m", 2, stick.CHANNEL)}, static=())


def test_poly_pads_of_one_net_one_slot_apart_are_joined(tmp_path):
    # the gate's contact and a contact one column over on its channel poly leave 100 nm of space
    columns = INVERTER + [Break(), Break()]
    channel = stick.CHANNEL
    routes = {"A": {(("c", 1), ("m", 1, channel)), (("c", 1), ("c", 2)), (("c", 2), ("m", 2, channel)),
                    (("m", 1, channel), ("m", 2, channel))},
              "Y": {(("m", 2, stick.LEVELS.index("A")), ("m", 3, stick.LEVELS.index("A"))),
                    (("m", 2, stick.LEVELS.index("E")), ("m", 3, stick.LEVELS.index("E"))),
                    (("m", 3, stick.LEVELS.index("A")), ("m", 3, stick.LEVELS.index("E")))}}
    path = tmp_path / "pads.gds"
    stick.write(path, "pads", columns, routes, {"A": ("m", 1, channel)})
    poly = drawn_layer(path, row.GATPOLY)
    assert poly.space_check(stick.POLY_SPACE).count() == 0
    assert poly.notch_check(stick.POLY_SPACE).count() == 0


def test_pin_pads_side_by_side_do_not_settle():
    pins = {"A": ("m", 1, stick.CHANNEL), "Y": ("m", 2, stick.CHANNEL)}
    with pytest.raises(StickError, match="metal pad"):
        stick.route(stick.problem(INVERTER, pins, static=()), iterations=5)


def test_pin_on_another_nets_contact_fails():
    with pytest.raises(StickError, match="sits on"):
        stick.problem(INVERTER, {"A": ("m", 2, stick.LEVELS.index("E"))}, static=())


def test_unreachable_terminal_fails():
    # a pin on VDD's contact level of the supply column can only be reached through VDD itself
    columns = [Diffusion("VDD", "VSS"), Gate("A"), Diffusion("VDD", "Y")]
    task = stick.problem(columns, {"A": ("m", 1, stick.CHANNEL), "Y": ("m", 2, stick.CHANNEL)}, static=())
    task.terminals["Y"].append(("m", 0, stick.LEVELS.index("G")))
    for level in range(len(stick.LEVELS)):
        if level != stick.LEVELS.index("G"):
            task.fixed.setdefault(("m", 0, level), "VDD")
    task.fixed[("m", 1, stick.LEVELS.index("G"))] = "VDD"
    with pytest.raises(StickError, match="cannot reach"):
        stick.route(task, iterations=3)


def test_routing_that_does_not_settle_fails_with_its_conflicts():
    module = mux_module()
    placed = module.columns()
    task = stick.problem(placed, module.pins(placed), static=module.SELECTS)
    with pytest.raises(StickError, match="did not settle in 1 iterations") as caught:
        stick.route(task, iterations=1, seed=module.SEED)
    assert caught.value.routes
    assert "lane" in stick.text_map(placed, caught.value.routes)


def test_flip_flop_routes_the_same_twice():
    module = drawing_module(FLIP_FLOP_SCRIPT)
    placed = module.columns()
    pads = module.pins(placed)
    runs = [stick.route(stick.problem(placed, pads, static=(), choose_contacts=True),
                        iterations=module.ITERATIONS, seed=module.SEED) for _ in range(2)]
    assert runs[0] == runs[1]


def test_multiplexer_routes_the_same_twice():
    module = mux_module()
    placed = module.columns()
    pads = module.pins(placed)
    lanes = module.lanes(placed)
    first = stick.route(stick.problem(placed, pads, static=module.SELECTS), iterations=module.ITERATIONS,
                        seed=module.SEED, lanes=lanes)
    second = stick.route(stick.problem(placed, pads, static=module.SELECTS), iterations=module.ITERATIONS,
                         seed=module.SEED, lanes=lanes)
    assert first == second


# Narrow stacks and one-sided columns

TOP = (stick.N_ACTIV[1] - stick.NARROW_MINIMUM, stick.N_ACTIV[1])
MIDDLE = (800, 1100)
HALF = (stick.N_ACTIV[1] - 480, stick.N_ACTIV[1])
MUX2_SCRIPT = ROOT / "cells" / "tapline_mux2_1" / "tapline_mux2_1.py"
MUX2_SCHEMATIC = ROOT / "cells" / "tapline_mux2_1" / "tapline_mux2_1.cdl"

# A NAND2 pull-down of two half stacks in opposite order, the second without PMOS
BALANCED = [Diffusion("VDD", "Y", n_activ=HALF), Gate("A"), Diffusion("Y", "X1", n_contact=False, n_activ=HALF),
            Gate("B"), Diffusion("VDD", "VSS", n_activ=HALF), Gate("A"),
            Diffusion(None, "X2", p_contact=False, n_contact=False, n_activ=HALF), Gate("B"),
            Diffusion(None, "Y", p_contact=False, n_activ=HALF)]

BALANCED_CDL = """* balanced nand2
.SUBCKT nand A B Y VDD VSS
MN1 Y A X1 VSS sg13_lv_nmos m=1 w=480.00n l=130.00n ng=1
MN2 X1 B VSS VSS sg13_lv_nmos m=1 w=480.00n l=130.00n ng=1
MN3 Y B X2 VSS sg13_lv_nmos m=1 w=480.00n l=130.00n ng=1
MN4 X2 A VSS VSS sg13_lv_nmos m=1 w=480.00n l=130.00n ng=1
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
MP2 Y B VDD VDD sg13_lv_pmos m=1 w=990.00n l=130.00n ng=1
.ENDS
"""


def test_narrow_contacts_sit_on_the_levels_that_fit():
    print("checking the contact levels of narrow NMOS runs")
    assert stick.n_levels() == ["M", "A"]
    assert stick.n_levels(TOP) == ["A"]
    assert stick.n_levels(MIDDLE) == ["M"]
    assert stick.contact_level("VSS", "n", TOP) == stick.LEVELS.index("A")
    assert stick.contact_level("Y", "n", MIDDLE) == stick.LEVELS.index("M")
    assert stick.contact_choices("n", TOP) == [stick.LEVELS.index("A")]


def test_balanced_stacks_match_their_schematic(tmp_path):
    cdl = tmp_path / "nand.cdl"
    cdl.write_text(BALANCED_CDL)
    stick.check_schematic(BALANCED, cdl, "nand")
    devices = stick.drawn_devices(BALANCED)
    assert sum(1 for device in devices if device[0] == "p") == 2
    assert {device[3] for device in devices if device[0] == "n"} == {480}


@pytest.mark.parametrize("bottom, top, fails", [
    (TOP[0], TOP[1], False),
    (TOP[0] + 1, TOP[1], True),
    (stick.N_ACTIV[0], stick.N_ACTIV[1], False),
    (stick.N_ACTIV[0] - 5, stick.N_ACTIV[1], True),
    (stick.N_ACTIV[0], stick.N_ACTIV[1] + 5, True),
])
def test_narrow_runs_stay_in_the_band(bottom, top, fails):
    columns = [Diffusion("VDD", "VSS", n_activ=(bottom, top)), Gate("A"), Diffusion("Y", "Y", n_activ=(bottom, top))]
    if fails:
        with pytest.raises(StickError):
            stick.check_columns(columns)
    else:
        stick.check_columns(columns)


def test_a_run_keeps_one_span():
    columns = [Diffusion("VDD", "VSS", n_activ=TOP), Gate("A"), Diffusion("Y", "Y")]
    with pytest.raises(StickError, match="sits between NMOS spans|mixes spans"):
        stick.check_columns(columns)


def test_diffusion_without_a_gate_is_refused():
    with pytest.raises(StickError, match="PMOS diffusion in column 4"):
        stick.check_columns([Diffusion("VDD", "VSS"), Gate("A"), Diffusion("Y", "Y"), Break(), Diffusion("Y", None)])
    with pytest.raises(StickError, match="belongs to no NMOS gate"):
        stick.check_columns([Diffusion(None, "VSS"), Gate("A"), Diffusion("Y", None)])


def test_pillars_reach_past_the_other_transistor():
    print("checking where gate poly may take a contact off the channel")
    levels = {name: stick.LEVELS.index(name) for name in stick.LEVELS}
    full = [Diffusion("VDD", "VSS"), Gate("A"), Diffusion("Y", "Y")]
    assert stick.pillar_levels(full, 1) == []
    top_without_pmos = [Diffusion(None, "VSS", p_contact=False, n_activ=TOP), Gate("A"),
                        Diffusion(None, "Y", p_contact=False, n_activ=TOP)]
    assert stick.pillar_levels(top_without_pmos, 1) == [levels["nb"], levels["E"], levels["G"], levels["F"]]
    middle = [Diffusion("VDD", "VSS", n_activ=MIDDLE), Gate("A"), Diffusion("Y", "Y", n_activ=MIDDLE)]
    assert stick.pillar_levels(middle, 1) == []
    pmos_only = [Diffusion("VDD", None), Gate("A"), Diffusion("Y", None)]
    assert stick.pillar_levels(pmos_only, 1) == [levels["nb"], levels["M"], levels["A"]]


def test_under_lane_crosses_middle_runs_and_their_breaks():
    columns = ([Break(), Break()] + [Diffusion("VDD", "VSS", n_activ=MIDDLE), Gate("A"), Diffusion("Y", "Y", n_activ=MIDDLE)]
               + [Break(), Break()] + INVERTER)
    assert stick.under_columns(columns) == {0, 1, 2, 3, 4, 5, 6}
    assert stick.under_columns([Break()] + INVERTER + [Break()]) == set()


def test_balanced_stacks_route_and_draw(tmp_path):
    columns = [Break(), Break()] + BALANCED + [Break()]
    pins = {"A": ("m", 3, stick.CHANNEL), "B": ("m", 5, stick.CHANNEL), "Y": ("m", 10, stick.CHANNEL)}
    routes = stick.route(stick.problem(columns, pins, static=()), iterations=20)
    path = tmp_path / "nand.gds"
    stick.write(path, "nand", columns, routes, pins)

    # Check the Activ: a half NMOS under every column, PMOS over the first stack only
    activ = drawn_layer(path, row.ACTIV)
    nmos = activ & db.Region(db.Box(0, 0, 100000, row.NWELL_BOTTOM))
    pmos = activ & db.Region(db.Box(0, row.NWELL_BOTTOM, 100000, row.ROW_HEIGHT))
    assert (nmos.bbox().bottom, nmos.bbox().top) == HALF
    assert pmos.bbox().right < stick.slot_x(7) and nmos.bbox().right > stick.slot_x(10)

    # Check that the gates without PMOS form no PMOS and end a cap below their NMOS
    poly = drawn_layer(path, row.GATPOLY)
    for k in (7, 9):
        x = stick.slot_x(k)
        column = poly & db.Region(db.Box(x - 10, 0, x + 10, row.ROW_HEIGHT))
        assert column.bbox().bottom == HALF[0] - stick.ENDCAP
        assert (column & pmos).is_empty()


def test_mux2_drawing_matches_its_schematic():
    module = drawing_module(MUX2_SCRIPT)
    stick.check_schematic(module.columns(), MUX2_SCHEMATIC, "tapline_mux2_1", module.LABELS)


def test_poly_pads_claim_the_near_levels_one_slot_over():
    print("checking which levels a poly pad claims beside its own")
    levels = {name: stick.LEVELS.index(name) for name in stick.LEVELS}
    zones = set(stick.pad_zones(("v", 5, levels["G"])))
    assert ("poly pad", levels["E"], 4) in zones and ("poly pad", levels["F"], 5) in zones
    assert not any(zone[1] == levels["B"] for zone in stick.pad_zones(("v", 5, levels["A"])))
    assert not any(zone[1] != stick.CHANNEL for zone in stick.pad_zones(("c", 5)))


def test_a_lane_steers_its_net():
    # A wire across two free columns takes level G when asked to, and a lower level otherwise
    columns = [Diffusion("VDD", "VSS"), Gate("A"), Diffusion("Y", "Y"), Break(), Break(), Break()]
    pins = {"A": ("m", 1, stick.CHANNEL), "Y": ("m", 5, stick.CHANNEL)}
    level = stick.LEVELS.index("G")
    plain = stick.route(stick.problem(columns, pins, static=()), iterations=5)
    steered = stick.route(stick.problem(columns, pins, static=()), iterations=5, lanes={"Y": (2, 5, level)})

    def levels_used(routes):
        return {a[2] for a, b in routes["Y"] if a[0] == b[0] == "m" and a[2] == b[2] and a[1] != b[1]}

    assert level not in levels_used(plain)
    assert levels_used(steered) == {level}
