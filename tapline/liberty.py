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


class Table:
    """A table of values by input slew (index_1, ns) and output load (index_2, pF)."""

    def __init__(self, slews, loads, values):
        if len(slews) < 2 or len(loads) < 2:
            raise LibertyError("a table needs at least two slews and two loads")
        if sorted(set(slews)) != list(slews) or sorted(set(loads)) != list(loads):
            raise LibertyError("table indices must rise strictly")
        if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
            raise LibertyError(f"table of {len(values)} rows does not fit {len(slews)} slews by {len(loads)} loads")
        self.slews = list(slews)
        self.loads = list(loads)
        self.values = [list(row) for row in values]

    @classmethod
    def from_group(cls, group):
        what = f"{group.kind} table"
        slews = numbers(" ".join(group.complex.get("index_1", [[""]])[0]), what)
        loads = numbers(" ".join(group.complex.get("index_2", [[""]])[0]), what)
        rows = [numbers(text, what) for text in group.complex.get("values", [[]])[0]]
        if not slews or not loads:
            raise LibertyError(f"{what} has no index_1 or index_2")
        return cls(slews, loads, rows)

    def lookup(self, slew, load):
        """Bilinear value at a slew and load inside the table; a point outside is an error."""
        for value, axis, label, unit in ((slew, self.slews, "slew", "ns"), (load, self.loads, "load", "pF")):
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


def timing(cell, output, related):
    """The timing group of an output pin for one related input, the default one where states have their own."""
    found = related_groups(cell, output, "timing", related)
    if len(found) != 1:
        raise LibertyError(f"cell {cell.name} pin {output} has {len(found)} timing groups for {related}")
    return found[0]
