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
SELECTS = ("S0", "S0B", "S1", "S1B")

# Pin labels of nets whose name differs from their pin
LABELS = {}

# Router settings; the result depends on them, so they are fixed
ITERATIONS = 200
SEED = 1


def nand3(out, data, select0, select1, node):
    """Output column first, the data gate next to it, then the S0 and S1 gates and the supply."""
    return [Diffusion(out, out), Gate(data), Diffusion("VDD", node + "A", n_contact=False), Gate(select0),
            Diffusion(out, node + "B", n_contact=False), Gate(select1), Diffusion("VDD", "VSS")]


def columns():
    # select inverter for S0
    inverter = [Diffusion("VDD", "VSS"), Gate("S0"), Diffusion("S0B", "S0B")]

    # D0 and D1 share their supply column and the S1B gates beside it
    low = nand3("N0", "D0", "S0B", "S1B", "N0") + nand3("N1", "D1", "S0", "S1B", "N1")[::-1][1:]

    # output NAND4, N0 next to Y
    nand4 = [Diffusion("VDD", "Y"), Gate("N0"), Diffusion("Y", "NYA", n_contact=False), Gate("N1"),
             Diffusion("VDD", "NYB", n_contact=False), Gate("N2"), Diffusion("Y", "NYC", n_contact=False),
             Gate("N3"), Diffusion("VDD", "VSS")]

    # D3 and D2 around the S1 inverter in two fingers, whose gates join theirs
    high = (nand3("N2", "D2", "S0B", "S1", "N2")
            + [Gate("S1"), Diffusion("S1B", "S1B"), Gate("S1")]
            + nand3("N3", "D3", "S0", "S1", "N3")[::-1])[::-1]

    gap = [Break(), Break()]
    return inverter + gap + low + gap + nand4 + gap + high


def pins(placed):
    """Each input on its first gate's channel contact, Y on its first drain column."""
    return stick.channel_pins(placed, INPUTS, "Y")


def write(path):
    placed = columns()
    stick.draw_cell(path, NAME, SCHEMATIC, placed, pins(placed), LABELS, SELECTS, ITERATIONS, SEED)


if __name__ == "__main__":
    stick.main(NAME, globals().get("output") or f"build/gds/{NAME}.gds", columns, write)
