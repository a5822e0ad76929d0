#!/usr/bin/env python3
# Crossing peaks table
import argparse
import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tapline.crossing import DRIVER_STATES, RECEIVER_NMOS, RISES_NS, ratio  # noqa: E402
from tapline.receiver import MeasureError  # noqa: E402

CORNERS = ("tt", "ss", "ff")
LEVELS = (500, -500, 2000, -2000)
RISES = tuple(f"{rise:g}" for rise in RISES_NS)
NMOS = f"{RECEIVER_NMOS} gate-source"


class TableError(Exception):
    pass


def read(folder, corner):
    """Rows of one corner's crossing_peaks.csv, keyed by cell, rise, driver, level and quantity."""
    path = Path(folder) / corner / "crossing_peaks.csv"
    if not path.is_file():
        raise TableError(f"{path} does not exist; run signoff run signoff/macro.toml first")
    rows = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            try:
                key = (row["cell"], row["rise_ns"], row["driver"], int(row["level_v"]), row["quantity"])
                value = float(row["peak_v"])
                window = row["window"]
            except (KeyError, TypeError, ValueError) as error:
                raise TableError(f"{path}: cannot read {row}: {error}") from None
            if not math.isfinite(value):
                raise TableError(f"{path}: the peak of {row} is not finite")
            if key in rows:
                raise TableError(f"{path}: {' '.join(map(str, key))} stands twice")
            rows[key] = (value, window)
    if not rows:
        raise TableError(f"{path} holds no peaks")
    return rows


def pick(rows, cell, rise, level, quantity):
    """The worst of both driver states, with the state that set it."""
    found = []
    for driver in DRIVER_STATES:
        key = (cell, rise, driver, level, quantity)
        if key not in rows:
            raise TableError(f"no {quantity} of {cell} at {level} V, {rise} ns, driver input {driver}")
        found.append((rows[key][0], driver, rows[key][1]))
    return max(found, key=lambda entry: abs(entry[0]))


def table(folder):
    """Markdown rows of the peaks at 500 V and 2000 V of both polarities, at each corner and rise."""
    lines = ["| Corner | Stress | Rise (ns) | VSSD − VSSQ (V) | Without clamps (V) | With clamps (V) | Ratio | "
             "Worst thin oxide (V) |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for corner in CORNERS:
        rows = read(folder, corner)
        for level in LEVELS:
            for rise in RISES:
                ground = pick(rows, "tapline_rx_1", rise, level, "VSSD-VSSQ")
                bare = pick(rows, "tapline_rx_bare", rise, level, NMOS)
                clamped = pick(rows, "tapline_rx_1", rise, level, NMOS)
                where = f"{corner}, {level:+d} V, {rise} ns"
                try:
                    ratios = [ratio(rows[("tapline_rx_1", rise, driver, level, NMOS)][0],
                                    rows[("tapline_rx_bare", rise, driver, level, NMOS)][0], where)
                              for driver in DRIVER_STATES]
                except MeasureError as error:
                    raise TableError(str(error)) from None
                oxides = [(abs(value), quantity, driver, window)
                          for (cell, at_rise, driver, at_level, quantity), (value, window) in rows.items()
                          if cell == "tapline_rx_1" and at_rise == rise and at_level == level and window]
                if not oxides:
                    raise TableError(f"{where}: no oxide peak of tapline_rx_1")
                oxide = max(oxides)
                late = ", aftermath" if oxide[3] == "aftermath" else ""
                lines.append(f"| {corner} | {level:+d} V | {rise} | {ground[0]:+.2f} | {bare[0]:+.2f} | "
                             f"{clamped[0]:+.2f}{', aftermath' if clamped[2] == 'aftermath' else ''} | "
                             f"{max(ratios):.2f} | {oxide[0]:.2f} ({oxide[1]}, driver {oxide[2]}{late}) |")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Print the crossing bench's peaks at 500 V and 2000 V as a table.")
    parser.add_argument("folder", nargs="?", default=ROOT / "build" / "signoff" / "macro" / "spec" / "crossing",
                        help="the crossing bench's folder of a signoff run")
    arguments = parser.parse_args()
    try:
        print("\n".join(table(arguments.folder)))
    except TableError as error:
        sys.exit(f"crossing_table: error: {error}")


if __name__ == "__main__":
    main()
