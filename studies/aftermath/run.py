#!/usr/bin/env python3
# Aftermath study
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from tapline.characterise import KIT, read_corners, run_deck, schematic_spice  # noqa: E402
from tapline.crossing import (FIXED_PROBES, Oxides, case_name, case_peaks, crossing_deck, kit_models,  # noqa: E402
                              match_roles, read_devices, read_peaks, receiver_nodes)

HERE = Path(__file__).resolve().parent
CELL = "tapline_rx_1"
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Receivers: the drawn schematic, and the same with a PMOS diode of each width from the gate node to VDD
VARIANTS = {"drawn": (ROOT / "cells" / CELL / f"{CELL}.cdl", None),
            "diode_1u": (HERE / "receiver_diode.cdl", "1u"),
            "diode_4u": (HERE / "receiver_diode.cdl", "4u")}

# Cases: the worst level of both polarities, both rises and both driver states
LEVEL = 2000
POLARITIES = (-1, 1)
RISES_NS = (2, 10)
DRIVERS = ("low", "high")


def header(folder, corner, width):
    """Kit models of one corner, as signoff writes them, and the diode's width."""
    path = folder / "header.spice"
    path.write_text(kit_models(corner) + f".param diode_width={width or '1u'}\n")
    return path


def run(job):
    """One deck, and the worst oxide of its case with the moment that set it."""
    variant, corner, rise_ns, driver, polarity, folder = job
    schematic, width = VARIANTS[variant]
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(schematic_spice(schematic.read_text()))
    devices = read_devices(netlist.read_text(), CELL, str(netlist))
    named = read_devices(schematic.read_text(), CELL, str(schematic))
    oxides = Oxides.of(devices, match_roles(devices, named, str(netlist)),
                       receiver_nodes(netlist.read_text(), CELL, str(netlist)))
    deck = crossing_deck(CELL, netlist, header(folder, corner, width), STDCELL, rise_ns, driver, oxides,
                         levels=(LEVEL,), polarities=(polarity,))
    output = run_deck(folder / "run", deck)
    case = case_name(LEVEL, polarity)
    found = read_peaks(output, {case}, len(oxides.pairs) + FIXED_PROBES, str(folder))
    peaks = case_peaks(found, case, oxides, str(folder))
    quantity = max(peaks.oxides, key=lambda name: abs(peaks.oxides[name]))
    return quantity, peaks.oxides[quantity], quantity in peaks.late



def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "studies" / "aftermath").resolve()
    corners = read_corners(ROOT / "signoff" / "macro.limits.toml")
    jobs = []
    for variant in VARIANTS:
        for name in ("tt", "ss", "ff"):
            for rise_ns in RISES_NS:
                for driver in DRIVERS:
                    for polarity in POLARITIES:
                        folder = output / f"{variant}_{name}_{rise_ns}ns_{driver}_{case_name(LEVEL, polarity)}"
                        jobs.append((variant, corners[name], rise_ns, driver, polarity, folder))
    print(f"aftermath: {len(jobs)} decks in {output}", flush=True)
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        results = list(pool.map(run, jobs))

    # Print the worst oxide of each case
    for (variant, corner, rise_ns, driver, polarity, _), (quantity, value, late) in zip(jobs, results):
        when = "aftermath" if late else "discharge"
        print(f"{variant:9s} {corner.name} {polarity * LEVEL:+d} V {rise_ns:2d} ns driver {driver:4s}: "
              f"{quantity} {value:+.3f} V ({when})")


if __name__ == "__main__":
    main()
