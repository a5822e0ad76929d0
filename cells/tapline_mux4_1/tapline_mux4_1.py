# NAND-based 4:1 multiplexer tapline_mux4_1
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from tapline import stick  # noqa: E402
from tapline.stick import Break, Diffusion, Gate  # noqa: E402

NAME = "tapline_mux4_1"
SCHEMATIC = ROOT / "cells" / NAME / f"{NAME}.cdl"
INPUTS = ("D0", "D1", "D2", "D3", "S0", "S1")
SELECTS = ("S0", "S0BL", "S0BR", "S1", "S1B")

# Output NAND4 stacks, from Y, and whether each is drawn with Y on its left
STACKS = (("A", ("N3", "N1", "N0", "N2"), False), ("B", ("N1", "N0", "N2", "N3"), True),
          ("C", ("N2", "N3", "N1", "N0"), False), ("D", ("N0", "N2", "N3", "N1"), True))

# The stacks are 0.30 um, the narrowest Activ that holds a contact, centred on the VSS contact level, so
# level A runs free over them and the under lane fits below their gates
STACK_ACTIV = (800, 1100)

# Planned Metal1 levels over the stacks; without them the router did not settle
LANES = {"N0": "F", "N1": "E", "N2": "G", "N3": "B", "Y": "A"}

# Pin labels of nets whose name differs from their pin
LABELS = {}

# Router settings; the result depends on them, so they are fixed
ITERATIONS = 400
SEED = 1


def nand3(out, data, select0, select1, node):
    """Output column first, the data gate next to it, then the S0 and S1 gates and the supply."""
    return [Diffusion(out, out), Gate(data), Diffusion("VDD", node + "A", n_contact=False), Gate(select0),
            Diffusion(out, node + "B", n_contact=False), Gate(select1), Diffusion("VDD", "VSS")]


def stacks():
    """The NMOS stacks in one run, each sharing its ends with its neighbours."""
    placed = []
    for name, order, y_left in STACKS:
        nodes = ["Y"] + [f"NY{name}{position}" for position in (1, 2, 3)] + ["VSS"]
        gates = list(order)
        if not y_left:
            nodes, gates = nodes[::-1], gates[::-1]
        part = []
        for node, gate in zip(nodes, gates):
            part += [Diffusion(None, node, p_contact=False, n_contact=node in ("Y", "VSS"), n_activ=STACK_ACTIV),
                     Gate(gate)]
        part.append(Diffusion(None, nodes[-1], p_contact=False, n_contact=True, n_activ=STACK_ACTIV))
        placed += part if not placed else part[1:]
    return placed


def pull_up(first, second):
    """Two NAND4 PMOS without NMOS, Y on both ends."""
    return [Diffusion("Y", None), Gate(first), Diffusion("VDD", None), Gate(second), Diffusion("Y", None)]


def columns():
    gap = [Break(), Break()]

    # Left S0 inverter outside the cell's mirrored middle, so each side makes its own S0B
    left_inverter = [Diffusion("VDD", "VSS"), Gate("S0"), Diffusion("S0BL", "S0BL")]

    # D0 and D1 around the S1 inverter in two fingers, outputs at the outer ends
    low = (nand3("N0", "D0", "S0BL", "S1B", "N0") + [Gate("S1"), Diffusion("S1B", "S1B"), Gate("S1")]
           + nand3("N1", "D1", "S0", "S1B", "N1")[::-1])

    # D2 and D3 around the right S0 inverter in two fingers, the mirror image of the left pair
    high = (nand3("N2", "D2", "S0BR", "S1", "N2") + [Gate("S0"), Diffusion("S0BR", "S0BR"), Gate("S0")]
            + nand3("N3", "D3", "S0", "S1", "N3")[::-1])

    return (left_inverter + gap + low + gap + pull_up("N0", "N1") + gap + stacks() + gap
            + pull_up("N2", "N3") + gap + high)


def lanes(placed):
    """Each planned net's level over the stacks, the only columns without PMOS, as the router takes it."""
    stack_columns = [k for k, column in enumerate(placed) if isinstance(column, Diffusion) and column.p is None]
    return {net: (stack_columns[0], stack_columns[-1], stick.LEVELS.index(level)) for net, level in LANES.items()}


def pins(placed):
    """Each input on its first gate's channel contact, Y on its first drain column."""
    return stick.channel_pins(placed, INPUTS, "Y")


def write(path):
    placed = columns()
    stick.draw_cell(path, NAME, SCHEMATIC, placed, pins(placed), LABELS, SELECTS, ITERATIONS, SEED,
                    lanes=lanes(placed))


if __name__ == "__main__":
    stick.main(NAME, globals().get("output") or f"build/gds/{NAME}.gds", columns, write)
