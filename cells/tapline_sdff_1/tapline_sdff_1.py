# Select flip-flop tapline_sdff_1
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from tapline import stick  # noqa: E402
from tapline.stick import Break, Diffusion, Gate  # noqa: E402

NAME = "tapline_sdff_1"
SCHEMATIC = ROOT / "cells" / NAME / f"{NAME}.cdl"
INPUTS = ("CK", "D")

# Pin labels of nets whose name differs from their pin
LABELS = {}

# Router settings; the result depends on them, so they are fixed
ITERATIONS = 200
SEED = 1


def gate_pair(left, middle, right, first, second):
    """Two transmission gates into one latch node: the first gate column holds the input gate's PMOS
    and the feedback gate's NMOS, so each column carries one clock net from PMOS to NMOS.

    The latch node is split by a break, whose poly lets its PMOS and NMOS contacts meet under the
    wires that cross the pair.
    """
    return [Diffusion(left, right), Gate(first), Diffusion(middle, middle), Break(),
            Diffusion(middle, middle), Gate(second), Diffusion(right, left)]


def columns():
    # clock inverters, CK to CKB to CKI
    clock = [Diffusion("CKB", "CKB"), Gate("CK"), Diffusion("VDD", "VSS"), Gate("CKB"), Diffusion("CKI", "CKI")]

    # data inverter
    data = [Diffusion("VDD", "VSS"), Gate("D"), Diffusion("DB", "DB")]

    # master gates: DB in while CK is low, MF back while CK is high
    master = gate_pair("DB", "M1", "MF", "CKI", "CKB")

    # master inverters, M1 to M2 and M2 to MF
    master_loop = [Diffusion("MF", "MF"), Gate("M2"), Diffusion("VDD", "VSS"), Gate("M1"), Diffusion("M2", "M2")]

    # slave gates: M2 in while CK is high, SF back while CK is low
    slave = gate_pair("M2", "S1", "SF", "CKB", "CKI")

    # slave inverters and the output inverter in two fingers, sharing supply columns
    slave_loop = [Diffusion("SF", "SF"), Gate("S2"), Diffusion("VDD", "VSS"), Gate("S2"), Diffusion("Q", "Q"),
                  Gate("S2"), Diffusion("VDD", "VSS"), Gate("S1"), Diffusion("S2", "S2")]

    gap = [Break(), Break()]
    return clock + gap + data + gap + master + gap + master_loop + gap + slave + gap + slave_loop


def pins(placed):
    """Each input on its first gate's channel contact, Q on its first drain column."""
    return stick.channel_pins(placed, INPUTS, "Q")


def write(path):
    placed = columns()
    stick.draw_cell(path, NAME, SCHEMATIC, placed, pins(placed), LABELS, (), ITERATIONS, SEED, choose_contacts=True)


if __name__ == "__main__":
    stick.main(NAME, globals().get("output") or f"build/gds/{NAME}.gds", columns, write)
