# Stick drawing of routed leaves
import heapq
import random
import re
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from tapline import row
from tapline.finish import frame, well_label
from tapline.rules import RuleError, load_rules

# Columns sit on a 400 nm pitch, gates and diffusion contacts alternating
SLOT = 400
FIRST_SLOT = 360

# Metal1 levels, in nm: a lane under the NMOS contacts, VSS contacts, NMOS drains, the channel,
# PMOS drains, a free lane over the PMOS, VDD contacts
LEVELS = ("nb", "M", "A", "B", "E", "G", "F")
LEVEL_Y = {"nb": 610, "M": 950, "A": 1290, "B": 1750, "E": 2210, "G": 2550, "F": 2900}
CHANNEL = LEVELS.index("B")

# The NMOS starts pSD.j above the pSD strip that kit cells draw under the VSS rail, which leaves
# no room for a contact below the lowest Metal1 level, so VSS contacts sit one level up
N_ACTIV = (480, 1440)
P_ACTIV = (2060, 3050)
GATE_LENGTH = 130
ENDCAP = 180
CUT = 160
CUT_ENCLOSURE = 70
PAD_SIDE = 50
POLY_PAD = 300
POLY_SPACE = 180
CHANNEL_POLY = (1685, 1815)
POLY_WIRE = 130

# Pads one slot apart at levels closer than this would meet corner to corner within Gat.b
DIAGONAL_REACH = POLY_PAD + 150

# A narrow NMOS run spans part of the NMOS band and holds its contacts on the levels that fit.
# Gates may run on to poly contacts on levels that clear their Activ by Gat.d, below it and, where no
# PMOS is drawn, above the channel, so a net can reach its gates from both sides of another net's wire.
NARROW_MINIMUM = CUT + 2 * CUT_ENCLOSURE
POLY_TO_ACTIV = 70

# A static poly lane under the VDD rail, kept Gat.b from the gate end caps and Gat.d from the
# Activ strip that a kit cell in the row above draws under the rail
LANE = (3410, 3540)

# A second static poly lane under narrow NMOS runs whose gates end high enough, reached from the
# break columns at its ends only, because a poly pad beside such a run would come within Gat.d of its Activ
UNDER = (310, 440)

PIN = (260, 350)

SUPPLIES = ("VDD", "VSS")


class StickError(Exception):
    pass


@dataclass(frozen=True)
class Gate:
    net: str


@dataclass(frozen=True)
class Diffusion:
    p: str              # None where the column has no PMOS
    n: str              # None where the column has no NMOS
    p_contact: bool = True
    n_contact: bool = True
    n_activ: tuple = N_ACTIV    # NMOS Activ bottom and top, in nm


@dataclass(frozen=True)
class Break:
    pass


def slot_x(k):
    return FIRST_SLOT + k * SLOT


def fits(level, low, high):
    """Whether a contact on a Metal1 level lies inside Activ from low to high with its enclosure."""
    y = LEVEL_Y[level]
    return y - CUT // 2 - CUT_ENCLOSURE >= low and y + CUT // 2 + CUT_ENCLOSURE <= high


def n_levels(span=N_ACTIV):
    """NMOS levels whose contacts fit an Activ from span[0] to span[1], lowest first."""
    return [level for level in ("nb", "M", "A") if fits(level, *span)]


def contact_level(net, kind, span=N_ACTIV):
    if kind == "p":
        return LEVELS.index("F") if net == "VDD" else LEVELS.index("E")
    levels = n_levels(span)
    if not levels:
        raise StickError(f"an NMOS from {span[0]} to {span[1]} nm holds no contact")
    if net == "VSS":
        return LEVELS.index(levels[0])
    return LEVELS.index("A" if "A" in levels else levels[-1])


# Levels inside each Activ where a signal contact may sit when the router chooses
CONTACT_CHOICES = {"n": ("M", "A"), "p": ("E", "G", "F")}


def contact_choices(kind, span=N_ACTIV):
    names = CONTACT_CHOICES[kind]
    if kind == "n":
        names = [name for name in names if name in n_levels(span)]
    return [LEVELS.index(name) for name in names]


def check_rules(rules):
    """Refuse a grid that the kit's rule values do not allow."""
    def nm(name):
        return rules.dbu(name)

    problems = []
    ys = [LEVEL_Y[name] for name in LEVELS]
    for lower, upper in zip(ys, ys[1:]):
        if upper - lower < nm("M1.a") + nm("M1.b"):
            problems.append(f"Metal1 levels at {lower} and {upper} nm are closer than M1.a + M1.b")
    if CUT // 2 + PAD_SIDE + nm("M1.b") + nm("M1.a") // 2 > SLOT:
        problems.append("a contact pad and a wire one slot over break M1.b")
    if CUT != nm("Cnt.a"):
        problems.append(f"contacts are drawn {CUT} nm, not Cnt.a")
    if PAD_SIDE < nm("M1.c1"):
        problems.append("contact pads are narrower than M1.c1")
    if GATE_LENGTH < nm("Gat.a") or ENDCAP < nm("Gat.c"):
        problems.append("gates are shorter than Gat.a or their end caps than Gat.c")
    if SLOT - GATE_LENGTH // 2 - CUT // 2 < nm("Cnt.f"):
        problems.append("diffusion contacts come within Cnt.f of the gates")
    if LEVEL_Y["A"] + CUT // 2 + nm("Cnt.c") > N_ACTIV[1] or LEVEL_Y["M"] - CUT // 2 - nm("Cnt.c") < N_ACTIV[0]:
        problems.append("NMOS contacts fall outside the NMOS Activ with Cnt.c")
    if LEVEL_Y["E"] - CUT // 2 - nm("Cnt.c") < P_ACTIV[0] or LEVEL_Y["F"] + CUT // 2 + nm("Cnt.c") > P_ACTIV[1]:
        problems.append("PMOS contacts fall outside the PMOS Activ with Cnt.c")
    for kind, (low, high) in (("n", N_ACTIV), ("p", P_ACTIV)):
        for name in CONTACT_CHOICES[kind]:
            if LEVEL_Y[name] - CUT // 2 - nm("Cnt.c") < low or LEVEL_Y[name] + CUT // 2 + nm("Cnt.c") > high:
                problems.append(f"a contact at level {name} falls outside the {kind.upper()}MOS Activ with Cnt.c")
    if LEVEL_Y["B"] - CUT // 2 - N_ACTIV[1] < nm("Cnt.e") or P_ACTIV[0] - LEVEL_Y["B"] - CUT // 2 < nm("Cnt.e"):
        problems.append("channel contacts come within Cnt.e of the Activ")
    if N_ACTIV[1] > row.NWELL_BOTTOM - nm("NW.d") or P_ACTIV[0] < row.NWELL_BOTTOM + nm("NW.c"):
        problems.append("the Activ breaks NW.c or NW.d at the NWell band")
    if N_ACTIV[0] - row.PSD_RAIL_HALF_HEIGHT < nm("pSD.j") or row.PSD_BOTTOM - N_ACTIV[1] < nm("pSD.j"):
        problems.append("the NMOS gates come within pSD.j of the pSD")
    if LANE[0] - (P_ACTIV[1] + ENDCAP) < nm("Gat.b"):
        problems.append("the poly lane comes within Gat.b of the gate end caps")
    if POLY_SPACE < nm("Gat.b"):
        problems.append("poly pads of one net are joined only when closer than Gat.b")
    if SLOT - POLY_PAD // 2 - GATE_LENGTH // 2 < nm("Gat.b"):
        problems.append("a poly pad comes within Gat.b of the gate one slot over")
    if CUT_ENCLOSURE < nm("Cnt.c"):
        problems.append("Activ encloses contacts by less than Cnt.c")
    if POLY_TO_ACTIV < nm("Gat.d"):
        problems.append("pillar poly pads are kept less than Gat.d from Activ")
    if "A" not in n_levels((N_ACTIV[1] - NARROW_MINIMUM, N_ACTIV[1])):
        problems.append("the narrowest NMOS holds no contact on level A")
    if SLOT - CUT // 2 - CUT_ENCLOSURE - POLY_PAD // 2 < POLY_TO_ACTIV:
        problems.append("a pillar poly pad comes within Gat.d of the PMOS one slot over")
    if SLOT - CUT // 2 - CUT_ENCLOSURE - CUT // 2 < nm("Cnt.e"):
        problems.append("a pillar poly contact comes within Cnt.e of the PMOS one slot over")
    for lower, upper in zip(ys, ys[1:]):
        across, up = SLOT - POLY_PAD, upper - lower - POLY_PAD
        if upper - lower >= DIAGONAL_REACH and across > 0 and up > 0 and across ** 2 + up ** 2 < nm("Gat.b") ** 2:
            problems.append(f"poly pads at {lower} and {upper} nm one slot apart come within Gat.b")
    if LEVEL_Y["nb"] - POLY_PAD // 2 - UNDER[1] < 0:
        problems.append("the under lane overlaps the poly pads of the lowest level")
    if UNDER[1] - UNDER[0] < nm("Gat.a") or UNDER[0] - row.PSD_RAIL_HALF_HEIGHT < POLY_TO_ACTIV:
        problems.append("the under lane is narrower than Gat.a or too close to the rail's pSD")
    if problems:
        raise StickError("; ".join(problems))


# Schematic

DEVICE = re.compile(r"^M(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$", re.IGNORECASE)


def schematic_devices(cdl, cell):
    """Each MOS of a CDL subcircuit as (kind, gate, frozenset of source and drain, width in nm)."""
    text = Path(cdl).read_text()
    inside = False
    devices = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper() == ".SUBCKT":
            inside = len(words) > 1 and words[1] == cell
            continue
        if words and words[0].upper() == ".ENDS":
            inside = False
            continue
        if not inside or not line.strip() or line.startswith("*"):
            continue
        match = DEVICE.match(line.strip())
        if not match:
            raise StickError(f"{cdl}: cannot read the line {line.strip()!r}")
        _, drain, gate, source, _, model, rest = match.groups()
        kind = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}.get(model)
        if kind is None:
            raise StickError(f"{cdl}: unknown model {model}")
        width = re.search(r"\bw=([0-9.]+)(u|n)\b", rest)
        if not width:
            raise StickError(f"{cdl}: no width on {line.strip()!r}")
        value = float(width.group(1)) * (1000 if width.group(2) == "u" else 1)
        devices.append((kind, gate, frozenset((drain, source)), round(value)))
    if not devices:
        raise StickError(f"{cdl} has no devices in {cell}")
    return devices


def drawn_devices(columns, labels=None):
    """The MOS devices that a column list draws, in the form of schematic_devices, with nets renamed
    to the pins that labels puts on them."""
    labels = labels or {}

    def name(net):
        return labels.get(net, net)

    devices = []
    for k, column in enumerate(columns):
        if not isinstance(column, Gate):
            continue
        left, right = gate_sides(columns, k)
        if has_pmos(columns, k):
            devices.append(("p", name(column.net), frozenset((name(left.p), name(right.p))), P_ACTIV[1] - P_ACTIV[0]))
        if has_nmos(columns, k):
            bottom, top = gate_span(columns, k)
            devices.append(("n", name(column.net), frozenset((name(left.n), name(right.n))), top - bottom))
    return devices


def check_schematic(columns, cdl, cell, labels=None):
    drawn = Counter(drawn_devices(columns, labels))
    wanted = Counter(schematic_devices(cdl, cell))
    if drawn != wanted:
        missing = wanted - drawn
        extra = drawn - wanted
        raise StickError(f"the drawing of {cell} does not match {cdl}: "
                         f"missing {sorted(missing.elements(), key=str)}, extra {sorted(extra.elements(), key=str)}")


# Column facts

def gate_sides(columns, k):
    if k == 0 or k == len(columns) - 1:
        raise StickError(f"gate {columns[k].net} in column {k} has no diffusion on both sides")
    left, right = columns[k - 1], columns[k + 1]
    if not isinstance(left, Diffusion) or not isinstance(right, Diffusion):
        raise StickError(f"gate {columns[k].net} in column {k} needs diffusion columns on both sides")
    return left, right


def gate_span(columns, k):
    left, right = gate_sides(columns, k)
    if left.n_activ != right.n_activ:
        raise StickError(f"gate {columns[k].net} in column {k} sits between NMOS spans {left.n_activ} and {right.n_activ}")
    return left.n_activ


def has_pmos(columns, k):
    left, right = gate_sides(columns, k)
    return left.p is not None and right.p is not None


def has_nmos(columns, k):
    left, right = gate_sides(columns, k)
    return left.n is not None and right.n is not None


def runs(columns, present):
    """Maximal runs of columns for which present(k) holds, as (first, final)."""
    found = []
    start = None
    for k in range(len(columns) + 1):
        if k < len(columns) and present(k):
            if start is None:
                start = k
        elif start is not None:
            found.append((start, k - 1))
            start = None
    return found


def side_runs(columns, side):
    """Activ runs of one side, "n" or "p": diffusion columns that carry it and gates over it on both sides."""
    over = has_nmos if side == "n" else has_pmos

    def present(k):
        column = columns[k]
        if isinstance(column, Diffusion):
            return getattr(column, side) is not None
        return isinstance(column, Gate) and over(columns, k)
    return runs(columns, present)


def n_runs(columns):
    return side_runs(columns, "n")


def p_runs(columns):
    return side_runs(columns, "p")


def check_columns(columns):
    """Refuse Activ runs that do not start and end on diffusion, or that change their NMOS width."""
    for kind, found in (("NMOS", n_runs(columns)), ("PMOS", p_runs(columns))):
        for first, final in found:
            if not isinstance(columns[first], Diffusion) or not isinstance(columns[final], Diffusion):
                raise StickError(f"{kind} diffusion from column {first} to {final} must start and end on diffusion columns")
            if first == final:
                raise StickError(f"{kind} diffusion in column {first} belongs to no {kind} gate")
    for first, final in n_runs(columns):
        spans = {columns[k].n_activ for k in range(first, final + 1) if isinstance(columns[k], Diffusion)}
        if len(spans) > 1:
            raise StickError(f"NMOS from column {first} to {final} mixes spans {sorted(spans)}")
        bottom, top = spans.pop()
        if bottom < N_ACTIV[0] or top > N_ACTIV[1] or top - bottom < NARROW_MINIMUM:
            raise StickError(f"NMOS from column {first} to {final} spans {bottom} to {top} nm, outside the band "
                             f"{N_ACTIV[0]} to {N_ACTIV[1]} nm or narrower than {NARROW_MINIMUM} nm")
        contact_level("VSS", "n", (bottom, top))
    for k, column in enumerate(columns):
        if isinstance(column, Gate):
            if not has_nmos(columns, k) and not has_pmos(columns, k):
                raise StickError(f"gate {column.net} in column {k} is over no diffusion")
            if has_nmos(columns, k):
                gate_span(columns, k)


def pillar_levels(columns, k):
    """Levels where poly in column k may take a contact off the channel: every level in a break, and for a
    gate, those below its NMOS that clear the Activ and those over a missing PMOS."""
    column = columns[k]
    if isinstance(column, Break):
        return [level for level in range(len(LEVELS)) if level != CHANNEL]
    if not isinstance(column, Gate):
        return []
    bottom, top = gate_span(columns, k) if has_nmos(columns, k) else (CHANNEL_POLY[0], CHANNEL_POLY[0])
    clearance = POLY_PAD // 2 + POLY_TO_ACTIV
    levels = [LEVELS.index(name) for name in ("nb", "M", "A")
              if LEVEL_Y[name] + clearance <= bottom or LEVEL_Y[name] - clearance >= top]
    if not has_pmos(columns, k):
        levels += [LEVELS.index(name) for name in ("E", "G", "F")]
    return levels


def under_columns(columns):
    """Columns that the under lane may cross: narrow NMOS runs whose gates end at least Gat.b above it with
    no pillar below, and the break columns on either side of them."""
    found = set()
    for first, final in n_runs(columns):
        bottom = columns[first].n_activ[0]
        gates = [k for k in range(first, final + 1) if isinstance(columns[k], Gate) and has_nmos(columns, k)]
        if bottom - ENDCAP - POLY_SPACE < UNDER[1]:
            continue
        if any(level < CHANNEL and LEVEL_Y[LEVELS[level]] < bottom for k in gates for level in pillar_levels(columns, k)):
            continue
        found.update(range(first, final + 1))
        for start, step in ((first - 1, -1), (final + 1, 1)):
            k = start
            while 0 <= k < len(columns) and isinstance(columns[k], Break):
                found.add(k)
                k += step
    return found


@dataclass(frozen=True)
class Facts:
    """Per-column figures that routing asks for often."""
    pillars: dict        # column -> levels of its poly pillar
    n_choices: dict      # column -> NMOS contact levels
    under: frozenset = frozenset()    # columns the under lane may cross


def column_facts(columns):
    check_columns(columns)
    pillars = {k: tuple(pillar_levels(columns, k)) for k in range(len(columns))}
    n_choices = {k: tuple(contact_choices("n", column.n_activ)) if column.n is not None else ()
                 for k, column in enumerate(columns) if isinstance(column, Diffusion)}
    return Facts(pillars, n_choices, frozenset(under_columns(columns)))


# Routing graph

def nodes_of(columns, facts=None):
    """Every routing node: Metal1 at each level, channel poly, pillar poly and the lane."""
    facts = facts or column_facts(columns)
    found = []
    for k, column in enumerate(columns):
        found += [("m", k, level) for level in range(len(LEVELS))]
        found.append(("c", k))
        found.append(("t", k))
        found += [("v", k, level) for level in facts.pillars[k]]
        if k in facts.under:
            found.append(("u", k))
    return found


def poly_chain(k, level):
    return ("c", k) if level == CHANNEL else ("v", k, level)


def pillar_steps(levels, level):
    """The pillar levels next to level, below and above, with the channel among them."""
    chain = sorted(set(levels) | {CHANNEL})
    position = chain.index(level)
    return [chain[index] for index in (position - 1, position + 1) if 0 <= index < len(chain)]


def neighbours(columns, node, contacts=frozenset(), facts=None):
    """(node, kind) pairs one step away; kind is metal, poly, lane, via or contact.

    contacts holds the diffusion nodes ("d", column, side) whose contact level the router chooses.
    """
    facts = facts or column_facts(columns)
    count = len(columns)
    kind = node[0]
    k = node[1]
    found = []

    def choices(side):
        return facts.n_choices[k] if side == "n" else contact_choices("p")

    if kind == "d":
        return [(("m", k, level), "contact") for level in choices(node[2])]
    if kind == "m":
        level = node[2]
        for side in ("n", "p"):
            if ("d", k, side) in contacts and level in choices(side):
                found.append((("d", k, side), "contact"))
        for step in (-1, 1):
            if 0 <= k + step < count:
                found.append((("m", k + step, level), "metal"))
            if 0 <= level + step < len(LEVELS):
                found.append((("m", k, level + step), "metal"))
        if level == CHANNEL:
            found.append((("c", k), "via"))
        elif level in facts.pillars[k]:
            found.append((("v", k, level), "via"))
    elif kind == "c":
        for step in (-1, 1):
            if 0 <= k + step < count:
                found.append((("c", k + step), "poly"))
        found.append((("m", k, CHANNEL), "via"))
        if isinstance(columns[k], Gate):
            found.append((("t", k), "poly"))
        if facts.pillars[k]:
            found += [(("v", k, level), "poly") for level in pillar_steps(facts.pillars[k], CHANNEL)]
    elif kind == "v":
        level = node[2]
        found += [(poly_chain(k, following), "poly") for following in pillar_steps(facts.pillars[k], level)]
        found.append((("m", k, level), "via"))
        if level == len(LEVELS) - 1 and isinstance(columns[k], Break):
            found.append((("t", k), "poly"))
        if level == 0 and isinstance(columns[k], Break) and k in facts.under:
            found.append((("u", k), "poly"))
    elif kind == "u":
        for step in (-1, 1):
            if k + step in facts.under:
                found.append((("u", k + step), "under"))
        if isinstance(columns[k], Break):
            found.append((("v", k, 0), "poly"))
    elif kind == "t":
        for step in (-1, 1):
            if 0 <= k + step < count:
                found.append((("t", k + step), "lane"))
        if isinstance(columns[k], Gate):
            found.append((("c", k), "poly"))
        if isinstance(columns[k], Break):
            found.append((("v", k, len(LEVELS) - 1), "poly"))
    return found


def pad_zones(node):
    """Resources that a contact pad at node claims, so that pads of two nets never sit side by side."""
    if node[0] == "m":
        return [("metal pad", node[2], node[1] - 1), ("metal pad", node[2], node[1])]
    level = CHANNEL if node[0] == "c" else node[2]
    zones = [("poly pad", level, node[1] - 1), ("poly pad", level, node[1])]

    # A poly pad also claims the levels next to its own, whose pads one column over would come
    # within Gat.b of it corner to corner where the levels are closer than the pad and Gat.b
    if node[0] == "v":
        for other in (level - 1, level + 1):
            if 0 <= other < len(LEVELS) and other != CHANNEL and abs(LEVEL_Y[LEVELS[other]] - LEVEL_Y[LEVELS[level]]) < DIAGONAL_REACH:
                zones += [("poly pad", other, node[1] - 1), ("poly pad", other, node[1])]
    return zones


def break_zones(node):
    """Resources that poly in a break column claims against another net's poly one level over."""
    if node[0] == "u":
        return [("break", node[1], -1)]
    if node[0] == "v" or node[0] == "c":
        level = CHANNEL if node[0] == "c" else node[2]
        return [("break", node[1], level - 1), ("break", node[1], level)]
    return []


@dataclass
class Problem:
    columns: list
    fixed: dict          # node -> net for contacts and gates
    terminals: dict      # net -> list of nodes
    static: set          # nets allowed on poly lanes
    contacts: frozenset = frozenset()   # diffusion nodes whose contact level the router chooses
    facts: Facts = None


def problem(columns, pins, static, choose_contacts=False):
    """The routing task; with choose_contacts, each signal contact may sit at any level of
    CONTACT_CHOICES, and the route decides."""
    facts = column_facts(columns)
    fixed = {}
    terminals = defaultdict(list)
    contacts = set()
    for k, column in enumerate(columns):
        if isinstance(column, Gate):
            fixed[("c", k)] = column.net
            terminals[column.net].append(("c", k))
            for level in facts.pillars[k]:
                fixed[("v", k, level)] = column.net
        elif isinstance(column, Diffusion):
            for kind, net, contacted in (("p", column.p, column.p_contact), ("n", column.n, column.n_contact)):
                if not contacted or net is None:
                    continue
                if choose_contacts and net not in SUPPLIES:
                    node = ("d", k, kind)
                    contacts.add(node)
                    fixed[node] = net
                    terminals[net].append(node)
                    continue
                node = ("m", k, contact_level(net, kind, column.n_activ))
                fixed[node] = net
                terminals[net].append(node)
                if net == "VSS":
                    for level in range(node[2]):
                        fixed[("m", k, level)] = net
    for net, node in pins.items():
        if node in fixed and fixed[node] != net:
            raise StickError(f"pin {net} at {node} sits on {fixed[node]}")
        fixed[node] = net
        if node not in terminals[net]:
            terminals[net].append(node)
    for net in SUPPLIES:
        terminals.pop(net, None)
    for net, nodes in terminals.items():
        if len(nodes) < 2:
            raise StickError(f"net {net} has one terminal, at {nodes[0]}, and nothing to connect")
    return Problem(columns, fixed, dict(terminals), set(static), frozenset(contacts), facts)


# Negotiated congestion routing

STEP_COST = {"metal": 1.0, "via": 3.0, "poly": 2.0, "lane": 1.5, "under": 1.5, "contact": 0.5}
DATA_POLY_COST = 8.0
PRESSURE_GROWTH = 1.2
LANE_PENALTY = 4.0
HISTORY_STEP = 1.0


def route(task, iterations=60, verbose=False, seed=1, pressure_growth=PRESSURE_GROWTH, history_step=HISTORY_STEP,
          data_poly_cost=DATA_POLY_COST, lanes=None):
    """Route every net of task; returns net -> set of used edges (pairs of nodes).

    lanes maps a net to (first column, last column, level): between those columns its horizontal Metal1
    costs LANE_PENALTY times more on any other level, which steers crowded nets onto planned tracks.
    """
    lanes = lanes or {}
    facts = task.facts or column_facts(task.columns)
    history = defaultdict(float)
    usage = defaultdict(set)      # resource -> nets
    routes = {net: set() for net in task.terminals}

    def resources(edge):
        a, b = edge
        found = [a, b]
        for end in (a, b):
            found += break_zones(end)
        if a[0] == "m" and b[0] != "m" or b[0] == "m" and a[0] != "m":
            metal, other = (a, b) if a[0] == "m" else (b, a)
            found += pad_zones(metal)
            if other[0] != "d":
                found += pad_zones(other)
        return found

    def claim(net, edges, sign):
        for edge in edges:
            for resource in resources(edge):
                if sign > 0:
                    usage[resource].add(net)
                else:
                    usage[resource].discard(net)

    # Fixed contacts, gates and pins hold their nodes and pad zones for good
    hard = {}
    for node, net in task.fixed.items():
        usage[node].add(net)
        hard[node] = net
        if node[0] == "m":
            for zone in pad_zones(node):
                usage[zone].add(net)
                hard[zone] = net

    def step_cost(net, a, b, kind, pressure):
        owner = task.fixed.get(b)
        if owner is not None and owner != net:
            return None

        # Keep data off the lane, and off poly where Metal1 will do
        if kind in ("poly", "lane", "under") and net not in task.static:
            if kind in ("lane", "under"):
                return None
            base = data_poly_cost
        else:
            base = STEP_COST[kind]
        penalty = 0.0
        for resource in resources((a, b)):
            if hard.get(resource, net) != net:
                return None
            others = usage[resource] - {net}
            if others:
                penalty += pressure * len(others)
            penalty += history[resource]
        if net in lanes and kind == "metal" and a[2] == b[2]:
            first, last, level = lanes[net]
            if first <= min(a[1], b[1]) and max(a[1], b[1]) <= last and a[2] != level:
                base *= LANE_PENALTY
        return base * (1.0 + penalty)

    def connect(net, tree, target, pressure):
        best = {node: 0.0 for node in tree}
        previous = {}
        queue = [(0.0, node) for node in tree]
        heapq.heapify(queue)
        while queue:
            cost, node = heapq.heappop(queue)
            if node == target:
                break
            if cost > best.get(node, float("inf")):
                continue
            for following, kind in neighbours(task.columns, node, task.contacts, facts):
                step = step_cost(net, node, following, kind, pressure)
                if step is None:
                    continue
                total = cost + step
                if total < best.get(following, float("inf")):
                    best[following] = total
                    previous[following] = node
                    heapq.heappush(queue, (total, following))
        if target not in best:
            return None
        path = []
        node = target
        while node not in tree:
            path.append((previous[node], node))
            node = previous[node]
        return path

    order = sorted(task.terminals, key=lambda net: (-len(task.terminals[net]), net))
    shuffle = random.Random(seed)
    pressure = 0.5
    for iteration in range(iterations):
        if iteration:
            shuffle.shuffle(order)
        for net in order:
            claim(net, routes[net], -1)
            edges = set()
            terminals = task.terminals[net]
            tree = {terminals[0]}
            for target in sorted(terminals[1:], key=lambda node: (node[1], str(node))):
                if target in tree:
                    continue
                path = connect(net, tree, target, pressure)
                if path is None:
                    raise StickError(f"net {net} cannot reach {target}")
                for edge in path:
                    edges.add(edge)
                    tree.update(edge)
            routes[net] = edges
            claim(net, edges, 1)

        # Count shared resources
        shared = [resource for resource, nets in usage.items() if len(nets) > 1]
        if not shared:
            if verbose:
                print(f"stick: routed {len(routes)} nets in {iteration + 1} iterations", flush=True)
            return routes
        for resource in shared:
            history[resource] += history_step
        pressure *= pressure_growth
    details = ", ".join(f"{resource} by {' and '.join(sorted(usage[resource]))}" for resource in sorted(shared, key=str)[:4])
    error = StickError(f"routing did not settle in {iterations} iterations: {len(shared)} resources shared, {details}")
    error.routes = routes
    raise error


# Drawing

def box(x1, y1, x2, y2):
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def node_point(node):
    kind, k = node[0], node[1]
    x = slot_x(k)
    if kind == "m" or kind == "v":
        return x, LEVEL_Y[LEVELS[node[2]]]
    if kind == "c":
        return x, (CHANNEL_POLY[0] + CHANNEL_POLY[1]) // 2
    if kind == "u":
        return x, (UNDER[0] + UNDER[1]) // 2
    return x, (LANE[0] + LANE[1]) // 2


def draw(layout, name, columns, routes, pins, labels):
    """Draw the placed and routed stick diagram as a row cell on the kit's layers."""
    last = len(columns) - 1
    width = row.sites(slot_x(last) + FIRST_SLOT) * row.SITE_WIDTH
    shared = frame(width)
    cell = layout.create_cell(name)
    regions = defaultdict(db.Region)

    # Activ runs, ending on diffusion columns
    check_columns(columns)
    spans = [(first, final, columns[first].n_activ) for first, final in n_runs(columns)]
    spans += [(first, final, P_ACTIV) for first, final in p_runs(columns)]
    for first, final, (bottom, top) in spans:
        left = slot_x(first) - CUT // 2 - CUT_ENCLOSURE
        right = slot_x(final) + CUT // 2 + CUT_ENCLOSURE
        regions[row.ACTIV].insert(box(left, bottom, right, top))

    # Gates, tapped up to the lane where the route asks
    taps = {edge_end[1] for edges in routes.values() for edge in edges for edge_end in edge
            if edge_end[0] == "t" and any(other[0] == "c" for other in edge)}
    for k, column in enumerate(columns):
        x = slot_x(k)
        if isinstance(column, Gate):
            top = P_ACTIV[1] + ENDCAP if has_pmos(columns, k) else CHANNEL_POLY[1]
            if k in taps:
                top = LANE[1]
            bottom = gate_span(columns, k)[0] - ENDCAP if has_nmos(columns, k) else CHANNEL_POLY[0]
            regions[row.GATPOLY].insert(box(x - GATE_LENGTH // 2, bottom, x + GATE_LENGTH // 2, top))

    # Diffusion contacts and supply straps, at the levels that the route chose where it did
    chosen = defaultdict(set)
    for edges in routes.values():
        for a, b in edges:
            if {a[0], b[0]} == {"d", "m"}:
                diffusion, metal = (a, b) if a[0] == "d" else (b, a)
                chosen[diffusion[1:]].add(metal[2])
    for k, column in enumerate(columns):
        if not isinstance(column, Diffusion):
            continue
        x = slot_x(k)
        for kind, net, contacted in (("p", column.p, column.p_contact), ("n", column.n, column.n_contact)):
            if not contacted or net is None:
                continue
            for level in sorted(chosen.get((k, kind)) or [contact_level(net, kind, column.n_activ)]):
                y = LEVEL_Y[LEVELS[level]]
                regions[row.CONT].insert(box(x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2))
                regions[row.METAL1].insert(box(x - CUT // 2 - PAD_SIDE, y - CUT // 2, x + CUT // 2 + PAD_SIDE, y + CUT // 2))
            if net == "VDD":
                regions[row.METAL1].insert(box(x - CUT // 2 - PAD_SIDE, y - CUT // 2, x + CUT // 2 + PAD_SIDE, row.ROW_HEIGHT))
            if net == "VSS":
                regions[row.METAL1].insert(box(x - CUT // 2 - PAD_SIDE, 0, x + CUT // 2 + PAD_SIDE, y + CUT // 2))

    # Routed wires, poly and contacts
    half = 80
    pads = defaultdict(set)
    for net, edges in routes.items():
        for a, b in edges:
            (xa, ya), (xb, yb) = node_point(a), node_point(b)
            kinds = {a[0], b[0]}
            if "d" in kinds:
                continue
            if kinds == {"m"}:
                regions[row.METAL1].insert(box(min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half))
            elif "m" in kinds:
                metal = a if a[0] == "m" else b
                x, y = node_point(metal)
                regions[row.CONT].insert(box(x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2))
                regions[row.METAL1].insert(box(x - CUT // 2 - PAD_SIDE, y - half, x + CUT // 2 + PAD_SIDE, y + half))
                regions[row.GATPOLY].insert(box(x - POLY_PAD // 2, y - POLY_PAD // 2, x + POLY_PAD // 2, y + POLY_PAD // 2))
                pads[net].add((x, y))
            elif kinds == {"u"}:
                regions[row.GATPOLY].insert(box(min(xa, xb) - POLY_WIRE // 2, UNDER[0], max(xa, xb) + POLY_WIRE // 2, UNDER[1]))
            elif kinds == {"u", "v"}:
                # Widen the drop to the pad's width, because the lane and the pad above it would leave a
                # notch narrower than Gat.b on each side of a thin drop
                regions[row.GATPOLY].insert(box(xa - POLY_PAD // 2, UNDER[0], xa + POLY_PAD // 2, max(ya, yb)))
            elif kinds == {"t"}:
                regions[row.GATPOLY].insert(box(min(xa, xb) - POLY_WIRE // 2, LANE[0], max(xa, xb) + POLY_WIRE // 2, LANE[1]))
            elif kinds == {"c"}:
                regions[row.GATPOLY].insert(box(min(xa, xb) - POLY_WIRE // 2, CHANNEL_POLY[0],
                                                max(xa, xb) + POLY_WIRE // 2, CHANNEL_POLY[1]))
            else:
                low = min(ya, yb) - POLY_WIRE // 2
                high = max(ya, yb) + POLY_WIRE // 2
                if "t" in kinds:
                    high = LANE[1]
                if "c" in kinds:
                    low = min(low, CHANNEL_POLY[0])
                    high = max(high, CHANNEL_POLY[1]) if "t" not in kinds else high
                regions[row.GATPOLY].insert(box(xa - POLY_WIRE // 2, low, xa + POLY_WIRE // 2, high))

    # Join poly pads of one net that sit closer than Gat.b in a row or a column
    for net, points in pads.items():
        for (x1, y1) in points:
            for (x2, y2) in points:
                if (x1, y1) >= (x2, y2) or (x1 != x2 and y1 != y2):
                    continue
                if abs(x1 - x2) + abs(y1 - y2) < POLY_PAD + POLY_SPACE:
                    regions[row.GATPOLY].insert(box(min(x1, x2) - POLY_PAD // 2, min(y1, y2) - POLY_PAD // 2,
                                                    max(x1, x2) + POLY_PAD // 2, max(y1, y2) + POLY_PAD // 2))

    # Pin pads and labels
    text_layer = cell.shapes(layout.layer(*row.METAL1_TEXT))
    pin_region = db.Region()
    for net, node in pins.items():
        x, y = node_point(node)
        pad = box(x - PIN[0] // 2, y - PIN[1] // 2, x + PIN[0] // 2, y + PIN[1] // 2)
        regions[row.METAL1].insert(pad)
    metal1 = (regions[row.METAL1] + db.Region(shared["rails"]["VDD"]) + db.Region(shared["rails"]["VSS"])).merged()
    for net, node in pins.items():
        x, y = node_point(node)
        pin_region += metal1.interacting(db.Region(box(x - 1, y - 1, x + 1, y + 1)))
        text_layer.insert(db.Text(labels.get(net, net), x, y))
    for net in SUPPLIES:
        rail = shared["rails"][net]
        pin_region.insert(rail)
        text_layer.insert(db.Text(net, rail.center().x, rail.center().y))
    regions[row.METAL1_PIN] = pin_region.merged()
    regions[row.METAL1] = metal1

    # Frame
    regions[row.NWELL].insert(shared["nwell"])
    regions[row.PSD].insert(shared["psd"])
    regions[row.PSD].insert(shared["psd_rail"])
    regions[row.PR_BOUNDARY].insert(shared["outline"])
    for layer, region in regions.items():
        cell.shapes(layout.layer(*layer)).insert(region.merged())
    cell.shapes(layout.layer(*row.NWELL)).insert(well_label(width))
    return cell


def write(path, name, columns, routes, pins, labels=None):
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout, name, columns, routes, pins, labels or {})
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.gds2_write_timestamps = False
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path), options)


def text_map(columns, routes):
    """A text picture of the routed grid, one line for each level, for reading a failed route."""
    owner = defaultdict(set)
    for net, edges in routes.items():
        for edge in edges:
            for node in edge:
                owner[node].add(net)
    lines = []
    for name, nodes in ([("lane", [("t", k) for k in range(len(columns))])] +
                        [(level, [("m", k, LEVELS.index(level)) for k in range(len(columns))]) for level in reversed(LEVELS)] +
                        [("poly", [("c", k) for k in range(len(columns))])]):
        cells = []
        for node in nodes:
            nets = owner.get(node, set())
            cells.append("/".join(sorted(nets))[:5].ljust(5) if nets else "  .  ")
        lines.append(f"{name:>4} " + " ".join(cells))
    heads = []
    for column in columns:
        label = column.net if isinstance(column, Gate) else ("|" if isinstance(column, Break) else f"{(column.p or '-')[:2]}{(column.n or '-')[:2]}")
        heads.append(label[:5].ljust(5))
    lines.append("     " + " ".join(heads))
    return "\n".join(lines)


# Drawing scripts

def channel_pins(columns, inputs, output):
    """Metal1 pin pads on the channel level: each input on its first gate's contact, the output on the first
    diffusion column whose PMOS carries it."""
    found = {}
    for k, column in enumerate(columns):
        if isinstance(column, Gate) and column.net in inputs and column.net not in found:
            found[column.net] = ("m", k, CHANNEL)
    for k, column in enumerate(columns):
        if isinstance(column, Diffusion) and column.p == output:
            found[output] = ("m", k, CHANNEL)
            break
    return found


def draw_cell(path, name, schematic, columns, pins, labels, static, iterations, seed, choose_contacts=False, lanes=None):
    """Check the grid and the columns, route them and write the cell."""
    check_rules(load_rules())
    check_schematic(columns, schematic, name, labels)
    task = problem(columns, pins, static, choose_contacts)
    routes = route(task, iterations=iterations, seed=seed, verbose=True, lanes=lanes)
    write(path, name, columns, routes, pins, labels)


def main(name, target, columns_of, draw):
    """Run a drawing script's draw(target), and print the routed grid where routing fails."""
    try:
        draw(target)
    except (StickError, RuleError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        routes = getattr(error, "routes", None)
        if routes:
            print(text_map(columns_of(), routes), file=sys.stderr)
        sys.exit(1)
    print(f"{name}: wrote {target}")
