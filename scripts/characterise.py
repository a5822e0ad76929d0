#!/usr/bin/env python3
# Library characterisation
import argparse
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tapline.characterise import CharacteriseError, collect, plan, read_cell, read_corners, run_jobs  # noqa: E402
from tapline.library import lef_area, library_name, write_library  # noqa: E402
from tapline.receiver_figures import (receiver_corners, receiver_deck, receiver_figures,  # noqa: E402
                                      write_figures)


def main():
    parser = argparse.ArgumentParser(description="Characterise tapline cells with ngspice and write Liberty.")
    parser.add_argument("cells", nargs="+", help="cell names")
    parser.add_argument("--corner", action="append", required=True, help="corner name in the limits file; repeat")
    parser.add_argument("--limits", default="signoff/tapline.limits.toml")
    parser.add_argument("--receiver-limits", default="signoff/macro.limits.toml",
                        help="limits file whose corners the receiver figures are measured at")
    parser.add_argument("--extracted", default="build/extracted", help="folder of signoff extract's netlists")
    parser.add_argument("--lef", default="build/lef", help="folder of the cells' LEF abstracts")
    parser.add_argument("--work", default="build/characterise", help="folder for the ngspice runs")
    parser.add_argument("--output-dir", default="build/lib")
    parser.add_argument("--workers", type=int, default=None, help="parallel ngspice runs (default: cores)")
    arguments = parser.parse_args()

    try:
        # Read corners and cells
        corners = read_corners(arguments.limits)
        if len(set(arguments.corner)) != len(arguments.corner):
            raise CharacteriseError(f"a corner is given twice: {' '.join(arguments.corner)}")
        for name in arguments.corner:
            if name not in corners:
                raise CharacteriseError(f"corner {name} is not in {arguments.limits} (it has {', '.join(corners)})")
        cells = {}
        areas = {}
        for name in arguments.cells:
            netlist = Path(arguments.extracted) / f"{name}.spice"
            if not netlist.is_file():
                raise CharacteriseError(f"extracted netlist {netlist} does not exist; run signoff extract first")
            cells[name] = (read_cell(Path("cells") / name / f"{name}.toml", netlist), netlist)
            areas[name] = lef_area(Path(arguments.lef) / f"{name}.lef", name)

        # Run every deck of every corner in one pool
        plans = []
        for corner_name in arguments.corner:
            corner = corners[corner_name]
            for name, (cell, netlist) in cells.items():
                plans.append((cell, corner, plan(cell, corner, netlist, Path(arguments.work) / corner.name / name)))
        jobs = [job for _, _, cell_jobs in plans for job in cell_jobs]
        print(f"characterise: {len(jobs)} ngspice runs for {len(cells)} cells at {', '.join(arguments.corner)}",
              flush=True)

        # Add the receivers' threshold and clamp runs to the same pool
        receivers = [(cell, netlist) for cell, netlist in cells.values() if cell.receiver]
        extra = {}
        if receivers:
            extra = receiver_corners(arguments.receiver_limits, corners)
            for cell, netlist in receivers:
                for corner in extra.values():
                    jobs.append(((cell.name, corner.name), Path(arguments.work) / corner.name / cell.name / "receiver",
                                 receiver_deck(cell, corner, netlist)))
            print(f"characterise: {len(receivers) * len(extra)} receiver runs for "
                  f"{', '.join(cell.name for cell, _ in receivers)} at {', '.join(extra)}", flush=True)
        start = time.monotonic()
        outputs = run_jobs(jobs, arguments.workers)
        print(f"characterise: runs took {time.monotonic() - start:.0f} s", flush=True)

        # Write one library a corner
        position = 0
        for corner_name in arguments.corner:
            corner = corners[corner_name]
            results = []
            for cell, cell_corner, cell_jobs in plans:
                if cell_corner is not corner:
                    continue
                results.append(collect(cell, corner, cell_jobs, outputs[position:position + len(cell_jobs)]))
                position += len(cell_jobs)
                if results[-1].transients:
                    print(f"characterise: {cell.name} at {corner.name}: {results[-1].transients} transients in "
                          f"its constraint searches", flush=True)
            path = Path(arguments.output_dir) / f"{library_name(corner)}.lib"
            write_library(path, corner, results, areas, "scripts/characterise.py")
            print(f"characterise: wrote {path}")

        # Write each receiver's thresholds and clamp leakage by corner
        for cell, _ in receivers:
            figures = {}
            for corner in extra.values():
                key, folder, _ = jobs[position]
                if key != (cell.name, corner.name):
                    raise CharacteriseError(f"receiver run {key} is out of order, expected {cell.name} at "
                                            f"{corner.name}")
                figures[corner.name] = receiver_figures(cell, corner, folder, outputs[position])
                position += 1
                values = figures[corner.name]
                print(f"characterise: {cell.name} at {corner.name}: thresholds {values['lower_threshold']:.4f} V and "
                      f"{values['upper_threshold']:.4f} V, hysteresis {values['hysteresis']:.4f} V, current into "
                      f"{cell.inputs[0]} {values['current_high'] * 1e12:.2f} pA high and "
                      f"{values['current_low'] * 1e12:.2f} pA low", flush=True)
            path = write_figures(Path(arguments.output_dir) / f"{cell.name}.receiver.toml", cell.name,
                                 arguments.receiver_limits, figures)
            print(f"characterise: wrote {path}")
    except CharacteriseError as error:
        sys.exit(f"characterise: error: {error}")


if __name__ == "__main__":
    main()
