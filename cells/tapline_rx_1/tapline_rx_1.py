# Cross-domain receiver tapline_rx_1
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from tapline import row  # noqa: E402
from tapline.rules import RuleError, load_rules  # noqa: E402

NAME = "tapline_rx_1"
CELLS = {"full": "tapline_rx_1", "bare": "tapline_rx_bare"}
PORTS = ["A", "Y", "VDD", "VSS", "VSSD"]
DEVICE_LIBRARY = "SG13_dev"
ROWS = 3
HEIGHT = ROWS * row.ROW_HEIGHT
MAX_SITES = 41

# MOS PCell geometry in nm, as the kit's nmos and pmos draw it from Cnt.a, Cnt.c, Cnt.f and Gat.c
CONTACT = 160
CONTACT_ENCLOSURE = 70
CONTACT_TO_GATE = 110
GATE_LENGTH = 130
ENDCAP = 180
PITCH = CONTACT + 2 * CONTACT_TO_GATE + GATE_LENGTH
SHARED = CONTACT + 2 * CONTACT_ENCLOSURE

# Resistor PCell geometry in nm, as EXTBlock past the body at its sides and ends and the near
# and far edge of each Metal1 head past the body's end
RESISTOR_SHAPES = {"rppd": (200, 610, 130, 430), "rhigh": (200, 610, 150, 410)}
HEAD_INSET = 20

# Ties, in nm
NTAP = (1000, 780)
PTAP_WIDTH = 360

# Via1 with its end cap, its Metal1 landing (across, along), Metal2 tracks and the GATE arm
VIA = 190
VIA_SPACE = 220
VIA_END = 50
LANDING = (210, 290)
TRACK = 200
ARM = 800

# Poly contact pads and their enclosure, their Metal1 with end caps, and the bars that join gates
POLY_PAD = 300
POLY_ENCLOSURE = 70
CONTACT_METAL = 260
BAR_OVERHANG = 150
BAR_OVERLAP = 40

# Rail stubs, their Metal2 risers and the pins, in nm. The risers keep half of M2.b from the
# side edges, since a slice may route Metal2 past the block.
STUB = 400
RISER = 230
PAD = 500

# A tap leaf's nBuLay lies this far inside its side edge, and the ntap's keeps NBL.b from it
# with this much to spare
TAP_LEAF_INSET = 940
NBULAY_MARGIN = 60

# Transistors as drawn, each with its model, total width in nm, fingers, nets (drain, gate,
# source, body) and the net on its leftmost column
TRANSISTORS = {
    "MCLAMP": ("sg13_lv_nmos", 40000, 8, ("GATE", "CLAMP_GATE", "VSS", "VSS"), "VSS"),
    "MREVERSE": ("sg13_lv_nmos", 20000, 4, ("GATE", "REVERSE_GATE", "VSS", "VSS"), "VSS"),
    "MUP1": ("sg13_lv_nmos", 4000, 2, ("CLAMP_GATE", "CLAMP_GATE", "UP_MID", "VSS"), "UP_MID"),
    "MUP2": ("sg13_lv_nmos", 4000, 2, ("UP_MID", "UP_MID", "VSS", "VSS"), "UP_MID"),
    "MDOWN1": ("sg13_lv_nmos", 4000, 2, ("VSS", "VSS", "DOWN_MID", "VSS"), "DOWN_MID"),
    "MDOWN2": ("sg13_lv_nmos", 4000, 2, ("DOWN_MID", "DOWN_MID", "CLAMP_GATE", "VSS"), "DOWN_MID"),
    "MN1": ("sg13_lv_nmos", 800, 1, ("STACK_N", "GATE", "VSS", "VSS"), "VSS"),
    "MN1B": ("sg13_lv_nmos", 1000, 1, ("MID", "GATE", "STACK_N", "VSS"), "STACK_N"),
    "MN3": ("sg13_lv_nmos", 1000, 1, ("VDD", "MID", "STACK_N", "VSS"), "VDD"),
    "MP1": ("sg13_lv_pmos", 800, 1, ("STACK_P", "GATE", "VDD", "VDD"), "VDD"),
    "MP1B": ("sg13_lv_pmos", 2800, 4, ("MID", "GATE", "STACK_P", "VDD"), "STACK_P"),
    "MP3": ("sg13_lv_pmos", 1600, 2, ("VSS", "MID", "STACK_P", "VDD"), "STACK_P"),
    "MNO": ("sg13_lv_nmos", 740, 1, ("Y", "MID", "VSS", "VSS"), "VSS"),
    "MPO": ("sg13_lv_pmos", 1120, 1, ("Y", "MID", "VDD", "VDD"), "VDD"),
}

# Resistors as drawn, each with its model, width and length in nm and nets (bottom or left end,
# top or right end, bulk)
RESISTORS = {
    "XRSERIES": ("rppd", 1000, 6600, ("A", "GATE", "VSS")),
    "XRSENSE": ("rhigh", 500, 6080, ("VSSD", "CLAMP_GATE", "VSS")),
    "XRLOW": ("rhigh", 500, 6080, ("CLAMP_GATE", "VSS", "VSS")),
    "XRREVERSE": ("rhigh", 500, 6080, ("REVERSE_GATE", "VSS", "VSS")),
}

PROTECTION = ("MCLAMP", "MREVERSE", "XRREVERSE", "XRSENSE", "XRLOW", "MUP1", "MUP2", "MDOWN1", "MDOWN2")

# Columns of the Schmitt trigger and output inverter from left to right, each an NMOS, a PMOS
# and the PMOS's shift to the right, which opens a way past each for MN3's VDD and MP3's VSS
SCHMITT = (("MN1", "MP1", 0), ("MN1B", "MP1B", 0), ("MNO", "MPO", 0), ("MN3", "MP3", 400))
SCHMITT_GAP = 300


class ReceiverError(ValueError):
    pass


# Schematic

RESISTOR_MODELS = ("rppd", "rhigh")
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos") + RESISTOR_MODELS


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nets: tuple
    width: int
    length: int
    fingers: int = 1

    def key(self):
        """What drawing and schematic must share. Source and drain may swap, as may a resistor's ends."""
        if self.model in RESISTOR_MODELS:
            first, second, bulk = self.nets
            return self.model, frozenset((first, second)), bulk, self.width, self.length
        drain, gate, source, body = self.nets
        return self.model, frozenset((drain, source)), gate, body, self.width, self.length, self.fingers

    def describe(self):
        size = f"w={self.width}n l={self.length}n" + ("" if self.model in RESISTOR_MODELS else f" ng={self.fingers}")
        return f"{self.model} {' '.join(self.nets)} {size}"


def length_nm(text, where):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+)([un])", text)
    if not match:
        raise ReceiverError(f"{where}: {text!r} is not a length in u or n")
    return round(float(match[1]) * (1000 if match[2] == "u" else 1))


def schematic_lines(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReceiverError(f"cannot read the schematic {path}: {error}") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_device(words, path):
    where = f"{path}: {words[0]}"
    model_at = next((n for n, word in enumerate(words) if word in MODELS), None)
    if words[0][0] not in "MmXx":
        raise ReceiverError(f"{path}: cannot read the line {' '.join(words)!r}")
    if model_at is None:
        raise ReceiverError(f"{where} has none of the models that the drawing places ({', '.join(MODELS)})")
    model, nets = words[model_at], tuple(words[1:model_at])
    wanted = 3 if model in RESISTOR_MODELS else 4
    if len(nets) != wanted:
        raise ReceiverError(f"{where} has {len(nets)} nets, and a {model} takes {wanted}")

    values = {}
    for word in words[model_at + 1:]:
        key, equals, value = word.partition("=")
        if not equals or not value:
            raise ReceiverError(f"{where}: {word!r} is not a parameter")
        values[key.lower()] = value
    for key in ("w", "l"):
        if key not in values:
            raise ReceiverError(f"{where} has no {key}")
    if values.get("m", "1") != "1":
        raise ReceiverError(f"{where} has m={values['m']}, and the drawing places every device once")
    if model in RESISTOR_MODELS and values.get("b", "0") != "0":
        raise ReceiverError(f"{where} has b={values['b']}, and the drawing bends no resistor")
    fingers = values.get("ng", "1")
    if not fingers.isdigit() or int(fingers) < 1:
        raise ReceiverError(f"{where} has ng={fingers}")
    return Device(words[0], model, nets, length_nm(values["w"], where), length_nm(values["l"], where), int(fingers))


def read_schematic(path, cell):
    """Ports and devices of one subcircuit of a CDL file."""
    ports, devices, inside, closed = None, {}, False, False
    for line in schematic_lines(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].upper()
        if keyword == ".SUBCKT":
            inside = len(words) > 1 and words[1] == cell
            ports = words[2:] if inside else ports
        elif keyword == ".ENDS":
            closed = closed or inside
            inside = False
        elif inside:
            device = read_device(words, path)
            if device.name in devices:
                raise ReceiverError(f"{path}: {device.name} is named twice")
            devices[device.name] = device
    if ports is None:
        raise ReceiverError(f"{path} has no .SUBCKT {cell}")
    if inside or not closed:
        raise ReceiverError(f"{path}: .SUBCKT {cell} has no .ENDS")
    if not devices:
        raise ReceiverError(f"{path}: {cell} holds no device")
    return ports, devices


def drawn_devices(variant):
    """The devices that a variant draws, in the form of read_schematic."""
    found = {name: Device(name, model, nets, width, GATE_LENGTH, fingers)
             for name, (model, width, fingers, nets, _) in TRANSISTORS.items()}
    found.update({name: Device(name, model, nets, width, length)
                  for name, (model, width, length, nets) in RESISTORS.items()})
    if variant == "bare":
        found = {name: device for name, device in found.items() if name not in PROTECTION}
    return found


def check_schematic(variant, path=None):
    """Refuse to draw a variant whose ports or devices differ from its schematic's."""
    cell = CELLS[variant]
    path = Path(path or ROOT / "cells" / cell / f"{cell}.cdl")
    ports, devices = read_schematic(path, cell)
    if ports != PORTS:
        raise ReceiverError(f"{path}: {cell} has the ports {' '.join(ports)}, not {' '.join(PORTS)}")
    drawn = drawn_devices(variant)
    problems = [f"{name} is not drawn" for name in sorted(devices.keys() - drawn.keys())]
    problems += [f"{name} is drawn but not in the schematic" for name in sorted(drawn.keys() - devices.keys())]
    problems += [f"{name} is {devices[name].describe()} in the schematic and {drawn[name].describe()} in the drawing"
                 for name in sorted(devices.keys() & drawn.keys()) if devices[name].key() != drawn[name].key()]
    if problems:
        raise ReceiverError(f"the drawing of {cell} does not match {path}: " + "; ".join(problems))
    return devices


# Plan

@dataclass
class Transistor:
    name: str
    model: str
    nets: tuple
    width: int
    fingers: int
    first: str
    x: int = 0
    y: int = 0

    @property
    def finger_width(self):
        return self.width // self.fingers

    @property
    def box(self):
        return db.Box(self.x, self.y, self.x + mos_width(self.fingers), self.y + self.finger_width)

    def column(self, k):
        left = self.x + CONTACT_ENCLOSURE + k * PITCH
        return db.Box(left, self.y, left + CONTACT, self.y + self.finger_width)

    def finger(self, k):
        left = self.x + CONTACT_ENCLOSURE + CONTACT + CONTACT_TO_GATE + k * PITCH
        return db.Box(left, self.y - ENDCAP, left + GATE_LENGTH, self.y + self.finger_width + ENDCAP)

    def column_net(self, k):
        drain, _, source, _ = self.nets
        return self.first if k % 2 == 0 else (source if self.first == drain else drain)

    def columns_on(self, net):
        return [k for k in range(self.fingers + 1) if self.column_net(k) == net]


@dataclass
class Resistor:
    name: str
    model: str
    nets: tuple
    width: int
    length: int
    x: int = 0
    y: int = 0
    turned: bool = False

    @property
    def extent(self):
        """EXTBlock, which the PCell draws over all of the resistor."""
        side, end, _, _ = RESISTOR_SHAPES[self.model]
        across, along = self.width + 2 * side, self.length + 2 * end
        if self.turned:
            return db.Box(self.x, self.y, self.x + along, self.y + across)
        return db.Box(self.x, self.y, self.x + across, self.y + along)

    @property
    def heads(self):
        """Metal1 of the bottom and top heads, or of the left and right ones when turned."""
        side, end, near, far = RESISTOR_SHAPES[self.model]
        across = (side + HEAD_INSET, side + self.width - HEAD_INSET)
        spans = ((end - far, end - near), (end + self.length + near, end + self.length + far))
        if self.turned:
            return tuple(db.Box(self.x + a, self.y + across[0], self.x + b, self.y + across[1]) for a, b in spans)
        return tuple(db.Box(self.x + across[0], self.y + a, self.x + across[1], self.y + b) for a, b in spans)

    @property
    def transformation(self):
        """Where the PCell, which draws its body upright from the origin, goes."""
        side, end, _, _ = RESISTOR_SHAPES[self.model]
        if self.turned:
            return db.Trans(self.x + end + self.length, self.y + side) * db.Trans.R90
        return db.Trans(self.x + side, self.y + end)


@dataclass
class Plan:
    sites: int
    width: int
    transistors: dict
    resistors: dict
    ntap: db.Box
    ptap: db.Box
    clamp_contacts: tuple
    reverse_level: int
    bound_straps: tuple
    channel: tuple
    bars: tuple
    tracks: dict


def mos_width(fingers):
    return SHARED + fingers * PITCH


def head_reach(resistor):
    """Distance from the EXTBlock's end to the far and near edge of the head's Metal1."""
    _, end, near, far = RESISTOR_SHAPES[resistor.model]
    return end - far, end - near


def plan(sites=None, rules=None):
    """Places of every device in nm. Raises ReceiverError for a block that does not fit or breaks a rule."""
    rules = rules or load_rules()
    nm = rules.dbu
    transistors = {name: Transistor(name, model, nets, width, fingers, first)
                   for name, (model, width, fingers, nets, first) in TRANSISTORS.items()}
    resistors = {name: Resistor(name, model, nets, width, length)
                 for name, (model, width, length, nets) in RESISTORS.items()}

    # check the fingers
    for device in transistors.values():
        if device.width % device.fingers or device.finger_width % 5:
            raise ReceiverError(f"{device.name}: {device.width} nm in {device.fingers} fingers is off the 5 nm grid")
        if device.finger_width < nm("Cnt.a") + 2 * nm("Cnt.c"):
            raise ReceiverError(f"{device.name}: fingers of {device.finger_width} nm hold no contact")

    half_rail = row.RAIL_WIDTH // 2
    middle_vss = 2 * row.ROW_HEIGHT
    under_rail = middle_vss - half_rail - nm("M1.b")
    over_rail = middle_vss + half_rail + nm("M1.b")
    resistor_space = max(nm("EXTB.b"), nm("Sal.b"))
    resistor_to_activ = max(nm("Sal.d"), nm("pSD.d") + HEAD_INSET)
    resistor_to_tie = nm("EXTB.c") + nm("pSD.c1")
    lowest = row.PSD_RAIL_HALF_HEIGHT + nm("EXTB.c")
    series, sense, low, reverse = (resistors[name] for name in ("XRSERIES", "XRSENSE", "XRLOW", "XRREVERSE"))
    clamp, back = transistors["MCLAMP"], transistors["MREVERSE"]

    # Stand the rppd and the reverse rhigh upright at the left, EXTBlock EXTB.c clear of a
    # neighbour's pSD. The rhigh's VSS head hangs in the middle VSS rail, and the rppd's GATE
    # head sits M1.b over that rail.
    series.x = nm("EXTB.c") + row.PSD_SIDE_OVERHANG
    reverse.x = series.extent.right + resistor_space
    series.y = over_rail - (series.extent.height() - head_reach(series)[1])
    reverse.y = middle_vss - half_rail - (reverse.extent.height() - head_reach(reverse)[1])

    # place the clamps beside them, drains M1.b under the middle VSS rail
    back.x = reverse.extent.right + resistor_to_activ
    clamp.x = back.box.right - SHARED
    for device in (back, clamp):
        device.y = under_rail - device.finger_width
    tie_x = clamp.box.right + nm("Act.b")
    ptap = db.Box(tie_x, clamp.y, tie_x + PTAP_WIDTH, under_rail)

    # Put the gate bars under the clamps, their Metal1 M1.b under the columns, which keeps Cnt.e too
    contact_top = clamp.y - max(nm("M1.b"), nm("Cnt.e"))
    clamp_contacts = (contact_top - CONTACT, contact_top)

    # Lay the sense rhigh under the clamps, and lift the low rhigh EXTB.b over it. The low
    # rhigh's VSS head then lies over the middle rail.
    sense.turned = True
    sense.x, sense.y = reverse.extent.right + nm("EXTB.b"), lowest
    low.x = ptap.right + resistor_to_tie
    low.y = sense.extent.top + nm("EXTB.b")
    if low.heads[1].bottom < over_rail:
        raise ReceiverError(f"the low rhigh's VSS head at y = {low.heads[1].bottom} comes within M1.b of the middle VSS rail")
    if sense.extent.top + nm("Sal.d") > clamp_contacts[0] - nm("Cnt.d"):
        raise ReceiverError("the sense rhigh comes within Sal.d of the clamps' gate bars")
    reverse_level = sense.heads[0].top + nm("M1.b")
    if reverse_level + TRACK + nm("M1.b") > clamp_contacts[0]:
        raise ReceiverError("the REVERSE_GATE wire finds no room between the VSSD head and the clamps' gate bars")
    for resistor in (series, reverse, sense):
        if resistor.extent.bottom < lowest:
            raise ReceiverError(f"{resistor.name} reaches down to y = {resistor.extent.bottom}, "
                                "within EXTB.c of the pSD under the bottom VSS rail")

    # Stack the bound pairs beside the low rhigh. MUP1's CLAMP_GATE strap lies on the divider's
    # track, UP_MID is strapped over the lower pair and DOWN_MID under the upper one, each strap
    # M1.b from the columns it passes and Gat.b from the other pair's bar.
    bound_x = low.extent.right + resistor_to_activ
    strap = sense.heads[1].bottom
    up = strap + CONTACT + nm("M1.b")
    up_strap = up + transistors["MUP1"].finger_width + nm("M1.b")
    down_strap = up_strap + CONTACT + 2 * nm("Cnt.d") + nm("Gat.b")
    down = down_strap + CONTACT + nm("M1.b")
    for pair, bottom in ((("MUP1", "MUP2"), up), (("MDOWN2", "MDOWN1"), down)):
        left, right = (transistors[name] for name in pair)
        left.x, left.y = bound_x, bottom
        right.x, right.y = left.box.right - SHARED, bottom
    vss_strap = transistors["MDOWN1"].box.top + nm("M1.b")
    if vss_strap + CONTACT > under_rail:
        raise ReceiverError("the upper bound pair leaves no room for its VSS gate strap under the middle rail")

    # Keep N+ Activ NW.d clear of a neighbour's NWell band, which overhangs into the block
    needed = transistors["MDOWN1"].box.right + row.NWELL_SIDE_OVERHANG + nm("NW.d")

    # Put the ntap in the top row's NWell band, its nBuLay half of NBL.b under the top edge, as
    # a tap leaf's, and NBL.b from the nBuLay of a tap leaf beside the block
    nwell_bottom = middle_vss + row.NWELL_BOTTOM
    enclosure = row.NWELL_SIDE_OVERHANG
    ntap_top = HEIGHT - nm("NBL.b") // 2 - enclosure
    ntap_left = nm("NBL.b") - TAP_LEAF_INSET + NBULAY_MARGIN + enclosure
    ntap = db.Box(ntap_left, ntap_top - NTAP[1], ntap_left + NTAP[0], ntap_top)
    if ntap.bottom < nwell_bottom + nm("NW.e"):
        raise ReceiverError("the ntap does not fit in the NWell band with NW.e")

    # place the Schmitt trigger, NMOS tops NW.d under the NWell band, PMOS bottoms NW.c in it
    # and the first NMOS NBL.e from the ntap's nBuLay
    n_top, p_bottom = nwell_bottom - nm("NW.d"), nwell_bottom + nm("NW.c")
    buried = ntap.enlarged(enclosure, enclosure)
    x = buried.right + math.ceil(math.sqrt(nm("NBL.e") ** 2 - (buried.bottom - n_top) ** 2))
    x = -(-max(x, series.extent.right + nm("pSD.d")) // 10) * 10
    for nmos, pmos, shift in SCHMITT:
        lower, upper = transistors[nmos], transistors[pmos]
        lower.x, lower.y = x, n_top - lower.finger_width
        upper.x, upper.y = x + shift, p_bottom
        if lower.y < over_rail:
            raise ReceiverError(f"{nmos} reaches down to y = {lower.y}, within M1.b of the middle VSS rail")
        if upper.box.top > HEIGHT - half_rail - nm("M1.b"):
            raise ReceiverError(f"{pmos} reaches up to y = {upper.box.top}, within M1.b of the top VDD rail")
        x = max(lower.box.right, upper.box.right) + SCHMITT_GAP
    needed = max(needed, x - SCHMITT_GAP + nm("Act.b"))

    # Keep one Metal1 track in the channel between the rows, M1.b from the columns ending at
    # its edges, and gate bars over both rows' finger ends, Gat.d from their Activ
    channel = (n_top + nm("M1.b"), p_bottom - nm("M1.b"))
    bars = (n_top + ENDCAP - 2 * BAR_OVERLAP, p_bottom - ENDCAP + BAR_OVERLAP)
    if channel[1] - channel[0] < CONTACT:
        raise ReceiverError("the channel between the Schmitt trigger's rows holds no Metal1 track")
    if bars[0] - n_top < nm("Gat.d") or p_bottom - bars[1] < nm("Gat.d") or bars[1] - bars[0] < POLY_PAD:
        raise ReceiverError("the channel between the Schmitt trigger's rows holds no gate bar with a contact")

    # Run the stack nodes on Metal2 over the bottoms of their rows, with each via's Metal1 end
    # caps inside the shortest column that it lands on
    tracks = {"STACK_N": max(transistors[name].y for name in ("MN1", "MN1B", "MN3")) + LANDING[1] // 2,
              "STACK_P": p_bottom + LANDING[1] // 2}

    # take the fewest sites, or refuse a given count that is too few or too many
    least = row.sites(needed)
    if least > MAX_SITES:
        raise ReceiverError(f"the receiver needs {least} sites ({needed} nm), more than {MAX_SITES}")
    if sites is None:
        sites = least
    if sites > MAX_SITES:
        raise ReceiverError(f"{sites} sites are wider than the {MAX_SITES} that fit in a slice")
    if sites < least:
        raise ReceiverError(f"the receiver needs {least} sites ({needed} nm), so {sites} are too few")
    return Plan(sites, sites * row.SITE_WIDTH, transistors, resistors, ntap, ptap, clamp_contacts, reverse_level,
                (strap, up_strap, down_strap, vss_strap), channel, bars, tracks)


# Drawing

class Sheet:
    """The top cell, with the few shapes that the wiring repeats."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def put(self, layer, box):
        self.cell.shapes(self.layout.layer(*layer)).insert(box)

    def label(self, layers, name, box):
        drawing, pin, text = layers
        self.put(drawing, box)
        self.put(pin, box)
        self.cell.shapes(self.layout.layer(*text)).insert(db.Text(name, box.center().x, box.center().y))

    def via(self, x, y, metal1="y", metal2="x"):
        """A Via1 centred on (x, y), its Metal1 and Metal2 landings long in the directions given."""
        self.put(row.VIA1, db.Box(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))
        for layer, along, across in ((row.METAL1, metal1, LANDING[0]), (row.METAL2, metal2, TRACK)):
            wide, tall = (LANDING[1], across) if along == "x" else (across, LANDING[1])
            self.put(layer, db.Box(x - wide // 2, y - tall // 2, x + wide // 2, y + tall // 2))

    def poly_contact(self, x, y):
        self.put(row.CONT, db.Box(x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2))
        self.put(row.GATPOLY, db.Box(x - POLY_PAD // 2, y - POLY_PAD // 2, x + POLY_PAD // 2, y + POLY_PAD // 2))
        self.put(row.METAL1, db.Box(x - CONTACT_METAL // 2, y - CONTACT // 2, x + CONTACT_METAL // 2, y + CONTACT // 2))


def microns(nm):
    return f"{nm / 1000:g}u"


def place(sheet, device, parameters, move):
    """Place a kit PCell, and return its shapes on a layer in the top cell's coordinates."""
    pcell = sheet.layout.create_cell(device, DEVICE_LIBRARY, parameters)
    if pcell is None:
        raise ReceiverError(f"PCell {DEVICE_LIBRARY}.{device} is not available: run under klayout with "
                            "KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
    sheet.cell.insert(db.CellInstArray(pcell.cell_index(), move))

    def shapes(layer):
        index = sheet.layout.find_layer(*layer)
        found = db.Region(pcell.begin_shapes_rec(index)) if index is not None else db.Region()
        return sorted((polygon.bbox() for polygon in found.transformed(move).merged().each()),
                      key=lambda box: (box.left, box.bottom))
    return shapes


def place_transistor(sheet, device):
    parameters = {"w": microns(device.width), "l": microns(GATE_LENGTH), "ng": str(device.fingers)}
    kind = "nmos" if device.model == "sg13_lv_nmos" else "pmos"
    shapes = place(sheet, kind, parameters, db.Trans(device.x, device.y))

    # refuse a PCell that drew other columns or fingers than planned
    if shapes(row.METAL1) != [device.column(k) for k in range(device.fingers + 1)]:
        raise ReceiverError(f"{kind} {device.name} drew its Metal1 columns at {shapes(row.METAL1)}, not as planned")
    if shapes(row.GATPOLY) != [device.finger(k) for k in range(device.fingers)]:
        raise ReceiverError(f"{kind} {device.name} drew its fingers at {shapes(row.GATPOLY)}, not as planned")


def place_resistor(sheet, device):
    parameters = {"w": microns(device.width), "l": microns(device.length), "b": "0"}
    shapes = place(sheet, device.model, parameters, device.transformation)

    # refuse a PCell that drew other heads or another EXTBlock than planned
    heads = sorted(device.heads, key=lambda box: (box.left, box.bottom))
    if shapes(row.METAL1) != heads or shapes(row.EXTBLOCK) != [device.extent]:
        raise ReceiverError(f"{device.model} {device.name} drew heads {shapes(row.METAL1)} and EXTBlock "
                            f"{shapes(row.EXTBLOCK)}, not {heads} and {device.extent}")


def place_tie(sheet, device, box):
    shapes = place(sheet, device, {"w": microns(box.width()), "l": microns(box.height())}, db.Trans(box.left, box.bottom))
    if shapes(row.ACTIV) != [box]:
        raise ReceiverError(f"{device} drew Activ {shapes(row.ACTIV)}, not {box}")
    return shapes(row.METAL1)[0]


def column_strip(device, k, bottom=None, top=None, width=CONTACT):
    """A column's Metal1, stretched down to bottom and up to top where given, and widened to width."""
    column = device.column(k)
    centre = column.center().x
    low = column.bottom if bottom is None else min(bottom, column.bottom)
    high = column.top if top is None else max(top, column.top)
    return db.Box(centre - width // 2, low, centre + width // 2, high)


def draw(layout, receiver, variant):
    full = variant == "full"
    cell = layout.create_cell(CELLS[variant])
    sheet = Sheet(layout, cell)
    put = sheet.put
    width = receiver.width
    half_rail = row.RAIL_WIDTH // 2
    middle_vss = 2 * row.ROW_HEIGHT
    kept = {name for name in {*receiver.transistors, *receiver.resistors} if full or name not in PROTECTION}

    # draw the outline, and the top row's NWell band as the row template draws it
    put(row.PR_BOUNDARY, db.Box(0, 0, width, HEIGHT))
    put(row.NWELL, db.Box(-row.NWELL_SIDE_OVERHANG, middle_vss + row.NWELL_BOTTOM,
                          width + row.NWELL_SIDE_OVERHANG, middle_vss + row.NWELL_TOP))

    # place the devices and ties
    for name, device in receiver.transistors.items():
        if name in kept:
            place_transistor(sheet, device)
    for name, device in receiver.resistors.items():
        if name in kept:
            place_resistor(sheet, device)
    ntap_metal = place_tie(sheet, "ntap1", receiver.ntap)
    ptap_metal = place_tie(sheet, "ptap1", receiver.ptap)

    # draw and label the rails, the middle VDD rail only as stubs at the side edges
    rails = {"VSS": [db.Box(0, -half_rail, width, half_rail), db.Box(0, middle_vss - half_rail, width, middle_vss + half_rail)],
             "VDD": [db.Box(0, HEIGHT - half_rail, width, HEIGHT + half_rail)]}
    for left in (0, width - STUB):
        rails["VDD"].append(db.Box(left, row.ROW_HEIGHT - half_rail, left + STUB, row.ROW_HEIGHT + half_rail))
    for net, boxes in rails.items():
        for box in boxes:
            sheet.label((row.METAL1, row.METAL1_PIN, row.METAL1_TEXT), net, box)

    # join the VDD stubs to the top rail on Metal2
    for x in (RISER, width - RISER):
        sheet.via(x, row.ROW_HEIGHT, "x", "y")
        sheet.via(x, HEIGHT, "x", "y")
        put(row.METAL2, db.Box(x - TRACK // 2, row.ROW_HEIGHT - LANDING[1] // 2, x + TRACK // 2, HEIGHT + LANDING[1] // 2))

    # join the VSS rails between the rppd and the reverse rhigh
    series = receiver.resistors["XRSERIES"]
    link = (series.extent.right + receiver.resistors["XRREVERSE"].extent.left) // 2
    put(row.METAL1, db.Box(link - CONTACT // 2, 0, link + CONTACT // 2, middle_vss))

    # strap the ties to their rails
    put(row.METAL1, db.Box(ntap_metal.left, ntap_metal.bottom, ntap_metal.right, HEIGHT))
    put(row.METAL1, db.Box(ptap_metal.left, ptap_metal.bottom, ptap_metal.right, middle_vss))

    # put A on a pad over the rppd's bottom head
    head, gate_head = series.heads
    middle = head.center().y
    for x in (head.left + PAD // 2, head.right - PAD // 2):
        sheet.via(x, middle, "x", "x")
    sheet.label((row.METAL2, row.METAL2_PIN, row.METAL2_TEXT), "A", db.Box(head.left, middle - PAD // 2, head.right, middle + PAD // 2))

    # put VSSD on a pad over the sense rhigh's left head, which the bare receiver leaves unconnected
    centre = receiver.resistors["XRSENSE"].heads[0].center()
    if full:
        sheet.via(centre.x, centre.y, "y", "y")
    sheet.label((row.METAL2, row.METAL2_PIN, row.METAL2_TEXT), "VSSD",
                db.Box(centre.x - PAD // 2, centre.y - PAD // 2, centre.x + PAD // 2, centre.y + PAD // 2))

    draw_trigger(sheet, receiver, gate_head)
    if full:
        draw_clamps(sheet, receiver, gate_head)
        draw_divider(sheet, receiver)
        draw_bound(sheet, receiver)
    own_devices(layout, cell)
    return cell


def own_devices(layout, cell):
    """Give the PCell variants static copies named after the cell.

    A macro's GDS merges its leaves' cells by name, and the tap leaf's ntap1 and ptap1 are other
    sizes than these, so the block keeps no cell under a PCell's own name.
    """
    copies, counts = {}, {}
    for instance in cell.each_inst():
        proxy = instance.cell_index
        if proxy not in copies:
            base = layout.cell(proxy).basic_name()
            counts[base] = counts.get(base, 0) + 1
            copies[proxy] = layout.convert_cell_to_static(proxy)
            layout.rename_cell(copies[proxy], f"{cell.name}_{base}_{counts[base]}")
        instance.cell_index = copies[proxy]
    layout.cleanup()


def draw_trigger(sheet, receiver, gate_head):
    put = sheet.put
    t = receiver.transistors
    middle_vss = 2 * row.ROW_HEIGHT
    n_top, p_bottom = t["MN1"].box.top, t["MP1"].y
    channel, bars = receiver.channel, receiver.bars
    contact_y = (channel[0] + channel[1]) // 2

    # run the supply columns to their rails, MN3's VDD and MP3's VSS past the other row
    for name in ("MN1", "MNO"):
        for k in t[name].columns_on("VSS"):
            put(row.METAL1, column_strip(t[name], k, bottom=middle_vss))
    for name in ("MP1", "MPO"):
        for k in t[name].columns_on("VDD"):
            put(row.METAL1, column_strip(t[name], k, top=HEIGHT))
    put(row.METAL1, column_strip(t["MN3"], t["MN3"].columns_on("VDD")[0], top=HEIGHT))
    put(row.METAL1, column_strip(t["MP3"], t["MP3"].columns_on("VSS")[0], bottom=middle_vss))

    # bring GATE from the rppd's top head along the channel to a poly bar over the first two columns
    first, wide = t["MN1"], t["MP1B"]
    riser = gate_head.center().x - CONTACT // 2
    contact_x = first.column(0).center().x
    put(row.METAL1, db.Box(riser, gate_head.bottom, riser + CONTACT, channel[1]))
    put(row.METAL1, db.Box(riser, channel[0], contact_x + CONTACT_METAL // 2, channel[1]))
    put(row.GATPOLY, db.Box(first.x, bars[0], wide.finger(wide.fingers - 1).right, bars[1]))
    sheet.poly_contact(contact_x, contact_y)

    # take MID from MN1B and MP1B along the channel to a poly bar over the inverter and the feedback pair
    output, feedback = t["MNO"], t["MP3"]
    contact_x = output.column(0).center().x
    put(row.GATPOLY, db.Box(output.x, bars[0], feedback.finger(feedback.fingers - 1).right, bars[1]))
    sheet.poly_contact(contact_x, contact_y)
    start = t["MN1B"].column(t["MN1B"].columns_on("MID")[0]).left
    put(row.METAL1, db.Box(start, channel[0], contact_x + CONTACT_METAL // 2, channel[1]))
    for name in ("MN1B", "MP1B"):
        for k in t[name].columns_on("MID"):
            put(row.METAL1, column_strip(t[name], k, n_top, p_bottom))

    # join Y across the channel, and put its pin over the top of MPO's drain
    put(row.METAL1, column_strip(output, output.columns_on("Y")[0], n_top, p_bottom))
    drain = t["MPO"].column(t["MPO"].columns_on("Y")[0])
    via_y = drain.top - LANDING[1] // 2
    sheet.via(drain.center().x, via_y, "y", "y")
    x = drain.center().x
    sheet.label((row.METAL2, row.METAL2_PIN, row.METAL2_TEXT), "Y", db.Box(x - PAD // 2, via_y - TRACK // 2, x + PAD // 2, via_y - TRACK // 2 + PAD))

    # join the stack nodes on Metal2 tracks
    for net, names in (("STACK_N", ("MN1", "MN1B", "MN3")), ("STACK_P", ("MP1", "MP1B", "MP3"))):
        y = receiver.tracks[net]
        xs = []
        for name in names:
            for k in t[name].columns_on(net):
                x = t[name].column(k).center().x
                sheet.via(x, y, "y", "x")
                xs.append(x)
        put(row.METAL2, db.Box(min(xs) - LANDING[1] // 2, y - TRACK // 2, max(xs) + LANDING[1] // 2, y + TRACK // 2))


def draw_clamps(sheet, receiver, gate_head):
    put = sheet.put
    middle_vss = 2 * row.ROW_HEIGHT
    back, clamp = receiver.transistors["MREVERSE"], receiver.transistors["MCLAMP"]

    # widen the columns, run the sources up to the middle VSS rail and the drains to a Metal2 plate
    line = [(back, k) for k in range(back.fingers)] + [(clamp, k) for k in range(clamp.fingers + 1)]
    drains = []
    for device, k in line:
        if device.column_net(k) == "VSS":
            put(row.METAL1, column_strip(device, k, top=middle_vss, width=LANDING[0]))
        else:
            put(row.METAL1, column_strip(device, k, width=LANDING[0]))
            drains.append(device.column(k))
    bottom, top = drains[0].bottom, drains[0].top
    count = (top - bottom - 2 * VIA_END + VIA_SPACE) // (VIA + VIA_SPACE)
    first = bottom + (top - bottom - count * (VIA + VIA_SPACE) + VIA_SPACE) // 2 + VIA // 2
    for column in drains:
        for n in range(count):
            sheet.via(column.center().x, first + n * (VIA + VIA_SPACE), "y", "y")
    plate = db.Box(drains[0].center().x - LANDING[1] // 2, bottom, drains[-1].center().x + LANDING[1] // 2, middle_vss + ARM // 2)
    put(row.METAL2, plate)

    # take GATE from the plate over the rhigh's VSS head to the rppd's top head, as wide as the
    # clamp current wants and M2.e clear of the Schmitt trigger's tracks
    put(row.METAL2, db.Box(gate_head.left, middle_vss - ARM // 2, plate.left, middle_vss + ARM // 2))
    put(row.METAL2, db.Box(gate_head.left, middle_vss - ARM // 2, gate_head.right, gate_head.top))
    for x in (gate_head.left + PAD // 2, gate_head.right - PAD // 2):
        sheet.via(x, gate_head.center().y, "x", "x")

    # draw the gate bars under the clamps
    contacts = receiver.clamp_contacts
    for device in (back, clamp):
        centres = [device.finger(k).center().x for k in range(device.fingers)]
        put(row.GATPOLY, db.Box(centres[0] - BAR_OVERHANG, contacts[0] - POLY_ENCLOSURE,
                                centres[-1] + BAR_OVERHANG, contacts[1] + POLY_ENCLOSURE))
        put(row.METAL1, db.Box(centres[0] - CONTACT_METAL // 2, contacts[0], centres[-1] + CONTACT_METAL // 2, contacts[1]))
        for x in centres:
            put(row.CONT, db.Box(x - CONTACT // 2, contacts[0], x + CONTACT // 2, contacts[1]))


def draw_divider(sheet, receiver):
    put = sheet.put
    t, r = receiver.transistors, receiver.resistors
    middle_vss = 2 * row.ROW_HEIGHT
    back, clamp = t["MREVERSE"], t["MCLAMP"]
    contacts = receiver.clamp_contacts

    # take REVERSE_GATE from the reverse rhigh's bottom head, over the VSSD head, to MREVERSE's bar
    head = r["XRREVERSE"].heads[0]
    level = receiver.reverse_level
    riser = back.finger(0).center().x - CONTACT_METAL // 2
    put(row.METAL1, db.Box(head.left, head.bottom, head.right, level + TRACK))
    put(row.METAL1, db.Box(head.left, level, riser + TRACK, level + TRACK))
    put(row.METAL1, db.Box(riser, level, riser + TRACK, contacts[1]))

    # run CLAMP_GATE along a track from MCLAMP's bar past the sense and low rhigh heads to the bound
    strap = receiver.bound_straps[0]
    drop = clamp.finger(clamp.fingers - 1).center().x + CONTACT_METAL // 2
    put(row.METAL1, db.Box(drop - TRACK, strap, drop, contacts[1]))
    put(row.METAL1, db.Box(drop - TRACK, strap, t["MUP1"].finger(0).center().x, strap + CONTACT))
    low_head, vss_head = r["XRLOW"].heads
    put(row.METAL1, db.Box(low_head.left, strap, low_head.right, low_head.top))

    # drop the low rhigh's VSS head to the middle rail
    put(row.METAL1, db.Box(vss_head.left, middle_vss, vss_head.right, vss_head.top))


def draw_bound(sheet, receiver):
    put = sheet.put
    t = receiver.transistors
    middle_vss = 2 * row.ROW_HEIGHT
    up1, up2, down2, down1 = (t[name] for name in ("MUP1", "MUP2", "MDOWN2", "MDOWN1"))
    strap, up_strap, down_strap, vss_strap = receiver.bound_straps

    def bar(device, bottom):
        centres = [device.finger(k).center().x for k in range(device.fingers)]
        put(row.GATPOLY, db.Box(centres[0] - BAR_OVERHANG, bottom - POLY_ENCLOSURE,
                                centres[-1] + BAR_OVERHANG, bottom + CONTACT + POLY_ENCLOSURE))
        for x in centres:
            put(row.CONT, db.Box(x - CONTACT // 2, bottom, x + CONTACT // 2, bottom + CONTACT))
        put(row.METAL1, db.Box(centres[0] - CONTACT_METAL // 2, bottom, centres[-1] + CONTACT_METAL // 2, bottom + CONTACT))

    # put MUP1's gates and drain on the CLAMP_GATE track
    bar(up1, strap)
    for k in up1.columns_on("CLAMP_GATE"):
        put(row.METAL1, column_strip(up1, k, bottom=strap))

    # strap UP_MID and MUP2's gates over the lower pair, and drop MUP2's source to the bottom rail
    bar(up2, up_strap)
    put(row.METAL1, db.Box(up1.column(0).left, up_strap, up2.column(2).right, up_strap + CONTACT))
    for device in (up1, up2):
        for k in device.columns_on("UP_MID"):
            put(row.METAL1, column_strip(device, k, top=up_strap))
    for k in up2.columns_on("VSS"):
        put(row.METAL1, column_strip(up2, k, bottom=0))

    # strap DOWN_MID and MDOWN2's gates under the upper pair
    bar(down2, down_strap)
    put(row.METAL1, db.Box(down2.column(0).left, down_strap, down1.column(2).right, down_strap + CONTACT))
    for device in (down2, down1):
        for k in device.columns_on("DOWN_MID"):
            put(row.METAL1, column_strip(device, k, bottom=down_strap))

    # run MDOWN1's gates and drain up to the middle VSS rail
    bar(down1, vss_strap)
    for k in down1.columns_on("VSS"):
        put(row.METAL1, column_strip(down1, k, top=middle_vss))

    # join MUP1's drain to MDOWN2's source on Metal2
    k = up1.columns_on("CLAMP_GATE")[0]
    x = up1.column(k).center().x
    if down2.column(down2.columns_on("CLAMP_GATE")[0]).center().x != x:
        raise ReceiverError("the bound pairs' CLAMP_GATE columns are not one above the other")
    low_y, high_y = up1.box.center().y, down2.box.center().y
    sheet.via(x, low_y, "y", "y")
    sheet.via(x, high_y, "y", "y")
    put(row.METAL2, db.Box(x - TRACK // 2, low_y - LANDING[1] // 2, x + TRACK // 2, high_y + LANDING[1] // 2))


def write(path, variant="full", sites=None):
    if variant not in CELLS:
        raise ReceiverError(f"unknown variant {variant!r}; give variant=full or variant=bare")
    check_schematic(variant)
    receiver = plan(sites)
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    draw(layout, receiver, variant)

    # write without KLayout's context cell or dates, so the file is the same on every run
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.gds2_write_timestamps = False
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path), options)
    return receiver


def sites_given(variables):
    """The block's width in sites, passed with -rd sites=N."""
    text = variables.get("sites")
    if not text:
        return None
    if not str(text).isdigit():
        raise ReceiverError(f"sites={text} is not a whole number of sites")
    return int(text)


if __name__ == "__main__":
    chosen = globals().get("variant") or "full"
    name = CELLS.get(chosen, NAME)
    target = globals().get("output") or f"build/gds/{name}.gds"
    try:
        receiver = write(target, chosen, sites_given(globals()))
    except (ReceiverError, RuleError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"{name}: wrote {target}, {receiver.sites} sites by {ROWS} rows "
          f"({receiver.width / 1000:g} by {HEIGHT / 1000:g} um)")
