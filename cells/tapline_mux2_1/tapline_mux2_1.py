# NAND-based 2:1 multiplexer tapline_mux2_1
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from tapline import stick  # noqa: E402
from tapline.stick import Break, Diffusion, Gate  # noqa: E402

NAME = "tapline_mux2_1"
SCHEMATIC = ROOT / "cells" / NAME / f"{NAME}.cdl"
INPUTS = ("D0", "D1", "S")
SELECTS = ("S", "SB")

# Half-width output stacks hug the top of the NMOS band, next to the channel
HALF = (stick.N_ACTIV[1] - 480, stick.N_ACTIV[1])

# Pin labels of nets whose name differs from their pin
LABELS = {}

# Router settings; the result depends on them, so they are fixed
ITERATIONS = 200
SEED = 9


def nand2(out, data, select, node):
    """Output column first, the data gate next to it, then the select gate and the supply."""
    return [Diffusion(out, out), Gate(data), Diffusion("VDD", node, n_contact=False), Gate(select),
            Diffusion(out, "VSS")]


def columns():
    # select inverter
    inverter = [Diffusion("VDD", "VSS"), Gate("S"), Diffusion("SB", "SB")]

    # D0 on the left and D1 mirrored on the right, outputs facing the output gate
    low = nand2("N0", "D0", "SB", "N0A")[::-1]
    high = nand2("N1", "D1", "S", "N1A")

    # output NAND2, mirrored about its Y column: stack A runs from VSS to Y with N0 next to Y, stack B
    # from Y to VSS with N1 next to Y, and both PMOS sit over the middle, so N0 and N1 meet mirrored gates
    output = [Diffusion(None, "VSS", p_contact=False, n_activ=HALF), Gate("N1"),
              Diffusion("VDD", "NYA1", n_contact=False, n_activ=HALF), Gate("N0"), Diffusion("Y", "Y", n_activ=HALF),
              Gate("N1"), Diffusion("VDD", "NYB1", n_contact=False, n_activ=HALF), Gate("N0"),
              Diffusion(None, "VSS", p_contact=False, n_activ=HALF)]

    gap = [Break(), Break()]
    return inverter + gap + low + gap + output + gap + high


def pins(placed):
    """Each input on its first gate's channel contact, Y on its first drain column."""
    return stick.channel_pins(placed, INPUTS, "Y")


def write(path):
    placed = columns()
    stick.draw_cell(path, NAME, SCHEMATIC, placed, pins(placed), LABELS, SELECTS, ITERATIONS, SEED)


if __name__ == "__main__":
    stick.main(NAME, globals().get("output") or f"build/gds/{NAME}.gds", columns, write)
