#!/usr/bin/env python3
# Eight-tap line step bench
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tapline.characterise import CharacteriseError  # noqa: E402
from tapline.receiver import MeasureError, bench_environment  # noqa: E402
from tapline.selector import (EDGES, UNBOUNDED_RATIO, StepError, line_deck, line_loads, measure_delays,  # noqa: E402
                              step_ratio, steps)

CODES = range(8)


def figures(delays):
    """Printed lines: every delay and step in ps, the step spread for each edge and the least step, and the
    reasons for any step that is not above 0. delays holds {code: {edge: ps}}."""
    lines, problems, least = [], [], None
    for edge in EDGES:
        ordered = [delays[code][edge] for code in CODES]
        found = steps(ordered)
        lines += [f"code{code}_{edge} = {delay:.3f}" for code, delay in zip(CODES, ordered)]
        lines += [f"step{code}_{edge} = {step:.3f}" for code, step in zip(CODES[1:], found)]
        try:
            ratio = step_ratio(found, f"{edge} edge")
        except StepError as error:
            problems.append(str(error))
            ratio = UNBOUNDED_RATIO
        lines.append(f"step_spread = {ratio:.6g}")
        least = min(found) if least is None else min(least, min(found))
    lines.append(f"least_step = {least:.6g}")
    return lines, problems


def main():
    try:
        settings = bench_environment()
        folder = Path(settings["SIGNOFF_DIR"]) / "line"
        header, netlist, vdd = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], settings["SIGNOFF_VDD"]
        where = f"{settings['SIGNOFF_CORNER']} at {settings['SIGNOFF_TEMP']} C"
        loads, mux_width = line_loads(ROOT)
        print(f"line: {where}, hop {loads.hop_um:.2f} um ({loads.hop_ff:.3f} fF), every tap {loads.tap_um:.2f} um "
              f"({loads.tap_ff:.3f} fF) for a tapline_mux4_1 {mux_width:.2f} um wide, mux outputs "
              f"{loads.mux_output_um:.2f} um ({loads.mux_output_ff:.3f} fF), OUT {loads.out_ff:g} fF",
              file=sys.stderr, flush=True)

        # Run one small deck a code, which took 60% of the time of one deck holding all eight lines
        start = time.monotonic()
        delays = {}
        for code in CODES:
            name = f"code{code}"
            delays[code] = measure_delays(folder / name, line_deck(header, [netlist], vdd, [code], loads), [name],
                                          vdd)[name]
            print(f"line: code {code}, {delays[code]['rise']:.1f} ps rising, {delays[code]['fall']:.1f} ps falling",
                  file=sys.stderr, flush=True)

        lines, problems = figures(delays)
        print(f"line: {where}: {len(CODES)} decks in {time.monotonic() - start:.1f} s wall", file=sys.stderr)
        for problem in problems:
            print(f"line: {where}: {problem}. The step spread is printed as {UNBOUNDED_RATIO:g}.", file=sys.stderr)
        print("\n".join(lines))
    except (CharacteriseError, MeasureError) as error:
        sys.exit(f"line: error: {error}")


if __name__ == "__main__":
    main()
