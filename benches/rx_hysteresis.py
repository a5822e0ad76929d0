#!/usr/bin/env python3
# Receiver hysteresis bench
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tapline.characterise import CharacteriseError, run_deck  # noqa: E402
from tapline.receiver import MeasureError, Waveforms, bench_environment, thresholds  # noqa: E402

# VSSD against VSS, in volts
OFFSETS = (-0.2, 0.0, 0.2)
STEP_MV = 1


def deck(header, netlist, vdd):
    """DC sweeps of the driver, up and down at each offset. A sweep carries its state from point to point,
    so each follows its branch to the end, where the trigger jumps. A transient would need microseconds
    a point, because at ss and -40 C the trigger switches that slowly within a few mV of its threshold."""
    lines = [
        "* Receiver hysteresis",
        f".include {header}",
        f".include {netlist}",
        ".param offset=0",
        "Vvdd vdd 0 {vdd}",
        "Vground vssd 0 {offset}",
        "Vin a vssd 0",
        "Xdut a y vdd 0 vssd tapline_rx_1",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
    ]
    for index, offset in enumerate(OFFSETS):
        lines += [f"alterparam offset={offset:g}", "reset",
                  f"dc Vin 0 {vdd:g} {STEP_MV}m", f"wrdata up_{index}.txt v(a) v(y)",
                  f"dc Vin {vdd:g} 0 -{STEP_MV}m", f"wrdata down_{index}.txt v(a) v(y)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main():
    try:
        settings = bench_environment()
        folder = Path(settings["SIGNOFF_DIR"]) / "sweeps"
        vdd = settings["SIGNOFF_VDD"]
        where = f"{settings['SIGNOFF_CORNER']} at {settings['SIGNOFF_TEMP']} C"

        # Sweep the driver at each offset in one ngspice
        print(f"rx_hysteresis: {where}, sweeps with VSSD at {', '.join(f'{offset:+.1f}' for offset in OFFSETS)} V",
              file=sys.stderr, flush=True)
        run_deck(folder, deck(settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], vdd))

        # Take the thresholds at A, against VSS
        for index, offset in enumerate(OFFSETS):
            rising = Waveforms(folder / f"up_{index}.txt")
            falling = Waveforms(folder / f"down_{index}.txt")
            lower, upper = thresholds(rising, falling, "v(a)", "v(y)", vdd, 2 * STEP_MV / 1000,
                                      f"{where}, VSSD {offset:+.1f} V")
            print(f"lower_threshold = {lower:.5f}")
            print(f"upper_threshold = {upper:.5f}")
            print(f"hysteresis = {upper - lower:.5f}")
    except (CharacteriseError, MeasureError) as error:
        sys.exit(f"rx_hysteresis: error: {error}")


if __name__ == "__main__":
    main()
