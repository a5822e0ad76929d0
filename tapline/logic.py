# Liberty function expressions
import itertools
import re


class FunctionError(Exception):
    pass


TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class Function:
    """A Liberty function (!A, A&B, A|B, A^B, A B, A*B, A+B, A') that can be evaluated and printed for Verilog."""

    def __init__(self, text):
        self.text = text
        self._tokens = self._scan(text)
        self._position = 0
        self.tree = self._or()
        if self._position != len(self._tokens):
            raise FunctionError(f"function {text!r}: unexpected '{self._tokens[self._position][1]}'")
        self.inputs = sorted(set(self._names(self.tree)))

    @staticmethod
    def _scan(text):
        found = []
        position = 0
        text = text.strip()
        while position < len(text):
            match = TOKEN.match(text, position)
            name, constant, other = match.groups()
            if name:
                found.append(("name", name))
            elif constant:
                found.append(("constant", int(constant)))
            elif other and not other.isspace():
                if other not in "!'&*|+^()":
                    raise FunctionError(f"function {text!r}: unknown character {other!r}")
                found.append(("operator", other))
            position = match.end()
        if not found:
            raise FunctionError("function is empty")
        return found

    def _peek(self):
        return self._tokens[self._position] if self._position < len(self._tokens) else (None, None)

    def _or(self):
        node = self._and()
        while self._peek() in (("operator", "|"), ("operator", "+")):
            self._position += 1
            node = ("or", node, self._and())
        return node

    def _and(self):
        node = self._xor()
        while True:
            kind, value = self._peek()
            if (kind, value) in (("operator", "&"), ("operator", "*")):
                self._position += 1
            elif not (kind in ("name", "constant") or (kind, value) in (("operator", "!"), ("operator", "("))):
                return node
            node = ("and", node, self._xor())

    # Liberty binds XOR tighter than AND
    def _xor(self):
        node = self._not()
        while self._peek() == ("operator", "^"):
            self._position += 1
            node = ("xor", node, self._not())
        return node

    def _not(self):
        if self._peek() == ("operator", "!"):
            self._position += 1
            return ("not", self._not())
        node = self._atom()
        while self._peek() == ("operator", "'"):
            self._position += 1
            node = ("not", node)
        return node

    def _atom(self):
        kind, value = self._peek()
        if kind is None:
            raise FunctionError(f"function {self.text!r} ends early")
        self._position += 1
        if kind == "name":
            return ("name", value)
        if kind == "constant":
            return ("constant", value)
        if value == "(":
            node = self._or()
            if self._peek() != ("operator", ")"):
                raise FunctionError(f"function {self.text!r}: missing ')'")
            self._position += 1
            return node
        raise FunctionError(f"function {self.text!r}: unexpected '{value}'")

    def _names(self, node):
        if node[0] == "name":
            yield node[1]
        for child in node[1:]:
            if isinstance(child, tuple):
                yield from self._names(child)

    def __call__(self, values):
        def evaluate(node):
            kind = node[0]
            if kind == "name":
                if node[1] not in values:
                    raise FunctionError(f"function {self.text!r} needs a value for {node[1]}")
                return int(bool(values[node[1]]))
            if kind == "constant":
                return node[1]
            if kind == "not":
                return 1 - evaluate(node[1])
            left, right = evaluate(node[1]), evaluate(node[2])
            return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]
        return evaluate(self.tree)

    def verilog(self):
        def render(node, outer=True):
            kind = node[0]
            if kind == "name":
                return node[1]
            if kind == "constant":
                return f"1'b{node[1]}"
            if kind == "not":
                return "~" + render(node[1], False)
            operator = {"and": " & ", "or": " | ", "xor": " ^ "}[kind]
            text = render(node[1], False) + operator + render(node[2], False)
            return text if outer else f"({text})"
        return render(self.tree)


def arcs(function, inputs):
    """Each input's sense and the side states of the other inputs that let it through.

    Returns {input: (sense, [(side state, output when the input is high), ...])} for every input that the
    output depends on; the sense is positive_unate, negative_unate or non_unate.
    """
    found = {}
    for name in inputs:
        others = [other for other in inputs if other != name]
        states = []
        for values in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, values))
            low = function({**side, name: 0})
            high = function({**side, name: 1})
            if low != high:
                states.append((side, high))
        if not states:
            continue
        senses = {high for _, high in states}
        sense = "non_unate" if len(senses) == 2 else ("positive_unate" if senses == {1} else "negative_unate")
        found[name] = (sense, states)
    return found


def distinct_states(function, related, states):
    """One side state for each set that differs only in inputs the output ignores there.

    Each high side input is lowered in turn where that changes the output for neither value of the
    related input, so a multiplexer's data input is run once, not once for every value of the
    unselected data inputs.
    """
    found = []
    seen = set()
    for state, high in states:
        kept = dict(state)
        for name in sorted(kept):
            if not kept[name]:
                continue
            lowered = {**kept, name: 0}
            if all(function({**lowered, related: level}) == function({**kept, related: level}) for level in (0, 1)):
                kept = lowered
        key = tuple(sorted(kept.items()))
        if key not in seen:
            seen.add(key)
            found.append((kept, high))
    return found


def when(state):
    """A Liberty when condition for a side state, or '' for none."""
    return "&".join(name if value else f"!{name}" for name, value in sorted(state.items()))
