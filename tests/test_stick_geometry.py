# Stick drawing geometry
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tapline import row, stick  # noqa: E402
from tapline.rules import load_rules  # noqa: E402
from tapline.stick import Break, Diffusion, Gate, StickError  # noqa: E402

# A two-finger inverter of S beside a NAND of A and S; S is static, so it may bridge and take the lane
COLUMNS = [Diffusion("VDD", "VSS"), Gate("S"), Diffusion("Y", "Y"), Gate("S"), Diffusion("VDD", "VSS"), Gate("A"),
           Diffusion("Z", "X", n_contact=False), Gate("S"), Diffusion("VDD", "Z"), Break(), Break()]
PINS = {"S": ("m", 1, stick.CHANNEL), "A": ("m", 5, stick.CHANNEL), "Z": ("m", 8, stick.CHANNEL),
        "Y": ("m", 10, stick.CHANNEL)}


def square(x, y, side):
    return db.Box(x - side // 2, y - side // 2, x + side // 2, y + side // 2)


@pytest.fixture(scope="module")
def drawn():
    print("routing and drawing a two-finger inverter beside a NAND")
    routes = stick.route(stick.problem(COLUMNS, PINS, static=("S",)), iterations=20)

    # Read the layers back merged, as a checker would see them
    layout = db.Layout()
    layout.dbu = 0.001
    cell = stick.draw(layout, "leaf", COLUMNS, routes, PINS, {})
    layers = {layer: db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
              for layer in (row.ACTIV, row.GATPOLY, row.CONT)}
    return routes, layers


@pytest.fixture(scope="module")
def rules():
    return load_rules()


def test_contacts_are_cut_squares(drawn, rules):
    _, layers = drawn
    assert stick.CUT == rules.dbu("Cnt.a")
    contacts = list(layers[row.CONT].each())
    print(f"checking {len(contacts)} contacts")
    assert contacts
    for polygon in contacts:
        assert polygon.is_box(), polygon
        assert (polygon.bbox().width(), polygon.bbox().height()) == (stick.CUT, stick.CUT), polygon


def test_contacts_keep_their_enclosure(drawn, rules):
    _, layers = drawn
    contacts, activ, poly = layers[row.CONT], layers[row.ACTIV], layers[row.GATPOLY]
    on_activ = contacts.interacting(activ)
    on_poly = contacts.interacting(poly)

    # Sort every contact onto exactly one of the two
    assert on_activ.interacting(poly).is_empty() and on_poly.interacting(activ).is_empty()
    assert on_activ.count() + on_poly.count() == contacts.count()
    assert not on_activ.is_empty() and not on_poly.is_empty()

    # Check Cnt.c and Cnt.d
    assert (on_activ.sized(rules.dbu("Cnt.c")) - activ).is_empty()
    assert (on_poly.sized(rules.dbu("Cnt.d")) - poly).is_empty()


def test_gates_sit_on_their_slots(drawn, rules):
    _, layers = drawn
    poly = layers[row.GATPOLY]
    half = stick.GATE_LENGTH // 2
    assert stick.GATE_LENGTH >= rules.dbu("Gat.a")
    endcap = rules.dbu("Gat.c")
    wanted = db.Region()
    for k, column in enumerate(COLUMNS):
        if isinstance(column, Gate):
            x = stick.slot_x(k)
            for low, high in (stick.N_ACTIV, stick.P_ACTIV):
                wanted.insert(db.Box(x - half, low, x + half, high))
            stripe = db.Box(x - half, stick.N_ACTIV[0] - endcap, x + half, stick.P_ACTIV[1] + endcap)
            assert (db.Region(stripe) - poly).is_empty(), f"gate {column.net} in column {k}"

    # Match the channels exactly, so that no gate is moved, widened or added
    assert ((poly & layers[row.ACTIV]) ^ wanted).is_empty()


def test_poly_pads_sit_on_their_nodes(drawn):
    routes, layers = drawn
    found = 0
    for net, edges in routes.items():
        for edge in edges:
            kinds = {node[0] for node in edge}
            if "m" not in kinds or not kinds & {"c", "v"}:
                continue
            # Find the pad under the metal end of the via
            _, k, level = next(node for node in edge if node[0] == "m")
            x, y = stick.slot_x(k), stick.LEVEL_Y[stick.LEVELS[level]]
            assert (db.Region(square(x, y, stick.POLY_PAD)) - layers[row.GATPOLY]).is_empty(), (net, edge)
            cut = layers[row.CONT].interacting(db.Region(square(x, y, 2)))
            assert cut.count() == 1 and cut.bbox() == square(x, y, stick.CUT), (net, edge)
            found += 1
    print(f"checked {found} poly pads")
    assert found >= 2


def test_routed_poly_runs_are_centred_on_their_nodes(drawn, rules):
    routes, layers = drawn
    half = rules.dbu("Gat.a") // 2
    runs = 0
    for net, edges in routes.items():
        for a, b in edges:
            if a[0] in ("m", "d") or b[0] in ("m", "d"):
                continue
            # Cover a Gat.a band along the run, from node point to node point
            (xa, ya), (xb, yb) = stick.node_point(a), stick.node_point(b)
            band = db.Box(min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)
            assert (db.Region(band) - layers[row.GATPOLY]).is_empty(), (net, a, b)
            runs += 1
    print(f"checked {runs} poly runs")


def test_poly_keeps_width_and_space(drawn, rules):
    _, layers = drawn
    poly = layers[row.GATPOLY]
    assert poly.width_check(rules.dbu("Gat.a")).is_empty()
    assert poly.space_check(rules.dbu("Gat.b")).is_empty()
    assert poly.notch_check(rules.dbu("Gat.b")).is_empty()


def test_row_ending_on_a_gate_fails():
    with pytest.raises(StickError, match="diffusion"):
        stick.draw(db.Layout(), "bad", [Diffusion("VDD", "VSS"), Gate("A")], {}, {}, {})
