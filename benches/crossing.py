#!/usr/bin/env python3
# Crossing stress bench
import csv
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tapline.characterise import KIT, CharacteriseError, run_deck  # noqa: E402
from tapline.crossing import (DRIVER_STATES, FIXED_PROBES, LEVELS_V, OXIDE_KINDS, POLARITIES,  # noqa: E402
                              RECEIVER_NMOS, RISES_NS, Oxides, Point, case_peaks, crossing_deck, match_roles, ratio,
                              read_devices, read_peaks, receiver_nodes, worst)
from tapline.receiver import MeasureError, bench_environment  # noqa: E402

CLAMPED = "tapline_rx_1"
BARE = "tapline_rx_bare"

# Levels at which the stress must be real, and the stretch level
STRESS_FROM_V = 500
STRETCH_V = 2000

# Level at which VSSD minus VSSQ is printed for the comparison with Equation 2.1
GROUND_V = 500

# signoff runs the three corners side by side, so each takes a third of the cores
CORNERS_AT_ONCE = 3


def receiver_oxides(netlist, cell):
    """Probe pairs of a receiver's extracted devices, named after its schematic devices."""
    schematic = ROOT / "cells" / cell / f"{cell}.cdl"
    if not schematic.is_file():
        raise MeasureError(f"schematic {schematic} does not exist")
    text = Path(netlist).read_text()
    extracted = read_devices(text, cell, netlist)
    roles = match_roles(extracted, read_devices(schematic.read_text(), cell, schematic), netlist)
    return Oxides.of(extracted, roles, receiver_nodes(text, cell, netlist))


def run_timed(job):
    """Run one deck and return its output and wall time."""
    label, folder, deck = job
    start = time.monotonic()
    output = run_deck(folder, deck)
    seconds = time.monotonic() - start
    print(f"crossing: {label}: {seconds:.1f} s", file=sys.stderr, flush=True)
    return output, seconds


def simulate(settings, oxides):
    """Every case of both receivers, one deck a case, because a deck of several cases steps them all at the
    pace of the fastest and ran 1.5 times longer."""
    stdcell = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not stdcell.is_file():
        raise MeasureError(f"the kit's {stdcell} does not exist")
    folder = Path(settings["SIGNOFF_DIR"]) / "decks"
    points, jobs = [], []
    for cell in (CLAMPED, BARE):
        for rise_ns in RISES_NS:
            for driver in DRIVER_STATES:
                for level in LEVELS_V:
                    for polarity in POLARITIES:
                        point = Point(cell, rise_ns, driver, level, polarity)
                        label = f"{cell}, {polarity * level:+d} V, {rise_ns:g} ns rise, driver input {driver}"
                        deck = crossing_deck(cell, settings["SIGNOFF_NETLIST"], settings["SIGNOFF_HEADER"], stdcell,
                                             rise_ns, driver, oxides[cell], levels=(level,), polarities=(polarity,))
                        points.append(point)
                        jobs.append((label, folder / f"{cell}_{rise_ns:g}ns_{driver}_{point.case}", deck))

    # Run them in this order, the clamped receiver's longer decks first
    workers = max(1, (os.cpu_count() or 1) // CORNERS_AT_ONCE)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(run_timed, jobs))

    # Read every deck's case
    peaks = {}
    for point, (_, deck_folder, _), (output, _) in zip(points, jobs, results):
        source = str(deck_folder / "ngspice.out")
        found = read_peaks(output, {point.case}, len(oxides[point.cell].pairs) + FIXED_PROBES, source)
        peaks[point] = case_peaks(found, point.case, oxides[point.cell], source)
    return peaks, results


def nmos(peaks, point):
    """Signed peak gate-source voltage of the receiver's own NMOS."""
    return peaks[point].oxides[f"{RECEIVER_NMOS} gate-source"]


def report(peaks, where):
    """For each case, the receiver NMOS with and without the clamps and every oxide of the clamped receiver,
    each with the driver state that set its peak."""
    log = sys.stderr
    for rise_ns in RISES_NS:
        for level in LEVELS_V:
            for polarity in POLARITIES:
                def pick(cell, what, value):
                    return worst(((value(peaks[Point(cell, rise_ns, driver, level, polarity)]), driver)
                                  for driver in DRIVER_STATES), what)

                def when(cell, driver, quantity):
                    late = quantity in peaks[Point(cell, rise_ns, driver, level, polarity)].late
                    return f"{driver}, aftermath" if late else driver

                ground = pick(CLAMPED, "ground", lambda found: found.ground)
                current = pick(CLAMPED, "current", lambda found: found.current)
                drop = pick(BARE, "driver drop", lambda found: found.driver)
                gate_source = f"{RECEIVER_NMOS} gate-source"
                bare = pick(BARE, "bare peak", lambda found: found.oxides[gate_source])
                clamped = pick(CLAMPED, "clamped peak", lambda found: found.oxides[gate_source])
                print(f"crossing: {where}, {polarity * level:+d} V, {rise_ns:g} ns rise: VSSD-VSSQ {ground[0]:+.3f} V "
                      f"({ground[1]}), current {current[0] * 1000:+.1f} mA ({current[1]}), driver output against "
                      f"VSSD {drop[0]:+.3f} V ({drop[1]}); {gate_source} without clamps {bare[0]:+.3f} V "
                      f"({when(BARE, bare[1], gate_source)}), with clamps {clamped[0]:+.3f} V "
                      f"({when(CLAMPED, clamped[1], gate_source)})", file=log)
                devices = sorted({quantity.split()[0] for quantity in peaks[Point(CLAMPED, rise_ns, DRIVER_STATES[0],
                                                                                  level, polarity)].oxides})
                for device in devices:
                    words = []
                    for kind, _ in OXIDE_KINDS:
                        quantity = f"{device} {kind}"
                        if quantity in peaks[Point(CLAMPED, rise_ns, DRIVER_STATES[0], level, polarity)].oxides:
                            value, driver = pick(CLAMPED, quantity, lambda found: found.oxides[quantity])
                            words.append(f"{kind} {value:+.3f} V ({when(CLAMPED, driver, quantity)})")
                    print(f"crossing:     {device:8s} {', '.join(words)}", file=log)


def write_table(peaks, path):
    """Every signed peak, one row each, for scripts/crossing_table.py and for a second look."""
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["cell", "rise_ns", "driver", "level_v", "quantity", "peak_v", "window"])
        for point, found in peaks.items():
            level = point.polarity * point.level
            rows = [("VSSD-VSSQ", found.ground), ("current_a", found.current), ("driver-VSSD", found.driver),
                    *sorted(found.oxides.items())]
            for quantity, value in rows:
                window = "aftermath" if quantity in found.late else "discharge" if quantity in found.oxides else ""
                table.writerow([point.cell, f"{point.rise_ns:g}", point.driver, level, quantity, f"{value:.6g}",
                                window])


def figures(peaks):
    """Figures for the crossing rows, one value for each level, polarity, rise and driver state."""
    lines = []
    for rise_ns in RISES_NS:
        for driver in DRIVER_STATES:
            for level in LEVELS_V:
                for polarity in POLARITIES:
                    clamped = Point(CLAMPED, rise_ns, driver, level, polarity)
                    bare = Point(BARE, rise_ns, driver, level, polarity)
                    where = f"{polarity * level:+d} V, {rise_ns:g} ns, driver input {driver}"
                    with_clamp, without_clamp = abs(nmos(peaks, clamped)), abs(nmos(peaks, bare))
                    oxide = worst(((value, name) for name, value in peaks[clamped].oxides.items()), "oxide")
                    lines.append(f"clamp_below_bare = {without_clamp - with_clamp:.4f}")
                    lines.append(f"clamp_ratio = {ratio(with_clamp, without_clamp, where):.4f}")
                    lines.append(f"oxide_peak = {abs(oxide[0]):.4f}")
                    if level >= STRESS_FROM_V:
                        lines.append(f"bare_peak_stress = {without_clamp:.4f}")
                    if level == STRETCH_V:
                        lines.append(f"clamp_peak_2000 = {with_clamp:.4f}")
                    if level == GROUND_V:
                        lines.append(f"ground_peak_500 = {peaks[clamped].ground:.4f}")
    return lines


def main():
    try:
        settings = bench_environment()
        where = f"{settings['SIGNOFF_CORNER']} at {settings['SIGNOFF_TEMP']} C"
        netlist = settings["SIGNOFF_NETLIST"]
        oxides = {cell: receiver_oxides(netlist, cell) for cell in (CLAMPED, BARE)}
        start = time.monotonic()
        peaks, results = simulate(settings, oxides)
        seconds = [taken for _, taken in results]
        print(f"crossing: {where}: {len(peaks)} decks in {time.monotonic() - start:.1f} s wall, "
              f"{sum(seconds):.1f} s of ngspice, the longest deck {max(seconds):.1f} s", file=sys.stderr)
        report(peaks, where)
        write_table(peaks, Path(settings["SIGNOFF_DIR"]) / "crossing_peaks.csv")
        print("\n".join(figures(peaks)))
    except (CharacteriseError, MeasureError) as error:
        sys.exit(f"crossing: error: {error}")


if __name__ == "__main__":
    main()
