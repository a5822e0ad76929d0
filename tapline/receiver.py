# Receiver measurements
import math
import os
from pathlib import Path

from tapline.characterise import CharacteriseError


class MeasureError(CharacteriseError):
    pass


class Waveforms:
    """Vectors that ngspice's wrdata wrote with wr_singlescale and wr_vecnames: a header of names, then one
    row a point of the scale (time, or the swept source of a DC sweep, which may fall). Rows may repeat a
    scale value, because ngspice steps in femtoseconds at a breakpoint and prints fewer digits."""

    def __init__(self, path, scale=None):
        self.source = str(path)
        path = Path(path)
        if not path.is_file():
            raise MeasureError(f"{path} does not exist (did the simulation run?)")
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
        if len(lines) < 3:
            raise MeasureError(f"{path} holds {max(len(lines) - 1, 0)} points, too few to measure")
        self.names = [name.lower() for name in lines[0]]
        if len(self.names) < 2 or any(name[0].isdigit() or name[0] in "+-." for name in self.names):
            raise MeasureError(f"{path} does not start with a header of vector names: {' '.join(lines[0])}")
        if scale and self.names[0] != scale:
            raise MeasureError(f"{path} does not start with {scale}: {' '.join(lines[0])}")
        columns = [[] for _ in self.names]
        for number, words in enumerate(lines[1:], 2):
            if len(words) != len(self.names):
                raise MeasureError(f"{path}, line {number}: {len(words)} values for {len(self.names)} vectors")
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise MeasureError(f"{path}, line {number}: not a number in {' '.join(words)!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}, line {number}: a value is not finite in {' '.join(words)!r}")
            for column, value in zip(columns, values):
                column.append(value)
        self.scale = columns[0]
        steps = [later - earlier for earlier, later in zip(self.scale, self.scale[1:])]
        if not (all(step >= 0 for step in steps) or all(step <= 0 for step in steps)) or not any(steps):
            raise MeasureError(f"{path}: the scale {self.names[0]} does not move one way from row to row")
        self.vectors = dict(zip(self.names[1:], columns[1:]))

    def __getitem__(self, name):
        if name.lower() not in self.vectors:
            raise MeasureError(f"{self.source} has no vector {name} (it has {', '.join(self.vectors)})")
        return self.vectors[name.lower()]


def crossings(values, level, direction):
    """Positions, as fractional row numbers, where values cross level upward ('rise') or downward ('fall').

    A crossing is counted where the values go from one side of the level to the other, so a wave that only
    touches the level does not cross it.
    """
    if direction not in ("rise", "fall"):
        raise MeasureError(f"crossing direction {direction!r} is neither rise nor fall")
    sign = 1 if direction == "rise" else -1
    found = []
    before = None
    last = None
    for index, value in enumerate(values):
        if value == level:
            continue
        past = sign * (value - level) > 0
        if before and past:
            found.append(last + (level - values[last]) / (value - values[last]) * (index - last))
        before = not past
        last = index
    return found


def one_crossing(values, level, direction, what):
    """The position of the only crossing of level in direction. None, or more than one, is an error."""
    found = crossings(values, level, direction)
    if len(found) != 1:
        raise MeasureError(f"{what}: expected one {direction} through {level:.4g} V, found {len(found)}")
    return found[0]


def at(values, position):
    """A vector's value at a fractional row number, interpolated between rows."""
    if not 0 <= position <= len(values) - 1:
        raise MeasureError(f"row {position:.3f} lies outside the {len(values)} rows")
    row = min(int(position), len(values) - 2)
    return values[row] + (position - row) * (values[row + 1] - values[row])


def thresholds(rising, falling, input_name, output_name, vdd, resolution, what):
    """Lower and upper input thresholds of a non-inverting receiver: the input where the output rises through
    vdd/2 in a sweep up, and where it falls through vdd/2 in a sweep down.

    A stage without hysteresis gives equal thresholds to within the sweep's resolution. An upper threshold
    further below the lower one than that cannot come from a sweep of one stage, so it is an error.
    """
    upper = at(rising[input_name], one_crossing(rising[output_name], vdd / 2, "rise", f"{what}, sweep up"))
    lower = at(falling[input_name], one_crossing(falling[output_name], vdd / 2, "fall", f"{what}, sweep down"))
    if upper < lower - resolution:
        raise MeasureError(f"{what}: the output rose at {upper:.4f} V on the input and fell at {lower:.4f} V, "
                           f"above it by more than the {resolution * 1000:g} mV step")
    return lower, upper


def bench_environment():
    """Corner settings that signoff passes to a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set; run this bench through signoff")
    settings = {name: os.environ[name] for name in names}
    try:
        settings["SIGNOFF_VDD"] = float(settings["SIGNOFF_VDD"])
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is not a number: {settings['SIGNOFF_VDD']!r}") from None
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(settings[name]).is_file():
            raise MeasureError(f"{name} names {settings[name]}, which does not exist")
    return settings
