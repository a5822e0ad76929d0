# Verilog models and datasheets from Liberty
import os
import re
from itertools import product
from pathlib import Path

from tapline.characterise import (KIT, NOMINAL_LOAD_PF, NOMINAL_SLEW_NS, PUSH_OUT_SHARE, CharacteriseError,
                                  greatest, read_toml)
from tapline.library import lef_size as read_lef_size
from tapline.liberty import (CONSTRAINT_AXES, DELAY_AXES, Curve, LibertyError, Table, constraint, read,
                             related_groups, timing)
from tapline.logic import Function, FunctionError
from tapline.receiver_figures import read_figures

# CoreSite
SITE_WIDTH_UM = 0.48
SITE_HEIGHT_UM = 3.78

# Loads of the datasheet timing tables
SHEET_LOADS_PF = (0.001, 0.004, 0.025)
MAX_LEAKAGE_ROWS = 8

UNITS = (("time_unit", "1ns"), ("voltage_unit", "1V"), ("leakage_power_unit", "1pW"))
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")

# Kit Liberty file for each tapline corner name
KIT_PROCESS = {"tt": "typ", "ss": "slow", "ff": "fast"}

RUN = ("the characterisation run of `make lib` (scripts/characterise.py with ngspice "
       "on the netlist that `signoff extract` writes)")
RECEIVER_RUN = ("the receiver runs of the same `make lib` (scripts/characterise.py with ngspice on the same "
                "netlist)")


class ViewError(Exception):
    pass


class Library:
    """A Liberty file in the units that the views print."""

    def __init__(self, path):
        self.path = Path(path)
        self.name = self.path.name
        # Name the file in every message, because the tokenizer's messages give only a line
        try:
            self.group = read(self.path)
        except LibertyError as error:
            message = str(error)
            raise ViewError(message if str(self.path) in message else f"{self.path}: {message}") from None
        # Check the units that the figures are printed in
        for key, unit in UNITS:
            value = self.group.attributes.get(key)
            if value is None or value.lower() != unit.lower():
                raise ViewError(f"{self.name} gives {key} {value!r}, expected {unit}")
        load = self.group.complex.get("capacitive_load_unit")
        if not load or [value.strip().lower() for value in load[0]] != ["1", "pf"]:
            raise ViewError(f"{self.name} gives capacitive_load_unit {load!r}, expected (1, pf)")

    def cell(self, name):
        found = self.group.children("cell", name)
        if not found:
            raise ViewError(f"cell {name} is not in {self.name}")
        if len(found) > 1:
            raise ViewError(f"cell {name} appears {len(found)} times in {self.name}")
        return found[0]

    def number(self, key):
        try:
            return self.group.number(key)
        except LibertyError as error:
            raise ViewError(f"{self.name}: {error}") from None


def signal_pins(cell, source):
    """Input and output pins in Liberty order."""
    for kind in ("bus", "bundle"):
        if cell.children(kind):
            raise ViewError(f"cell {cell.name} in {source} has a {kind}, which the views cannot print")
    pins = cell.children("pin")
    for pin in pins:
        direction = pin.attributes.get("direction")
        if direction not in ("input", "output"):
            raise ViewError(f"cell {cell.name} pin {pin.name} in {source} has direction {direction!r}, "
                            f"expected input or output")
    return pins


class FlipFlop:
    """The ff group of a cell: its state names, clock pin and next state."""

    def __init__(self, cell, source):
        groups = cell.children("ff")
        where = f"cell {cell.name} in {source}"
        if len(groups) != 1:
            raise ViewError(f"{where} has {len(groups)} ff groups, expected one")
        group = groups[0]
        if len(group.arguments) != 2:
            raise ViewError(f"{where}: its ff group names {len(group.arguments)} state variables, expected two")
        self.state, self.inverted = group.arguments
        for key in ("clocked_on", "next_state"):
            if key not in group.attributes:
                raise ViewError(f"{where}: its ff group has no {key}")
        for key in group.attributes:
            if key not in ("clocked_on", "next_state", "clear"):
                raise ViewError(f"{where}: its ff group has {key}, which the views cannot print")
        self.clear = group.attributes.get("clear")
        self.clock = group.attributes["clocked_on"].strip()
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", self.clock):
            raise ViewError(f"{where}: clocked_on {self.clock!r} is not a single pin, which the views cannot print")
        try:
            self.next_state = Function(group.attributes["next_state"])
        except FunctionError as error:
            raise ViewError(f"{where}: next_state: {error}") from None


def flip_flop(cell, source):
    """The cell's ff group, or None for a gate."""
    return FlipFlop(cell, source) if cell.children("ff") else None


def functions(cell, pins, source):
    """Each output's function, checked against the cell's inputs and state variables."""
    inputs = [pin.name for pin in pins if pin.attributes["direction"] == "input"]
    state = flip_flop(cell, source)
    if state:
        for name in [state.clock, *state.next_state.inputs]:
            if name not in inputs:
                raise ViewError(f"cell {cell.name} in {source}: its ff group uses {name}, which is not an input")
        inputs = inputs + [state.state, state.inverted]
    found = {}
    for pin in pins:
        if pin.attributes["direction"] != "output":
            continue
        where = f"cell {cell.name} pin {pin.name} in {source}"
        if "function" not in pin.attributes:
            raise ViewError(f"{where} has no function")
        try:
            function = Function(pin.attributes["function"])
        except FunctionError as error:
            raise ViewError(f"{where}: {error}") from None
        for name in function.inputs:
            if name not in inputs:
                raise ViewError(f"{where}: function uses {name}, which is not an input of the cell")
        if state and set(function.inputs) - {state.state, state.inverted}:
            raise ViewError(f"{where}: a flip-flop output that depends on more than its state, which the views "
                            f"cannot print")
        found[pin.name] = function
    return found


def arcs(cell, outputs, source):
    """(output, related input, timing group) for every arc, in pin order."""
    inputs = [pin.name for pin in cell.children("pin") if pin.attributes.get("direction") == "input"]
    found = []
    for output, function in outputs.items():
        where = f"cell {cell.name} pin {output} in {source}"
        related = set()
        for group in cell.child("pin", output).children("timing"):
            kind = group.attributes.get("timing_type", "combinational")
            if kind != "combinational":
                raise ViewError(f"{where} has a {kind} arc, which the views cannot print")
            names = group.attributes.get("related_pin", "").split()
            if not names:
                raise ViewError(f"{where} has a timing group without related_pin")
            for name in names:
                if name not in inputs:
                    raise ViewError(f"{where} has an arc from {name}, which is not an input of the cell")
                found.append((output, name, group))
                related.add(name)
        for name in function.inputs:
            if name not in related:
                raise ViewError(f"{where} depends on {name} but has no arc from it")
    return found


def figure(group, kind, slew, load, where, axes=None):
    """One table value in the file's units; a missing table or a point past its range is an error. With no
    load, the table must have one index."""
    tables = group.children(kind)
    if len(tables) != 1:
        raise ViewError(f"{where} has {len(tables)} {kind} tables, expected one")
    try:
        if load is None:
            return Curve.from_group(tables[0]).lookup(slew)
        return Table.from_group(tables[0], axes or DELAY_AXES).lookup(slew, load)
    except LibertyError as error:
        raise ViewError(f"{where}, {kind}: {error}") from None


def constraint_group(cell, pin, kind, related, source):
    try:
        return constraint(cell, pin, kind, related)
    except LibertyError as error:
        raise ViewError(f"{source}: {error}") from None


def sequential_figures(cell, state, source, data_slew=NOMINAL_SLEW_NS, clock_slew=NOMINAL_SLEW_NS):
    """Setup, hold and pulse width of a flip-flop in ns at one data and clock slew:
    {("setup", "rise"): ..., ("width", "high"): ...}."""
    data, = state.next_state.inputs
    where = f"cell {cell.name} pin {data} in {source}"
    found = {}
    for kind in ("setup", "hold"):
        group = constraint_group(cell, data, f"{kind}_rising", state.clock, source)
        for edge in ("rise", "fall"):
            found[(kind, edge)] = figure(group, f"{edge}_constraint", data_slew, clock_slew, f"{where}, {kind}",
                                         CONSTRAINT_AXES)
    group = constraint_group(cell, state.clock, "min_pulse_width", state.clock, source)
    where = f"cell {cell.name} pin {state.clock} in {source}, min_pulse_width"
    found[("width", "high")] = figure(group, "rise_constraint", clock_slew, None, where)
    found[("width", "low")] = figure(group, "fall_constraint", clock_slew, None, where)
    return found


def write_all(files):
    """Write every file or none, through temporary names that are renamed once all are written."""
    staged = []
    try:
        for path, text in files.items():
            path = Path(path)
            path.parent.mkdir(parents=True, exist_ok=True)
            temporary = path.with_name(f".{path.name}.partial")
            staged.append((temporary, path))
            temporary.write_text(text, encoding="utf-8")
    except OSError as error:
        for temporary, _ in staged:
            temporary.unlink(missing_ok=True)
        raise ViewError(f"cannot write {path}: {error}") from None
    for temporary, path in staged:
        temporary.replace(path)
    return [path for _, path in staged]


# Verilog

def verilog_model(library, name):
    """A behavioural model with the nominal delays of each arc in its specify block."""
    cell = library.cell(name)
    pins = signal_pins(cell, library.name)
    lines = [f"// Generated by scripts/write_verilog.py from {library.name}; do not edit",
             "`timescale 1ns/1ps", "`celldefine"]
    if not pins:
        return "\n".join(lines + [f"module {name} ();", "endmodule", "`endcelldefine", ""])

    # Look up every arc at the nominal point
    outputs = functions(cell, pins, library.name)
    state = flip_flop(cell, library.name)
    if state:
        return "\n".join(lines + flip_flop_model(library, cell, pins, outputs, state))
    paths = []
    for output, related, group in arcs(cell, outputs, library.name):
        where = f"cell {name} pin {output} from {related} in {library.name}"
        rise = figure(group, "cell_rise", NOMINAL_SLEW_NS, NOMINAL_LOAD_PF, where)
        fall = figure(group, "cell_fall", NOMINAL_SLEW_NS, NOMINAL_LOAD_PF, where)
        paths.append(f"    ({related} => {output}) = ({rise:.3f}, {fall:.3f});")

    # Print ports, functions and paths
    lines.append(f"module {name} ({', '.join(pin.name for pin in pins)});")
    lines += [f"  {pin.attributes['direction']} {pin.name};" for pin in pins]
    lines.append("")
    lines += [f"  assign {output} = {function.verilog()};" for output, function in outputs.items()]
    lines += ["", "  specify", *paths, "  endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def flip_flop_model(library, cell, pins, outputs, state):
    """Module text of a flip-flop that starts unknown, as the cell powers up, and goes unknown again on a
    timing violation."""
    source = library.name
    if state.clear:
        raise ViewError(f"cell {cell.name} in {source} has a clear, which the views cannot print")
    data = state.next_state.inputs
    if len(data) != 1:
        raise ViewError(f"cell {cell.name} in {source}: next_state uses {len(data)} pins, and the views print "
                        f"setup and hold for one")
    data, = data
    names = [pin.name for pin in pins]

    # Look up the paths and limits at the nominal point
    paths = []
    for output in outputs:
        where = f"cell {cell.name} pin {output} from {state.clock} in {source}"
        groups = related_groups(cell, output, "timing", state.clock)
        if len(groups) != 1 or groups[0].attributes.get("timing_type") != "rising_edge":
            raise ViewError(f"{where} has no single rising_edge arc")
        rise = figure(groups[0], "cell_rise", NOMINAL_SLEW_NS, NOMINAL_LOAD_PF, where)
        fall = figure(groups[0], "cell_fall", NOMINAL_SLEW_NS, NOMINAL_LOAD_PF, where)
        paths.append(f"    (posedge {state.clock} => ({output} +: {data})) = ({rise:.3f}, {fall:.3f});")
    limits = sequential_figures(cell, state, source)
    # Take one value for both data edges, as $setuphold does
    setup = greatest([limits[("setup", "rise")], limits[("setup", "fall")]], f"{cell.name} setup")
    hold = greatest([limits[("hold", "rise")], limits[("hold", "fall")]], f"{cell.name} hold")

    lines = [f"module {cell.name} ({', '.join(names)});"]
    lines += [f"  {pin.attributes['direction']} {pin.name};" for pin in pins]
    lines += ["", f"  reg {state.state};", "  reg notifier;", ""]
    lines += [f"  always @(posedge {state.clock}) {state.state} <= {state.next_state.verilog()};",
              f"  always @(notifier) {state.state} <= 1'bx;"]
    if any(state.inverted in function.inputs for function in outputs.values()):
        lines.append(f"  wire {state.inverted} = ~{state.state};")
    lines += [f"  assign {output} = {function.verilog()};" for output, function in outputs.items()]
    lines += ["", "  specify", *paths,
              f"    $setuphold(posedge {state.clock}, {data}, {setup:.3f}, {hold:.3f}, notifier);",
              f"    $width(posedge {state.clock}, {limits[('width', 'high')]:.3f}, 0, notifier);",
              f"    $width(negedge {state.clock}, {limits[('width', 'low')]:.3f}, 0, notifier);",
              "  endspecify", "endmodule", "`endcelldefine", ""]
    return lines


# Datasheets

def kit_library_path(library):
    """The kit's Liberty file at the corner of a tapline Liberty file, by the kit's naming."""
    match = re.fullmatch(r"tapline_([a-z]+)_(\w+)\.lib", library.name)
    if not match or match.group(1) not in KIT_PROCESS:
        raise ViewError(f"cannot tell the kit corner of {library.name}, so give the kit's Liberty file "
                        f"with --kit-lib-tt or --kit-lib-ss")
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    name = f"sg13g2_stdcell_{KIT_PROCESS[match.group(1)]}_{match.group(2)}.lib"
    return root / KIT / "libs.ref" / "sg13g2_stdcell" / "lib" / name


def check_corner(library, kit):
    """The kit's file must be at the same supply, temperature and thresholds as ours."""
    for key, unit in (("nom_voltage", "V"), ("nom_temperature", "C")):
        ours, theirs = library.number(key), kit.number(key)
        if abs(ours - theirs) > 1e-6:
            raise ViewError(f"{kit.name} is at {theirs:g} {unit} but {library.name} is at {ours:g} {unit}")
    for key in THRESHOLDS:
        ours, theirs = library.number(key), kit.number(key)
        if ours != theirs:
            raise ViewError(f"{key} is {theirs:g} in {kit.name} but {ours:g} in {library.name}")


def read_description(path):
    try:
        return read_toml(path, "cell description")
    except CharacteriseError as error:
        raise ViewError(str(error)) from None


def lef_size(path, name):
    try:
        return read_lef_size(path, name)
    except CharacteriseError as error:
        raise ViewError(str(error)) from None


def lef_class(path, name):
    """The CLASS of a macro in its LEF abstract, such as CORE or BLOCK."""
    lef_size(path, name)
    macro = re.search(rf"^MACRO\s+{re.escape(name)}\s*$(.*?)^END\s+{re.escape(name)}\s*$", Path(path).read_text(),
                      re.MULTILINE | re.DOTALL)
    found = re.search(r"^\s*CLASS\s+(\w+)", macro.group(1), re.MULTILINE)
    if not found:
        raise ViewError(f"LEF {path} gives no CLASS for {name}")
    return found.group(1)


def spoken(items):
    """Items as a sentence lists them: a, b and c."""
    items = list(items)
    return " and ".join(items) if len(items) < 3 else f"{', '.join(items[:-1])} and {items[-1]}"


def whole(value, what):
    count = round(value)
    if count < 1 or abs(value - count) > 1e-6:
        raise ViewError(f"{what} is {value:.4f} sites, not a whole number")
    return count


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + " --- |" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def picoseconds(value):
    return f"{value * 1000:.0f}"


def femtofarads(value):
    return f"{value * 1000:.2f}"


def femtojoules(value):
    return f"{value * 1000:.1f}"


def picowatts(value):
    return f"{value:.1f}"


def fact(group, key, where):
    try:
        return group.number(key)
    except LibertyError as error:
        raise ViewError(f"{where}: {error}") from None


def states(pins, outputs):
    """Every input state with the outputs it sets, as {pin: 0 or 1}."""
    inputs = [pin.name for pin in pins if pin.attributes["direction"] == "input"]
    found = []
    for values in product((0, 1), repeat=len(inputs)):
        state = dict(zip(inputs, values))
        state.update({name: function(state) for name, function in outputs.items()})
        found.append(state)
    return found


def leakage(cell, state, where):
    """The leakage_power value whose when condition holds in a state."""
    found = []
    for group in cell.children("leakage_power"):
        if "when" not in group.attributes:
            continue
        try:
            holds = Function(group.attributes["when"])(state)
        except FunctionError as error:
            raise ViewError(f"{where}: leakage condition {group.attributes['when']!r}: {error}") from None
        if holds:
            found.append(group)
    label = ", ".join(f"{name} = {value}" for name, value in state.items())
    if len(found) != 1:
        raise ViewError(f"{where} has {len(found)} leakage_power values for {label}, expected one")
    return fact(found[0], "value", where)


def energy(cell, output, related, where):
    """Internal energy of a rising plus a falling output edge at the nominal point, in pJ, from the
    default group where states have their own."""
    groups = related_groups(cell, output, "internal_power", related)
    if len(groups) != 1:
        raise ViewError(f"{where} has {len(groups)} internal_power groups from {related}, expected one")
    return sum(figure(groups[0], kind, NOMINAL_SLEW_NS, NOMINAL_LOAD_PF, where)
               for kind in ("rise_power", "fall_power"))


def load_label(load):
    return f"{load * 1000:g}"


class Side:
    """One cell, tapline's or the kit's, at every corner."""

    def __init__(self, name, libraries):
        self.name = name
        self.libraries = libraries
        self.cells = [library.cell(name) for library in libraries]

    def where(self, index, pin=None, related=None):
        text = f"cell {self.name}"
        if pin:
            text += f" pin {pin}"
        if related:
            text += f" from {related}"
        return f"{text} in {self.libraries[index].name}"

    def arc(self, index, output, related):
        try:
            return timing(self.cells[index], output, related)
        except LibertyError as error:
            raise ViewError(f"{self.libraries[index].name}: {error}") from None

    def capacitance(self, pin):
        return [femtofarads(fact(cell.child("pin", pin), "capacitance", self.where(index, pin)))
                for index, cell in enumerate(self.cells)]


class Sheet:
    """A user-guide page of one cell, with the nearest kit cell beside it at every corner.

    corners and kits are lists of (label, Library) in the same corner order. The kits are not read for a cell
    that names no kit cell.
    """

    def __init__(self, name, corners, kits, description_path, lef_path, receiver_path=None):
        self.name = name
        self.labels = [label for label, _ in corners]
        self.ours = Side(name, [library for _, library in corners])
        self.first = self.ours.libraries[0]
        self.description_path = description_path
        self.lef_path = Path(lef_path)
        self.description = read_description(description_path)

        # Check the pins against every corner and the description
        self.pins = signal_pins(self.ours.cells[0], self.first.name)
        layout = [(pin.name, pin.attributes["direction"]) for pin in self.pins]
        for index, cell in enumerate(self.ours.cells[1:], 1):
            source = self.ours.libraries[index].name
            other = [(pin.name, pin.attributes["direction"]) for pin in signal_pins(cell, source)]
            if other != layout:
                raise ViewError(f"cell {name} has pins {other} in {source} but {layout} in {self.first.name}")
        self.outputs = functions(self.ours.cells[0], self.pins, self.first.name)
        self.state = flip_flop(self.ours.cells[0], self.first.name)
        self.physical = not self.pins
        if self.physical != bool(self.description.get("physical", False)):
            raise ViewError(f"{description_path} and {self.first.name} disagree on whether {name} is physical")
        described = sorted([*self.description.get("inputs", []), *self.description.get("outputs", {})])
        if described != sorted(pin.name for pin in self.pins):
            raise ViewError(f"{description_path} names pins {described} but {self.first.name} has "
                            f"{sorted(pin.name for pin in self.pins)}")

        # Find the nearest kit cell and its pins
        if "kit_cell" in self.description and "no_kit_cell" in self.description:
            raise ViewError(f"{description_path} gives both kit_cell and no_kit_cell")
        self.kit = None
        self.kit_pins = {}
        self.kit_outputs = {}
        if "kit_cell" in self.description:
            self.kit_pins = self.description.get("kit_pins", {})
            for pin in self.pins:
                if not isinstance(self.kit_pins.get(pin.name), str):
                    raise ViewError(f"{description_path} gives no kit pin for {name} pin {pin.name}")
            self.kit = Side(self.description["kit_cell"], [library for _, library in kits])
            for index, cell in enumerate(self.kit.cells):
                present = {pin.name: pin.attributes.get("direction") for pin in cell.children("pin")}
                for pin in self.pins:
                    direction = pin.attributes["direction"]
                    if present.get(self.kit_pins[pin.name]) != direction:
                        raise ViewError(f"{self.kit.where(index)} has no {direction} pin "
                                        f"{self.kit_pins[pin.name]} for {name} pin {pin.name}")
            kit_cell = self.kit.cells[0]
            self.kit_outputs = functions(kit_cell, signal_pins(kit_cell, self.kit.libraries[0].name),
                                         self.kit.libraries[0].name)
            self.kit_state = flip_flop(kit_cell, self.kit.libraries[0].name)
            if bool(self.kit_state) != bool(self.state):
                raise ViewError(f"{description_path}: {self.kit.name} and {name} must both be flip-flops or both not")
            self.kit_held = self.description.get("kit_held", {})
            kit_inputs = [pin.name for pin in signal_pins(kit_cell, self.kit.libraries[0].name)
                          if pin.attributes["direction"] == "input"]
            for pin, value in self.kit_held.items():
                if pin not in kit_inputs or pin in self.kit_pins.values() or value not in (0, 1):
                    raise ViewError(f"{description_path}: kit_held must hold other inputs of {self.kit.name} at 0 "
                                    f"or 1, not {pin} = {value!r}")
        elif not self.physical:
            reason = self.description.get("no_kit_cell")
            if not isinstance(reason, str) or not reason.strip():
                raise ViewError(f"{description_path} names no kit_cell for {name}, nor says in no_kit_cell why "
                                f"none is compared")
            if self.state:
                raise ViewError(f"{description_path}: a flip-flop's datasheet needs a kit_cell")

        # Read the receiver figures of a receiver
        self.receiver_path = receiver_path and Path(receiver_path)
        self.receiver = None
        if self.description.get("receiver"):
            if receiver_path is None:
                raise ViewError(f"{name} is a receiver, so its datasheet needs its receiver figures")
            try:
                self.receiver = read_figures(receiver_path, name)
            except CharacteriseError as error:
                raise ViewError(str(error)) from None

    def source(self):
        """The sentence that names the runs behind the figures."""
        text = f"The {'tapline ' if self.kit else ''}figures come from {RUN}"
        if self.kit:
            files = " and ".join(f"`{library.name}`" for library in self.kit.libraries)
            text += f", and the kit figures are read or interpolated from {files}"
        return text + "."

    def text(self):
        lines = self.title() + self.function() + self.pin_table() + self.size()
        if self.state:
            lines += self.clock_timing() + self.constraints() + self.leakage() + self.pin_energy()
        elif not self.physical:
            lines += self.timing() + self.leakage() + self.energy()
        if self.receiver:
            lines += self.receiver_figures()
        return "\n".join(lines).rstrip("\n") + "\n"

    def title(self):
        sources = [library.name for library in self.ours.libraries] + [str(self.description_path)]
        if self.receiver:
            sources.append(str(self.receiver_path))
        lines = [f"<!-- Generated by scripts/write_datasheet.py from {', '.join(sources[:-1])} and {sources[-1]}; "
                 f"do not edit -->", f"# {self.name}", ""]
        text = self.description.get("description", "").strip()
        if not text:
            raise ViewError(f"{self.description_path} has no description")
        lines += [text.rstrip(".") + ".", ""]
        corners = [f"the {label} corner ({library.number('nom_voltage'):g} V, "
                   f"{library.number('nom_temperature'):g} °C)" for label, library in zip(self.labels,
                                                                                           self.ours.libraries)]
        if not self.physical:
            lines.append(f"Figures are given at {' and '.join(corners)}.")
        if self.kit:
            lines.append(f"Every table sets the figures of `{self.kit.name}`, the nearest kit cell, beside those "
                         f"of `{self.name}` at the same corner, so you can compare the two directly.")
            lines.append(self.source())
        elif self.physical:
            lines.append("The kit has no such cell, because its cells carry their own ties.")
        else:
            reason = self.description["no_kit_cell"].strip().rstrip(".")
            lines.append(f"No kit cell is set beside it, because {reason}.")
            lines.append(self.source())
        return lines + [""]

    def function(self):
        lines = ["## Function", ""]
        if self.state:
            return lines + self.flip_flop_function()
        if self.physical:
            return lines + [f"`{self.name}` is a physical cell with no signal pins, so it has no timing, energy "
                            f"or leakage figures.", ""]
        lines += ["```", *(f"{output} = {function.text}" for output, function in self.outputs.items()), "```", ""]
        if not self.kit:
            return lines
        used = dict.fromkeys(self.kit_pins[output] for output in self.outputs)
        equations = " and ".join(f"`{output} = {self.kit_outputs[output].text}`" for output in used)
        return lines + [f"`{self.kit.name}` gives {equations}.", ""]

    def pin_table(self):
        lines = ["## Pins", ""]
        supplies = [(group.name, group.attributes.get("pg_type", "").replace("_", " "))
                    for group in self.ours.cells[0].children("pg_pin")]
        if self.physical:
            return lines + table(["Pin", "Type"], [[pin, kind] for pin, kind in supplies]) + [""]

        # Tabulate signal pins, capacitance for inputs only
        rows = []
        for pin in self.pins:
            if pin.name in self.outputs:
                row = [pin.name, "output", self.outputs[pin.name].text, *["–"] * len(self.labels)]
                kit = [self.kit_pins.get(pin.name), *["–"] * len(self.labels)]
            else:
                row = [pin.name, "input", "–", *self.ours.capacitance(pin.name)]
                kit = [self.kit_pins.get(pin.name),
                       *(self.kit.capacitance(self.kit_pins[pin.name]) if self.kit else [])]
            rows.append(row + kit if self.kit else row)
        header = ["Pin", "Direction", "Function", *(f"{label} (fF)" for label in self.labels)]
        if self.kit:
            header += ["Kit pin", *(f"Kit {label} (fF)" for label in self.labels)]
        lines += table(header, rows) + [""]
        lines += ["The figures are pin capacitance, and a dash marks one that does not apply to the pin.", ""]
        if supplies:
            lines += [f"The supply pins are {spoken(f'{pin} ({kind})' for pin, kind in supplies)}.", ""]
        bias = self.description.get("bias", {})
        if bias:
            held = " and ".join(f"{port} at {volts:g} V" for port, volts in bias.items())
            lines += [f"Every figure on this page is taken with {held}.", ""]
        return lines

    def size(self):
        width, height = lef_size(self.lef_path, self.name)
        sites = whole(width / SITE_WIDTH_UM, f"the width of {self.name}") * whole(
            height / SITE_HEIGHT_UM, f"the height of {self.name}")

        # Check the Liberty area against the LEF at every corner
        areas = [fact(cell, "area", self.ours.where(index)) for index, cell in enumerate(self.ours.cells)]
        for index, area in enumerate(areas):
            if abs(area - width * height) > 1e-3:
                raise ViewError(f"{self.ours.where(index)} gives area {area:g} um^2 but {self.lef_path} "
                                f"gives {width * height:g} um^2")

        header = ["", f"`{self.name}`"]
        rows = [["Area (µm²)", f"{areas[0]:.2f}"], ["Size (sites)", str(sites)]]
        note = (f"A site is the kit's CoreSite, {SITE_WIDTH_UM:g} µm by {SITE_HEIGHT_UM:g} µm. The tapline size "
                f"comes from the LEF abstract `{self.lef_path.name}`.")
        if lef_class(self.lef_path, self.name) == "BLOCK":
            rows[1:] = [["Width (sites)", str(whole(width / SITE_WIDTH_UM, f"the width of {self.name}"))],
                        ["Height (rows)", str(whole(height / SITE_HEIGHT_UM, f"the height of {self.name}"))]]
            note = (f"A site is the kit's CoreSite, {SITE_WIDTH_UM:g} µm by {SITE_HEIGHT_UM:g} µm, and a row is one "
                    f"site high. The size comes from the LEF abstract `{self.lef_path.name}`, whose class is BLOCK, "
                    f"so you place the cell as a macro over whole rows, not within a row.")
        if self.kit:
            kit_area = fact(self.kit.cells[0], "area", self.kit.where(0))
            header.append(f"`{self.kit.name}`")
            rows[0].append(f"{kit_area:.2f}")
            rows[1].append(str(whole(kit_area / (SITE_WIDTH_UM * SITE_HEIGHT_UM), f"the area of {self.kit.name}")))
            note += " The kit size is its area over the area of a site."
        return ["## Size", "", *table(header, rows), "", note, ""]

    def timing(self):
        threshold = {key: self.first.number(key) for key in THRESHOLDS}
        for rise, fall in zip(THRESHOLDS[::2], THRESHOLDS[1::2]):
            if threshold[rise] != threshold[fall]:
                raise ViewError(f"{self.first.name} gives {rise} {threshold[rise]:g} but {fall} "
                                f"{threshold[fall]:g}, and the datasheet quotes one threshold for both edges")
        lines = ["## Timing", ""]
        lines += [f"Every figure is at an input slew of {picoseconds(NOMINAL_SLEW_NS)} ps. Delays run from "
                  f"{threshold['input_threshold_pct_rise']:g} % of the input swing to "
                  f"{threshold['output_threshold_pct_rise']:g} % of the output swing, and transitions from "
                  f"{threshold['slew_lower_threshold_pct_rise']:g} % to "
                  f"{threshold['slew_upper_threshold_pct_rise']:g} % of the output swing. The "
                  f"{load_label(NOMINAL_LOAD_PF)} fF load is "
                  f"{'the' if self.receiver else 'about one chain hop of the delay macro, and it is the'} "
                  f"point that the Verilog models quote.", ""]
        if self.receiver:
            lines += ["The trigger switches at its own thresholds (see the receiver figures below), not at 50 % of the "
                      "input swing, so the delay grows with the input slew more than a plain buffer's.", ""]
        for output in self.outputs:
            kit_output = self.kit_pins.get(output)
            rows = []
            for name, related, _ in arcs(self.ours.cells[0], self.outputs, self.first.name):
                if name != output:
                    continue
                for index, label in enumerate(self.labels):
                    ours = self.ours.arc(index, output, related)
                    kit = self.kit.arc(index, kit_output, self.kit_pins[related]) if self.kit else None
                    for load in SHEET_LOADS_PF:
                        row = [related, label, load_label(load)]
                        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                            row.append(picoseconds(figure(ours, kind, NOMINAL_SLEW_NS, load,
                                                          self.ours.where(index, output, related))))
                            if kit:
                                row.append(picoseconds(figure(kit, kind, NOMINAL_SLEW_NS, load, self.kit.where(
                                    index, kit_output, self.kit_pins[related]))))
                        rows.append(row)
            if not self.kit:
                header = ["From", "Corner", "Load (fF)", "Rise (ps)", "Fall (ps)", "Rise transition (ps)",
                          "Fall transition (ps)"]
                lines += [f"### To {output}", "", *table(header, rows), ""]
                continue
            header = ["From", "Corner", "Load (fF)", "Rise (ps)", "Kit", "Fall (ps)", "Kit",
                      "Rise transition (ps)", "Kit", "Fall transition (ps)", "Kit"]
            pairs = ", ".join(f"{related} to {self.kit_pins[related]}" for name, related, _ in
                              arcs(self.ours.cells[0], self.outputs, self.first.name) if name == output)
            lines += [f"### To {output}", "",
                      f"The kit columns are those of `{self.kit.name}` to {kit_output}, from the pins that stand for "
                      f"the tapline inputs ({pairs}).", "", *table(header, rows), ""]
        return lines

    def leakage_states(self):
        """Every state as (label, our pins, the kit's pins): inputs and, for a flip-flop, the stored bit."""
        found = []
        if self.state:
            inputs = [pin.name for pin in self.pins if pin.name not in self.outputs]
            for values in product((0, 1), repeat=len(inputs) + 1):
                state = dict(zip(inputs, values))
                stored = {self.state.state: values[-1], self.state.inverted: 1 - values[-1]}
                state.update({name: function(stored) for name, function in self.outputs.items()})
                kit_state = {self.kit_pins[pin]: value for pin, value in state.items()}
                kit_state.update(self.kit_held)
                label = ", ".join(f"{pin} = {value}" for pin, value in state.items())
                found.append((label, state, kit_state))
            return found
        kit_functions = {self.kit_pins[output]: self.kit_outputs[self.kit_pins[output]] for output in self.outputs
                         if self.kit}
        for state in states(self.pins, self.outputs):
            inputs = {pin: value for pin, value in state.items() if pin not in self.outputs}
            kit_state = None
            if self.kit:
                kit_state = {self.kit_pins[pin]: value for pin, value in inputs.items()}
                kit_state.update({pin: function(kit_state) for pin, function in kit_functions.items()})
            found.append((", ".join(f"{pin} = {value}" for pin, value in inputs.items()), state, kit_state))
        return found

    def leakage(self):
        ours = []
        kits = []
        labels = []
        for label, state, kit_state in self.leakage_states():
            labels.append(label)
            ours.append([leakage(cell, state, self.ours.where(index)) for index, cell in enumerate(self.ours.cells)])
            kits.append([leakage(cell, kit_state, self.kit.where(index)) for index, cell in enumerate(self.kit.cells)]
                        if self.kit else [])
        sides = (self.ours, self.kit) if self.kit else (self.ours,)
        cell_row = ["Cell", *(picowatts(fact(cell, "cell_leakage_power", side.where(index)))
                              for side in sides for index, cell in enumerate(side.cells))]
        header = ["State" if self.state else "Input state", *(f"{label} (pW)" for label in self.labels),
                  *(f"Kit {label} (pW)" for label in self.labels if self.kit)]

        # Give every state of a small cell, and the least and greatest of a larger one
        if len(labels) <= MAX_LEAKAGE_ROWS:
            rows = [[label, *map(picowatts, our), *map(picowatts, kit)] for label, our, kit in zip(labels, ours, kits)]
            note = ("The kit cell is set to the same state on the pins that stand for the tapline inputs. The cell row "
                    "is the cell_leakage_power of each file.")
            if not self.kit:
                note = ("Each figure is the DC power of VDD and of every input held high. The cell row is the "
                        "cell_leakage_power of each file.")
            if self.state:
                held = " and ".join(f"{pin} at {value}" for pin, value in self.kit_held.items())
                note = (f"{', '.join(self.outputs)} is the stored bit. The kit cell is set to the same state on the "
                        f"pins that stand for the tapline pins" + (f", with {held}" if held else "")
                        + ". The cell row is the cell_leakage_power of each file.")
        else:
            columns = list(zip(*[our + kit for our, kit in zip(ours, kits)]))
            rows = [["Least", *(picowatts(min(values)) for values in columns)],
                    ["Greatest", *(picowatts(max(values)) for values in columns)]]
            note = (f"Each column gives the least and the greatest over the {len(labels)} input states, with the kit cell "
                    f"set to the same state on the pins that stand for the tapline inputs. The cell row is the "
                    f"cell_leakage_power of each file.")
            if not self.kit:
                note = (f"Each column gives the least and the greatest over the {len(labels)} input states. The cell "
                        f"row is the cell_leakage_power of each file.")
        return ["## Leakage", "", *table(header, rows + [cell_row]), "", note, ""]

    def energy(self):
        rows = []
        for output, related, _ in arcs(self.ours.cells[0], self.outputs, self.first.name):
            kit_output, kit_related = self.kit_pins.get(output), self.kit_pins.get(related)
            rows.append([output, related,
                         *(femtojoules(energy(cell, output, related, self.ours.where(index, output)))
                           for index, cell in enumerate(self.ours.cells)),
                         *(femtojoules(energy(cell, kit_output, kit_related, self.kit.where(index, kit_output)))
                           for index, cell in enumerate(self.kit.cells if self.kit else []))])
        header = ["Output", "From", *(f"{label} (fJ)" for label in self.labels),
                  *(f"Kit {label} (fJ)" for label in self.labels if self.kit)]
        note = (f"Each figure is the internal energy of one rising and one falling output edge, added, at an input "
                f"slew of {picoseconds(NOMINAL_SLEW_NS)} ps and a load of {load_label(NOMINAL_LOAD_PF)} fF. It "
                f"leaves out the energy that charges the load itself, so you must add C V² for every rising edge.")
        related = [row[1] for row in rows]
        if len(related) != len(set(related)):
            note += (" Where one input drives several outputs, each output's figure holds the energy of the whole "
                     "cell for that input's edges, so count only one of them.")
        return ["## Energy", "", *table(header, rows), "", note, ""]

    def receiver_figures(self):
        corners = self.receiver["corner"]
        pin, = [pin.name for pin in self.pins if pin.name not in self.outputs]
        output, = self.outputs

        # Check the corners that the Liberty files share
        for label, library in zip(self.labels, self.ours.libraries):
            values = corners.get(label)
            if values is None:
                raise ViewError(f"{self.receiver_path} has no corner {label}")
            for key, unit, stated in (("vdd", "V", "nom_voltage"), ("temp", "C", "nom_temperature")):
                if abs(values[key] - library.number(stated)) > 1e-6:
                    raise ViewError(f"{self.receiver_path} gives corner {label} at {values[key]:g} {unit}, but "
                                    f"{library.name} is at {library.number(stated):g} {unit}")

        rows = [[label, f"{values['vdd']:g}", f"{values['temp']:g}", f"{values['lower_threshold']:.3f}",
                 f"{values['upper_threshold']:.3f}", f"{values['hysteresis']:.3f}",
                 f"{values['current_high'] * 1e12:.0f}", f"{values['current_low'] * 1e12:.0f}"]
                for label, values in corners.items()]
        header = ["Corner", "VDD (V)", "Temperature (°C)", "Lower threshold (V)", "Upper threshold (V)",
                  "Hysteresis (V)", f"Into {pin}, {pin} high (pA)", f"Into {pin}, {pin} low (pA)"]
        ramp = self.receiver["ramp_ns"] / 1000
        listed = spoken(corners)
        return ["## Receiver figures", "",
                f"The thresholds are the voltages at {pin} where {output} crosses half of VDD while {pin} rises "
                f"from 0 V to VDD in {ramp:g} µs and falls back in {ramp:g} µs. The hysteresis is the upper "
                f"threshold less the lower. The currents are the DC current into {pin} with {pin} held at VDD and "
                f"at 0 V, and a negative current flows out of {pin}.", "",
                *table(header, rows), "",
                f"The figures come from {RECEIVER_RUN}, at the {listed} corners of `{self.receiver['limits']}`, "
                f"each at its own temperature.", ""]

    # Flip-flops

    def flip_flop_function(self):
        state, kit = self.state, self.kit_state
        output, = self.outputs
        lines = ["```", f"{state.state} = {state.next_state.text} at the rising edge of {state.clock}",
                 *(f"{name} = {function.text}" for name, function in self.outputs.items()), "```", "",
                 f"{output} is unknown at power-up and stays so until the first rising edge of {state.clock} "
                 f"stores {state.next_state.text}, because the cell has no reset."]
        text = (f"`{self.kit.name}` stores {kit.next_state.text} at the rising edge of {kit.clock}")
        if kit.clear:
            held = " and ".join(f"{pin} at {value}" for pin, value in self.kit_held.items())
            text += f" and clears on `{kit.clear}`" + (f", which is held off with {held} in every kit figure" if held
                                                      else "")
        return lines + [text + ".", ""]

    def clock_timing(self):
        state = self.state
        output, = self.outputs
        kit_output, kit_clock = self.kit_pins[output], self.kit_pins[state.clock]
        macro = self.description.get("macro_load")
        loads = list(SHEET_LOADS_PF) + ([macro["load_pf"]] if macro else [])
        rows = []
        delays = {}
        for index, label in enumerate(self.labels):
            ours = self.ours.arc(index, output, state.clock)
            kit = self.kit.arc(index, kit_output, kit_clock)
            for load in loads:
                row = [label, load_label(load)]
                for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    value = figure(ours, kind, NOMINAL_SLEW_NS, load, self.ours.where(index, output, state.clock))
                    delays[(label, load, kind)] = value
                    row += [picoseconds(value), picoseconds(figure(kit, kind, NOMINAL_SLEW_NS, load,
                                                                   self.kit.where(index, kit_output, kit_clock)))]
                rows.append(row)
        header = ["Corner", "Load (fF)", "Rise (ps)", "Kit", "Fall (ps)", "Kit",
                  "Rise transition (ps)", "Kit", "Fall transition (ps)", "Kit"]
        lines = ["## Timing", "",
                 f"Every figure is at an input slew of {picoseconds(NOMINAL_SLEW_NS)} ps, with delays and transitions "
                 f"taken at the same thresholds as the other cells of the library. The "
                 f"{load_label(NOMINAL_LOAD_PF)} fF load is the point that the Verilog model quotes.", "",
                 f"### {state.clock} to {output}", "",
                 f"The kit columns are those of `{self.kit.name}` from {kit_clock} to {kit_output}.", "",
                 *table(header, rows), ""]
        if macro:
            load = macro["load_pf"]
            figures = " and ".join(
                f"{picoseconds(delays[(label, load, 'cell_rise')])} ps rising and "
                f"{picoseconds(delays[(label, load, 'cell_fall')])} ps falling at {label}" for label in self.labels)
            lines += [f"In the radar macro {output} drives {macro['text'].rstrip('.')}, about "
                      f"{load_label(load)} fF. At that load {state.clock} to {output} takes {figures}.", ""]
        return lines

    def constraints(self):
        state, kit = self.state, self.kit_state
        data, = state.next_state.inputs
        ours = [sequential_figures(cell, state, self.ours.libraries[index].name)
                for index, cell in enumerate(self.ours.cells)]
        kits = [sequential_figures(cell, kit, self.kit.libraries[index].name)
                for index, cell in enumerate(self.kit.cells)]
        rows = []
        for key, name, edge in ((("setup", "rise"), "Setup", f"{data} rising"),
                                (("setup", "fall"), "Setup", f"{data} falling"),
                                (("hold", "rise"), "Hold", f"{data} rising"),
                                (("hold", "fall"), "Hold", f"{data} falling"),
                                (("width", "high"), "Pulse width", f"{state.clock} high"),
                                (("width", "low"), "Pulse width", f"{state.clock} low")):
            rows.append([name, edge, *(picoseconds(figures[key]) for figures in ours),
                         *(picoseconds(figures[key]) for figures in kits)])
        header = ["Constraint", "Edge", *(f"{label} (ps)" for label in self.labels),
                  *(f"Kit {label} (ps)" for label in self.labels)]
        return ["### Setup, hold and pulse width", "", *table(header, rows), "",
                f"Every figure is at a {data} slew and a {state.clock} slew of {picoseconds(NOMINAL_SLEW_NS)} ps. "
                f"Setup and hold run between the 50 % points of {data} and {state.clock}, so a negative hold lets "
                f"{data} change before the clock edge, and a pulse width runs between the 50 % points of "
                f"{state.clock}. Each tapline figure is the least at which {', '.join(self.outputs)} still ends at "
                f"the right level with its {state.clock} to {', '.join(self.outputs)} delay at most "
                f"{PUSH_OUT_SHARE * 100:g} % longer than with {data} settled long before.", ""]

    def pin_energy(self):
        state = self.state
        data, = state.next_state.inputs
        output, = self.outputs
        kit_clock, kit_data, kit_output = (self.kit_pins[pin] for pin in (state.clock, data, output))

        def own(side, index, pin):
            cell = side.cells[index]
            where = side.where(index, pin)
            groups = related_groups(cell, pin, "internal_power", None)
            if len(groups) != 1:
                raise ViewError(f"{where} has {len(groups)} default internal_power groups, expected one")
            return sum(figure(groups[0], kind, NOMINAL_SLEW_NS, None, where) for kind in ("rise_power", "fall_power"))

        def switching(side, index, pin, clock):
            cell = side.cells[index]
            where = side.where(index, pin, clock)
            groups = related_groups(cell, pin, "internal_power", clock)
            if len(groups) != 1:
                raise ViewError(f"{where} has {len(groups)} internal_power groups from {clock}, expected one")
            return sum(figure(groups[0], kind, NOMINAL_SLEW_NS, NOMINAL_LOAD_PF, where)
                       for kind in ("rise_power", "fall_power"))

        rows = [[state.clock, f"rising and falling, {output} steady",
                 *(femtojoules(own(self.ours, index, state.clock)) for index in range(len(self.labels))),
                 *(femtojoules(own(self.kit, index, kit_clock)) for index in range(len(self.labels)))],
                [data, "rising and falling",
                 *(femtojoules(own(self.ours, index, data)) for index in range(len(self.labels))),
                 *(femtojoules(own(self.kit, index, kit_data)) for index in range(len(self.labels)))],
                [output, f"{state.clock} rising, {output} rising and falling",
                 *(femtojoules(switching(self.ours, index, output, state.clock)) for index in range(len(self.labels))),
                 *(femtojoules(switching(self.kit, index, kit_output, kit_clock)) for index in range(len(self.labels)))]]
        header = ["Pin", "Edges", *(f"{label} (fJ)" for label in self.labels),
                  *(f"Kit {label} (fJ)" for label in self.labels)]
        note = (f"Each figure adds the internal energy of two edges at a slew of {picoseconds(NOMINAL_SLEW_NS)} ps, "
                f"and the {output} figure is at a load of {load_label(NOMINAL_LOAD_PF)} fF. The {state.clock} and "
                f"{data} figures are the default groups of each file, which repeat the state of its first group with "
                f"a condition. The {output} figure leaves out the energy that charges the load itself, so you must "
                f"add C V² for every rising edge of {output}.")
        return ["## Energy", "", *table(header, rows), "", note, ""]
