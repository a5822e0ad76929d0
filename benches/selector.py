#!/usr/bin/env python3
# Multiplexer input balance bench
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tapline.characterise import CharacteriseError  # noqa: E402
from tapline.receiver import MeasureError, bench_environment  # noqa: E402
from tapline.selector import EDGES, MUX2, MUX4, measure_delays, selector_deck, spread, unit_stage_deck  # noqa: E402

SELECTORS = (MUX4, MUX2)


def figures(unit, delays):
    """Printed lines: the unit stage, then each selector's delays and its spread, rising then falling."""
    lines = [f"unit_delay_{edge} = {unit[edge]:.3f}" for edge in EDGES]
    for selector in SELECTORS:
        found = delays[selector.name]
        inputs = [pin.lower() for pin in selector.data]
        for edge in EDGES:
            lines += [f"{selector.label}_{pin}_{edge} = {found[pin][edge]:.3f}" for pin in inputs]
        for edge in EDGES:
            value = spread([found[pin][edge] for pin in inputs], f"{selector.name} {edge}")
            lines.append(f"{selector.label}_spread = {value:.6g}")
    return lines


def main():
    try:
        settings = bench_environment()
        folder = Path(settings["SIGNOFF_DIR"]) / "selector"
        header, netlist, vdd = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], settings["SIGNOFF_VDD"]
        where = f"{settings['SIGNOFF_CORNER']} at {settings['SIGNOFF_TEMP']} C"
        start = time.monotonic()

        # Measure the unit stage that staggers the data inputs
        print(f"selector: {where}, tapline_dly_1 A to Y at 60 ps and 4 fF", file=sys.stderr, flush=True)
        unit = measure_delays(folder / "unit", unit_stage_deck(header, netlist, vdd), ["unit"], vdd)["unit"]
        print(f"selector: unit stage {unit['rise']:.1f} ps rising, {unit['fall']:.1f} ps falling", file=sys.stderr)

        # Run every input of each selector in one deck
        delays = {}
        for selector in SELECTORS:
            print(f"selector: {where}, {selector.name}, data inputs one unit stage apart", file=sys.stderr,
                  flush=True)
            delays[selector.name] = measure_delays(folder / selector.name,
                                                   selector_deck(selector, header, netlist, vdd, unit),
                                                   [pin.lower() for pin in selector.data], vdd)

        lines = figures(unit, delays)
        print(f"selector: {where}: {time.monotonic() - start:.1f} s wall", file=sys.stderr)
        print("\n".join(lines))
    except (CharacteriseError, MeasureError) as error:
        sys.exit(f"selector: error: {error}")


if __name__ == "__main__":
    main()
