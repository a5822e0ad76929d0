# Receiver thresholds and clamp leakage
from pathlib import Path

from tapline.characterise import (END_OF_RESULTS, CharacteriseError, header, instance, read_corners, read_measures,
                                  read_toml)
from tapline.receiver import Waveforms, at, crossings

# Drive the input with a triangle from 0 V to VDD and back, VDD in 50 us each way (24 mV/us at tt). The trigger
# regenerates slowly near its switching point, so on the schematic at tt and ss a 200 ns ramp read the
# thresholds 36 mV to 58 mV outside a DC sweep, and a 10 us ramp still 2 mV to 4 mV. At 50 us the error is
# about 1 mV, and a 2 ns time step moves the thresholds by less than 0.1 mV.
RAMP_NS = 50000.0
TIME_STEP_NS = 5.0

# The output must sit within this share of its rail at the start, at the apex and at the end
LEVEL_SHARE = 0.1

TRIANGLE_FILE = "triangle.txt"
CURRENTS = ("current_high", "current_low")
FILE_KEYS = ("vdd", "temp", "lower_threshold", "upper_threshold", "hysteresis", "current_high", "current_low")


def thresholds(waves, input_name, output_name, vdd, where):
    """The input's lower and upper threshold in V, from a triangle that rises to one apex and falls back.

    The output must cross VDD/2 rising exactly once while the input rises and falling exactly once while it
    falls, and it must start low, be high at the apex and end low. Anything else is an error that says where
    it happened.
    """
    time, source, output = waves.scale, waves[input_name], waves[output_name]
    half = vdd / 2

    # The apex runs from the first to the last point at the greatest input
    top = max(source)
    peaks = [index for index, value in enumerate(source) if value == top]
    rise_end, fall_start = time[peaks[0]], time[peaks[-1]]

    # One crossing each way, each while the input moves that way
    rising, falling = crossings(output, half, "rise"), crossings(output, half, "fall")
    for label, times in (("rising", [at(time, place) for place in rising]),
                         ("falling", [at(time, place) for place in falling])):
        if not times:
            raise CharacteriseError(f"{where}: {output_name} never crossed {half:g} V {label}")
        if len(times) > 1:
            listed = ", ".join(f"{moment * 1e9:.3f} ns" for moment in times)
            raise CharacteriseError(f"{where}: {output_name} crossed {half:g} V {label} {len(times)} times "
                                    f"({listed}), where one crossing is expected")
    if rising[0] > peaks[0]:
        raise CharacteriseError(f"{where}: {output_name} rose through {half:g} V at {at(time, rising[0]) * 1e9:.3f} "
                                f"ns, after the input's apex at {rise_end * 1e9:.3f} ns")
    if falling[0] < peaks[-1]:
        raise CharacteriseError(f"{where}: {output_name} fell through {half:g} V at {at(time, falling[0]) * 1e9:.3f} "
                                f"ns, before the input turned down at {fall_start * 1e9:.3f} ns")

    # Rails at the start, the apex and the end
    for label, value, target in (("the start", output[0], 0.0), ("the apex", output[peaks[0]], vdd),
                                 ("the end", output[-1], 0.0)):
        if abs(value - target) > LEVEL_SHARE * vdd:
            raise CharacteriseError(f"{where}: {output_name} is {value:.4g} V at {label}, not within "
                                    f"{LEVEL_SHARE:.0%} of {target:g} V")
    return at(source, falling[0]), at(source, rising[0])


def receiver_corners(limits, locked):
    """Corners of the receiver figures, each checked against a locked corner of the same name."""
    corners = read_corners(limits)
    for name, corner in corners.items():
        if name in locked and locked[name] != corner:
            raise CharacteriseError(f"corner {name} differs between {limits} and the locked limits: "
                                    f"{corner} against {locked[name]}")
    return corners


def receiver_deck(cell, corner, netlist):
    """One slow triangle on the input for both thresholds, then a DC point at each rail for the clamp leakage."""
    if not cell.receiver:
        raise CharacteriseError(f"{cell.name} is not described as a receiver")
    pin, = cell.inputs
    output, = cell.outputs
    apex, end = RAMP_NS, 2 * RAMP_NS
    lines = [header(corner, netlist, f"{cell.name} thresholds and clamp leakage, {corner.name}"),
             ".param level=0",
             f"Vin {pin} 0 dc {{level}} pwl(0 0 {apex:g}n {{vdd}} {end:g}n 0)",
             instance(cell),
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             f"tran {TIME_STEP_NS:g}n {end:g}n 0 {TIME_STEP_NS:g}n",
             f"wrdata {TRIANGLE_FILE} v({pin}) v({output})"]

    # Hold the input at each rail. ngspice gives a source's current into its positive node, so the current into
    # the pin is -i.
    for name, level in (("current_high", corner.vdd), ("current_low", 0.0)):
        lines += [f"alterparam level={level:g}", "reset", "op", f"let {name} = -i(Vin)",
                  f'echo "result {name} $&{name}"']
    lines += [f'echo "{END_OF_RESULTS}"', ".endc", ".end", ""]
    return "\n".join(lines)


def receiver_figures(cell, corner, folder, output):
    """Thresholds and hysteresis in V and the input currents in A of one receiver run."""
    where = f"{cell.name} receiver run at {corner.name} ({Path(folder) / 'ngspice.out'})"
    lines = output.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip() == END_OF_RESULTS]
    if not ends:
        raise CharacteriseError(f"{where}: no '{END_OF_RESULTS}' line (truncated run?)")
    if any(line.startswith("result") for line in lines[ends[-1]:]):
        raise CharacteriseError(f"{where}: a result after the end of results")
    currents = read_measures(lines, CURRENTS, (), where)
    pin, = cell.inputs
    output_pin, = cell.outputs
    waves = Waveforms(Path(folder) / TRIANGLE_FILE, scale="time")
    lower, upper = thresholds(waves, f"v({pin})", f"v({output_pin})", corner.vdd, where)
    return {"vdd": corner.vdd, "temp": corner.temp, "lower_threshold": lower, "upper_threshold": upper,
            "hysteresis": upper - lower, **currents}


def write_figures(path, cell, limits, figures):
    """A small TOML file of the figures by corner, in the order measured."""
    lines = [f"# Receiver figures of {cell}, written by scripts/characterise.py; do not edit",
             f'cell = "{cell}"', f'limits = "{limits}"', f"ramp_ns = {RAMP_NS:g}", ""]
    for name, values in figures.items():
        lines.append(f"[corner.{name}]")
        lines += [f"{key} = {values[key]:.6g}" for key in FILE_KEYS]
        lines.append("")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def read_figures(path, cell):
    """Figures by corner, the limits file and the ramp time, from a file that write_figures wrote."""
    data = read_toml(path, "receiver figures")
    if data.get("cell") != cell:
        raise CharacteriseError(f"receiver figures {path} are of {data.get('cell')!r}, not {cell}")
    if not isinstance(data.get("ramp_ns"), (int, float)) or not isinstance(data.get("limits"), str):
        raise CharacteriseError(f"receiver figures {path} give no ramp_ns or no limits file")
    corners = data.get("corner")
    if not isinstance(corners, dict) or not corners:
        raise CharacteriseError(f"receiver figures {path} hold no corner")
    for name, values in corners.items():
        missing = [key for key in FILE_KEYS if isinstance(values.get(key), bool)
                   or not isinstance(values.get(key), (int, float))]
        if missing:
            raise CharacteriseError(f"receiver figures {path}, corner {name}: no number for {', '.join(missing)}")
    return data
