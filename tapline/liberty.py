# Liberty reading and table lookup
import re
from bisect import bisect_right
from pathlib import Path


class LibertyError(Exception):
    pass


class Group:
    """One Liberty group: kind (cell), arguments, simple and complex attributes, subgroups."""

    def __init__(self, kind, arguments):
        self.kind = kind
        self.arguments = arguments
        self.attributes = {}
        self.complex = {}
        self.groups = []

    @property
    def name(self):
        return self.arguments[0] if self.arguments else ""

    def children(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.name == name)]

    def child(self, kind, name=None):
        found = self.children(kind, name)
        if len(found) != 1:
            label = f"{kind} ({name})" if name else kind
            raise LibertyError(f"{self.kind} ({self.name}) has {len(found)} groups {label}, expected one")
        return found[0]

    def attribute(self, key):
        if key not in self.attributes:
            raise LibertyError(f"{self.kind} ({self.name}) has no attribute {key}")
        return self.attributes[key]

    def number(self, key):
        value = self.attribute(key)
        try:
            return float(value)
        except ValueError:
            raise LibertyError(f"{self.kind} ({self.name}) attribute {key} is not a number: {value!r}") from None


TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\r?\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.DOTALL)


def tokens(text, source="<text>"):
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"{source} line {line}: cannot read {text[position:position + 20]!r}")
        token = match.group(0)
        if not (token.isspace() or token.startswith(("/*", "//")) or token.rstrip("\r\n") == "\\"):
            yield line, token
        line += token.count("\n")
        position = match.end()


def unquote(token):
    if token.startswith('"'):
        return token[1:-1]
    return token


def parse(text, source="<text>"):
    """Parse Liberty text and return its top group (library)."""
    stream = list(tokens(text, source))
    if not stream:
        raise LibertyError(f"{source} is empty")
    index = 0

    def take(expected=None):
        nonlocal index
        if index >= len(stream):
            raise LibertyError(f"{source} ends inside a group (truncated?)")
        line, token = stream[index]
        if expected is not None and token != expected:
            raise LibertyError(f"{source} line {line}: expected '{expected}', found '{token}'")
        index += 1
        return token

    def arguments():
        values = []
        take("(")
        while True:
            token = take()
            if token == ")":
                return values
            if token == ",":
                continue
            values.append(unquote(token))

    def statement(parent):
        nonlocal index
        name = take()
        following = take()
        if following == ":":
            value = take()
            if value in (";", "{", "}", "(", ")", ":"):
                raise LibertyError(f"{source} line {stream[index - 1][0]}: attribute {name} has no value")
            take(";")
            parent.attributes[name] = unquote(value)
            return
        if following != "(":
            raise LibertyError(f"{source} line {stream[index - 1][0]}: unexpected '{following}' after '{name}'")
        index -= 1
        values = arguments()
        if index < len(stream) and stream[index][1] == "{":
            take("{")
            group = Group(name, values)
            while True:
                if index >= len(stream):
                    raise LibertyError(f"{source} ends inside group {name} (truncated?)")
                if stream[index][1] == "}":
                    take("}")
                    break
                statement(group)
            parent.groups.append(group)
            return
        if index < len(stream) and stream[index][1] == ";":
            take(";")
        parent.complex.setdefault(name, []).append(values)

    root = Group("file", [])
    while index < len(stream):
        statement(root)
    libraries = root.children("library")
    if len(libraries) != 1:
        raise LibertyError(f"{source} holds {len(libraries)} library groups, expected one")
    return libraries[0]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty file {path} does not exist")
    return parse(path.read_text(), str(path))


def numbers(text, what):
    try:
        return [float(value) for value in text.replace("\\", " ").split(",") if value.strip()]
    except ValueError:
        raise LibertyError(f"{what} holds a value that is not a number: {text!r}") from None


# Axis names and units of the table forms that the views read
DELAY_AXES = (("slew", "ns"), ("load", "pF"))
CONSTRAINT_AXES = (("data slew", "ns"), ("clock slew", "ns"))


class Table:
    """A table of values by input slew (index_1, ns) and output load (index_2, pF), or by the axes given."""

    def __init__(self, slews, loads, values, axes=DELAY_AXES):
        if len(slews) < 2 or len(loads) < 2:
            raise LibertyError("a table needs at least two slews and two loads")
        if sorted(set(slews)) != list(slews) or sorted(set(loads)) != list(loads):
            raise LibertyError("table indices must rise strictly")
        if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
            raise LibertyError(f"table of {len(values)} rows does not fit {len(slews)} slews by {len(loads)} loads")
        self.slews = list(slews)
        self.loads = list(loads)
        self.values = [list(row) for row in values]
        self.axes = axes

    @classmethod
    def from_group(cls, group, axes=DELAY_AXES):
        what = f"{group.kind} table"
        slews = numbers(" ".join(group.complex.get("index_1", [[""]])[0]), what)
        loads = numbers(" ".join(group.complex.get("index_2", [[""]])[0]), what)
        rows = [numbers(text, what) for text in group.complex.get("values", [[]])[0]]
        if not slews or not loads:
            raise LibertyError(f"{what} has no index_1 or index_2")
        return cls(slews, loads, rows, axes)

    def lookup(self, slew, load):
        """Bilinear value at a slew and load inside the table; a point outside is an error."""
        for value, axis, (label, unit) in ((slew, self.slews, self.axes[0]), (load, self.loads, self.axes[1])):
            if not axis[0] <= value <= axis[-1]:
                raise LibertyError(f"{label} {value:g} {unit} is past the table range "
                                   f"{axis[0]:g} to {axis[-1]:g} {unit}")
        row = _segment(self.slews, slew)
        column = _segment(self.loads, load)
        s0, s1 = self.slews[row], self.slews[row + 1]
        l0, l1 = self.loads[column], self.loads[column + 1]
        u = (slew - s0) / (s1 - s0)
        v = (load - l0) / (l1 - l0)
        corner = self.values
        return ((1 - u) * (1 - v) * corner[row][column] + u * (1 - v) * corner[row + 1][column]
                + (1 - u) * v * corner[row][column + 1] + u * v * corner[row + 1][column + 1])


class Curve:
    """A table of values by input slew alone (index_1, ns), such as a pulse width or a pin's own energy."""

    def __init__(self, slews, values):
        if len(slews) < 2:
            raise LibertyError("a one-index table needs at least two slews")
        if sorted(set(slews)) != list(slews):
            raise LibertyError("table indices must rise strictly")
        if len(values) != len(slews):
            raise LibertyError(f"table of {len(values)} values does not fit {len(slews)} slews")
        self.slews = list(slews)
        self.values = list(values)

    @classmethod
    def from_group(cls, group):
        what = f"{group.kind} table"
        if "index_2" in group.complex:
            raise LibertyError(f"{what} has an index_2, expected a one-index table")
        slews = numbers(" ".join(group.complex.get("index_1", [[""]])[0]), what)
        rows = [numbers(text, what) for text in group.complex.get("values", [[]])[0]]
        if not slews:
            raise LibertyError(f"{what} has no index_1")
        if len(rows) != 1:
            raise LibertyError(f"{what} has {len(rows)} rows of values, expected one")
        return cls(slews, rows[0])

    def lookup(self, slew):
        """Linear value at a slew inside the table; a point outside is an error."""
        if not self.slews[0] <= slew <= self.slews[-1]:
            raise LibertyError(f"slew {slew:g} ns is past the table range {self.slews[0]:g} to {self.slews[-1]:g} ns")
        index = _segment(self.slews, slew)
        low, high = self.slews[index], self.slews[index + 1]
        share = (slew - low) / (high - low)
        return (1 - share) * self.values[index] + share * self.values[index + 1]


def _segment(axis, value):
    return min(max(bisect_right(axis, value) - 1, 0), len(axis) - 2)


def related_groups(cell, output, kind, related):
    """The groups of one kind (timing, internal_power) of an output pin for one related input, only the
    default one without a when condition where states have their own."""
    pin = cell.child("pin", output)
    found = [group for group in pin.children(kind) if group.attributes.get("related_pin") == related]
    if len(found) > 1:
        found = [group for group in found if "when" not in group.attributes]
    return found


def constraint(cell, pin, kind, related):
    """The timing group of one constraint type (setup_rising, min_pulse_width) on an input pin."""
    found = [group for group in cell.child("pin", pin).children("timing")
             if group.attributes.get("timing_type") == kind and group.attributes.get("related_pin") == related]
    if len(found) != 1:
        raise LibertyError(f"cell {cell.name} pin {pin} has {len(found)} {kind} groups for {related}")
    return found[0]


def timing(cell, output, related):
    """The timing group of an output pin for one related input, the default one where states have their own."""
    found = related_groups(cell, output, "timing", related)
    if len(found) != 1:
        raise LibertyError(f"cell {cell.name} pin {output} has {len(found)} timing groups for {related}")
    return found[0]
