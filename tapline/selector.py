# Selector and line decks
import math
from dataclasses import dataclass
from pathlib import Path

from tapline.characterise import (DELAY_THRESHOLD, SETTLE_SHARE, SLEW_HIGH, SLEW_LOW, CharacteriseError, read_measures,
                                  run_deck, subckt_ports)
from tapline.receiver import MeasureError

# Data edge and output load, the library's nominal point
SLEW_PS = 60
LOAD_FF = 4

# Metal2 capacitance in fF/um, from the flow platform's RC table for ihp-sg13g2 (1.69121E-04 pF/um)
METAL2_FF_PER_UM = 0.169121

# Slice height, from the architecture plan, Slices and the macro
SLICE_HEIGHT_UM = 3.78

# Both 4:1 outputs reach the 2:1 through wires of equal length (the architecture plan, Slices and the macro).
# In the bringup stack the first group's mux slice lies ten slices below the 2:1, two groups of five slices
# and a DCAP slice each, so every such wire takes about ten slice heights.
MUX_OUTPUT_UM = 10 * SLICE_HEIGHT_UM

# Edges start here, and each edge is followed by this long a quiet tail before the next one
START_NS = 0.2
TAIL_NS = 1.5

# IN of the line rises at the start and falls this much later, which lets code 7 settle at ss
LINE_HALF_NS = 2.5

# Cap the time step at 5 ps, which moved no multiplexer delay by more than 0.05 ps against 1 ps and ran
# four times faster
TIME_STEP_PS = 5

# Stand-in for the ratio of steps when a step is not above 0, so that the max row fails on it
UNBOUNDED_RATIO = 1e6

EDGES = ("rise", "fall")
END_OF_RESULTS = "end of results"

DELAY_CELL = "tapline_dly_1"
DELAY_PORTS = ("A", "T", "VDD", "VSS", "Y")


class StepError(MeasureError):
    pass


@dataclass(frozen=True)
class Selector:
    name: str
    label: str
    data: tuple
    select: tuple

    @property
    def ports(self):
        return (*self.data, *self.select, "VDD", "VSS", "Y")

    def levels(self, code):
        """Select nodes for one data input, bit i of the code on select pin i."""
        if not 0 <= code < len(self.data):
            raise MeasureError(f"{self.name} has no data input {code}")
        return ["vdd" if code >> bit & 1 else "0" for bit in range(len(self.select))]


MUX4 = Selector("tapline_mux4_1", "mux4", ("D0", "D1", "D2", "D3"), ("S0", "S1"))
MUX2 = Selector("tapline_mux2_1", "mux2", ("D0", "D1"), ("S",))


# Wire loads

def lef_macro(text, name, source):
    """Width, height and the Metal1 rectangles of each pin of one LEF macro."""
    size, pins, inside, pin, layer = None, {}, False, None, None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "MACRO":
            inside = len(words) > 1 and words[1] == name
        elif not inside:
            continue
        elif words[0] == "SIZE" and len(words) >= 4 and words[2] == "BY":
            size = (float(words[1]), float(words[3]))
        elif words[0] == "PIN" and len(words) > 1:
            pin, layer = words[1], None
            pins[pin] = []
        elif words[0] == "LAYER" and len(words) > 1:
            layer = words[1]
        elif words[0] == "RECT" and pin and layer == "Metal1":
            pins[pin].append(tuple(float(word) for word in words[1:5]))
        elif words[0] == "END" and len(words) > 1:
            if words[1] == pin:
                pin = None
            elif words[1] == name:
                break
    if size is None:
        raise MeasureError(f"{source} has no macro {name} with a SIZE")
    return size, pins


def pin_centre(pins, pin, source):
    """Middle of the box around a pin's Metal1, as (x, y)."""
    boxes = pins.get(pin)
    if not boxes:
        raise MeasureError(f"{source}: pin {pin} has no Metal1 shape")
    return ((min(box[0] for box in boxes) + max(box[2] for box in boxes)) / 2,
            (min(box[1] for box in boxes) + max(box[3] for box in boxes)) / 2)


def lef_path(root, cell):
    """The LEF built from the current layout, else the committed one."""
    for path in (Path(root) / "build" / "lef" / f"{cell}.lef", Path(root) / "lef" / f"{cell}.lef"):
        if path.is_file():
            return path
    raise MeasureError(f"no LEF of {cell} in build/lef or lef")


@dataclass(frozen=True)
class Loads:
    """Lumped wire loads of the line in fF, and the lengths in um that they come from."""
    hop_um: float
    tap_um: float
    mux_output_um: float
    out_ff: float = LOAD_FF

    @property
    def hop_ff(self):
        return self.hop_um * METAL2_FF_PER_UM

    @property
    def tap_ff(self):
        return self.tap_um * METAL2_FF_PER_UM

    @property
    def mux_output_ff(self):
        return self.mux_output_um * METAL2_FF_PER_UM


def line_loads(root):
    """Wire loads of the line, from the LEFs of tapline_dly_1 and tapline_mux4_1.

    A hop runs from Y of one delay slice to A of the next, and where a mux slice lies between two delay
    slices every hop is drawn at that length (the architecture plan, Slices and the macro), so a hop spans two
    slice heights and the offset between the middles of the Y and A pins' Metal1. A tap runs from T of a
    delay slice to a mux data input, at most two slice heights and half the mux width. Every tap takes that
    longest length until the tiler fixes the real ones.
    """
    delay_lef = lef_path(root, DELAY_CELL)
    _, pins = lef_macro(delay_lef.read_text(), DELAY_CELL, delay_lef)
    offset = abs(pin_centre(pins, "A", delay_lef)[0] - pin_centre(pins, "Y", delay_lef)[0])
    mux_lef = lef_path(root, MUX4.name)
    (mux_width, _), _ = lef_macro(mux_lef.read_text(), MUX4.name, mux_lef)
    return Loads(2 * SLICE_HEIGHT_UM + offset, 2 * SLICE_HEIGHT_UM + mux_width / 2, MUX_OUTPUT_UM), mux_width


# Decks

def ramp_ns():
    """Full length of the straight ramp whose 20% to 80% time is the data slew."""
    return SLEW_PS / (SLEW_HIGH - SLEW_LOW) / 1000


def check_ports(netlists, cell, ports):
    """Refuse a netlist whose port order differs from the one that the decks wire."""
    for netlist in netlists:
        try:
            found = subckt_ports(netlist, cell)
        except CharacteriseError:
            continue
        if [port.upper() for port in found] != list(ports):
            raise MeasureError(f"{netlist}: {cell} has ports {' '.join(found)}, not {' '.join(ports)}")
        return
    raise MeasureError(f"no .subckt {cell} in {', '.join(str(netlist) for netlist in netlists)}")


def edge_source(name, node, vdd, rise_ns, fall_ns):
    """A pulse to VDD with straight ramps, starting up at rise_ns and down at fall_ns."""
    ramp = ramp_ns()
    return (f"V{name} {node} 0 pwl(0 0 {rise_ns:.6f}n 0 {rise_ns + ramp:.6f}n {vdd:g} "
            f"{fall_ns:.6f}n {vdd:g} {fall_ns + ramp:.6f}n 0)")


def delay_lines(name, source, target, vdd):
    """Rise and fall delay, 50% to 50%, of a non-inverting path."""
    half = vdd * DELAY_THRESHOLD
    return [f"meas tran {name}_{edge} trig v({source}) val={half:g} {edge}=1 targ v({target}) val={half:g} {edge}=1"
            for edge in EDGES]


def level_lines(name, node, times_ns):
    """The node's voltage before the rising edge, before the falling edge and at the end."""
    return [f"meas tran {name}_{when} find v({node}) at={time:.6f}n"
            for when, time in zip(("start", "high", "end"), times_ns)]


def result_names(names):
    return [f"{name}_{what}" for name in names for what in (*EDGES, "start", "high", "end")]


def control(measures, names, stop_ns):
    """The transient, its measurements and their echoes."""
    # Run 50 ps past the last level check, because a find at the final time point can fail as out of interval
    return [".control", f"tran {TIME_STEP_PS}p {stop_ns + 0.05:.6f}n", *measures,
            *(f'echo "result {name} $&{name}"' for name in result_names(names)),
            f'echo "{END_OF_RESULTS}"', ".endc", ".end", ""]


def unit_stage_deck(header, netlist, vdd):
    """tapline_dly_1 from A to Y at the nominal slew and load, T open as in the Liberty tables."""
    check_ports([netlist], DELAY_CELL, DELAY_PORTS)
    fall = START_NS + ramp_ns() + TAIL_NS
    stop = fall + ramp_ns() + TAIL_NS
    lines = [f"* {DELAY_CELL} unit stage", f".include {header}", f".include {netlist}", f"Vvdd vdd 0 {vdd:g}",
             edge_source("a", "a", vdd, START_NS, fall), f"Xstage a t vdd 0 y {DELAY_CELL}", f"Cy y 0 {LOAD_FF}f"]
    measures = delay_lines("unit", "a", "y", vdd) + level_lines("unit", "y", (START_NS, fall, stop))
    return "\n".join(lines + control(measures, ["unit"], stop))


def stagger_ns(selector, unit_ps):
    """Start of each data input's rising and falling edge, one unit stage apart as a line's taps arrive."""
    rises = [START_NS + index * unit_ps["rise"] / 1000 for index in range(len(selector.data))]
    fall_start = rises[-1] + ramp_ns() + TAIL_NS
    falls = [fall_start + index * unit_ps["fall"] / 1000 for index in range(len(selector.data))]
    return rises, falls


def selector_deck(selector, header, netlist, vdd, unit_ps):
    """One instance of the selector for each data input, selected statically, all fed the same staggered data."""
    check_ports([netlist], selector.name, selector.ports)
    rises, falls = stagger_ns(selector, unit_ps)
    stop = falls[-1] + ramp_ns() + TAIL_NS
    lines = [f"* {selector.name} input balance", f".include {header}", f".include {netlist}", f"Vvdd vdd 0 {vdd:g}"]
    data = [pin.lower() for pin in selector.data]
    for index, node in enumerate(data):
        lines.append(edge_source(node, node, vdd, rises[index], falls[index]))
    measures = []
    for index, node in enumerate(data):
        lines += [f"X{index} {' '.join(data)} {' '.join(selector.levels(index))} vdd 0 y{index} {selector.name}",
                  f"Cy{index} y{index} 0 {LOAD_FF}f"]
        measures += delay_lines(node, node, f"y{index}", vdd)
        measures += level_lines(node, f"y{index}", (rises[index], falls[index], stop))
    return "\n".join(lines + control(measures, data, stop))


def code_levels(code):
    """S0, S1 of both 4:1 and S of the 2:1 for a code of the eight-tap line."""
    if not 0 <= code < 8:
        raise MeasureError(f"the line has no code {code}")
    return MUX4.levels(code & 3), MUX2.levels(code >> 2)


def line_lines(code, loads):
    """One eight-tap line set to one code, its nodes prefixed by the code."""
    prefix = f"c{code}"
    select, upper = code_levels(code)
    lines = []
    for stage in range(8):
        chain_in = "in" if stage == 0 else f"{prefix}_y{stage - 1}"
        lines += [f"X{prefix}_d{stage} {chain_in} {prefix}_t{stage} vdd 0 {prefix}_y{stage} {DELAY_CELL}",
                  f"C{prefix}_y{stage} {prefix}_y{stage} 0 {loads.hop_ff:.6g}f",
                  f"C{prefix}_t{stage} {prefix}_t{stage} 0 {loads.tap_ff:.6g}f"]
    for group in range(2):
        taps = " ".join(f"{prefix}_t{4 * group + tap}" for tap in range(4))
        lines += [f"X{prefix}_m{group} {taps} {' '.join(select)} vdd 0 {prefix}_m{group} {MUX4.name}",
                  f"C{prefix}_m{group} {prefix}_m{group} 0 {loads.mux_output_ff:.6g}f"]
    lines += [f"X{prefix}_s {prefix}_m0 {prefix}_m1 {' '.join(upper)} vdd 0 {prefix}_out {MUX2.name}",
              f"C{prefix}_out {prefix}_out 0 {loads.out_ff:.6g}f"]
    return lines


def line_deck(header, netlists, vdd, codes, loads, half_ns=LINE_HALF_NS):
    """Eight-tap lines of tapline_dly_1, two tapline_mux4_1 and one tapline_mux2_1, one line for each code,
    all driven from IN."""
    check_ports(netlists, DELAY_CELL, DELAY_PORTS)
    check_ports(netlists, MUX4.name, MUX4.ports)
    check_ports(netlists, MUX2.name, MUX2.ports)
    fall = START_NS + half_ns
    stop = fall + half_ns
    lines = [f"* Eight-tap line, codes {' '.join(str(code) for code in codes)}", f".include {header}",
             *(f".include {netlist}" for netlist in netlists), f"Vvdd vdd 0 {vdd:g}",
             edge_source("in", "in", vdd, START_NS, fall)]
    measures, names = [], []
    for code in codes:
        lines += line_lines(code, loads)
        name = f"code{code}"
        measures += delay_lines(name, "in", f"c{code}_out", vdd)
        measures += level_lines(name, f"c{code}_out", (START_NS, fall, stop))
        names.append(name)
    return "\n".join(lines + control(measures, names, stop))


# Results

def read_results(output, names, source):
    """Values that a deck echoed as 'result NAME VALUE' for every name, after checking ngspice's output for
    errors. A failed, missing, repeated or unreadable value is an error."""
    lines = [line.strip() for line in output.splitlines()]
    for line in lines:
        lowered = line.lower()
        if lowered.startswith("error") or "too small" in lowered or "aborted" in lowered:
            raise MeasureError(f"{source}: ngspice reported {line!r}")
    ended = END_OF_RESULTS in lines
    if ended:
        late = [line for line in lines[lines.index(END_OF_RESULTS) + 1:] if line.startswith("result")]
        if late:
            raise MeasureError(f"{source}: {late[0]!r} after the end of results")
    try:
        values = read_measures(lines, names, source=source)
    except CharacteriseError as error:
        raise MeasureError(str(error)) from None
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"{source}: {name} is not finite: {value!r}")
    if not ended:
        raise MeasureError(f"{source}: no '{END_OF_RESULTS}' line (truncated run?)")
    return values


def delays_ps(output, names, vdd, source):
    """Rise and fall delay in ps of each named path, {name: {"rise": ps, "fall": ps}}, after checking that
    each output started low, was high before its input fell and ended low."""
    values = read_results(output, result_names(names), source)
    delays = {}
    for name in names:
        for when, high in (("start", False), ("high", True), ("end", False)):
            level = values[f"{name}_{when}"]
            if abs(level - (vdd if high else 0)) > SETTLE_SHARE * vdd:
                raise MeasureError(f"{source}: {name} output is {level:.3f} V at its {when} check, not settled "
                                   f"{'high' if high else 'low'} (is the window too short?)")
        delays[name] = {edge: values[f"{name}_{edge}"] * 1e12 for edge in EDGES}
        for edge, delay in delays[name].items():
            if delay <= 0:
                raise MeasureError(f"{source}: {name} {edge} delay is {delay:.2f} ps, so its output moved before "
                                   "its input")
    return delays


def measure_delays(folder, deck, names, vdd):
    """Run a deck in its own folder and read the named paths' delays from its output."""
    output = run_deck(folder, deck)
    return delays_ps(output, names, vdd, str(folder / "ngspice.out"))


def spread(delays, what):
    """Greatest minus least delay over their mean."""
    delays = list(delays)
    if len(delays) < 2:
        raise MeasureError(f"{what}: a spread needs at least two delays, not {len(delays)}")
    if min(delays) <= 0:
        raise MeasureError(f"{what}: a delay of {min(delays):.2f} ps is not above 0")
    return (max(delays) - min(delays)) / (sum(delays) / len(delays))


def steps(delays):
    """delay(k) minus delay(k - 1) for k from 1, delays in code order."""
    return [later - earlier for earlier, later in zip(delays, delays[1:])]


def step_ratio(found, what):
    """Greatest step over least step. A step that is not above 0 has no ratio and is an error."""
    if not found:
        raise MeasureError(f"{what}: no steps")
    least = min(found)
    if least <= 0:
        raise StepError(f"{what}: step {found.index(least) + 1} is {least:.3f} ps, not above 0, so the delay does not "
                        "rise with the code")
    return max(found) / least
