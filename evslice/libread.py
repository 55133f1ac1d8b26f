# ----------------------------------------------------------------------------
# libread.py: reading Liberty tables, the project's and the kit's
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass


class LibraryError(RuntimeError):
    pass


AXES = {"input_net_transition": "slew", "input_transition_time": "slew",
        "total_output_net_capacitance": "load", "related_pin_transition": "related",
        "constrained_pin_transition": "constrained"}


# ---- tokens ----------------------------------------------------------------

TOKENS = re.compile(r"""
      (?P<space>(?:\s|\\\r?\n)+)
    | (?P<comment>/\*.*?\*/)
    | (?P<open_comment>/\*)
    | (?P<string>"(?:[^"\\\n]|\\\r?\n|\\.)*")
    | (?P<open_string>")
    | (?P<mark>[(){}:;,])
    | (?P<word>[^\s(){}:;,"]+)
    """, re.S | re.X)


@dataclass(frozen=True)
class Token:
    kind: str              # string, mark or word
    text: str
    line: int


def tokens(text, name="the library"):
    """The tokens of Liberty text, comments and line continuations left out."""
    found, line = [], 1
    for match in TOKENS.finditer(text):
        kind = match.lastgroup
        if kind == "open_comment":
            raise LibraryError(f"{name}:{line}: a /* comment is not closed")
        if kind == "open_string":
            raise LibraryError(f"{name}:{line}: a string is not closed on its line")
        if kind == "string":
            # a backslash ends a line inside a string too, and the string reads on
            found.append(Token(kind, re.sub(r"\\\r?\n\s*", " ", match.group()), line))
        elif kind not in ("space", "comment"):
            found.append(Token(kind, match.group(), line))
        line += match.group().count("\n")
    return found


def statements(found, name, at=0, opened=None):
    """Liberty statements from found[at:] as lines of canonical text, and where they end.

    A group is 'head (args) {' with its statements and '}' on lines of their
    own, and every attribute takes one line, so a group written on one line
    reads as one written on many.
    """
    lines = []

    def take(kinds, what):
        nonlocal at
        if at >= len(found):
            raise LibraryError(f"{name}: the text ends where {what} was due")
        token = found[at]
        if token.kind not in kinds and token.text not in kinds:
            raise LibraryError(f"{name}:{token.line}: '{token.text}' stands where {what} was due")
        at += 1
        return token

    def shown(token):
        return token.text

    while at < len(found):
        token = found[at]
        if token.text == "}":
            if opened is None:
                raise LibraryError(f"{name}:{token.line}: '}}' closes no group")
            return lines, at + 1
        head = take(("word",), "an attribute or group name")
        mark = take(("(", ":"), f"':' or '(' after {head.text}")
        if mark.text == ":":
            value = []
            while at < len(found) and found[at].text not in (";", "}"):
                if found[at].kind == "mark":
                    raise LibraryError(f"{name}:{found[at].line}: '{found[at].text}' in the value of {head.text}")
                value.append(shown(found[at]))
                at += 1
            if not value:
                raise LibraryError(f"{name}:{head.line}: {head.text} has no value")
            if at < len(found) and found[at].text == ";":
                at += 1
            lines.append(f"{head.text} : {' '.join(value)};")
            continue
        arguments, current = [], []
        while True:
            token = take(("word", "string", ",", ")"), f"the arguments of {head.text}")
            if token.text == ")":
                break
            if token.text == ",":
                arguments.append(" ".join(current))
                current = []
            else:
                current.append(shown(token))
        if current or arguments:
            arguments.append(" ".join(current))
        if at < len(found) and found[at].text == "{":
            at += 1
            inner, at = statements(found, name, at, head)
            lines += [f"{head.text} ({', '.join(arguments)}) {{", *(f"  {line}" for line in inner), "}"]
        else:
            if at < len(found) and found[at].text == ";":
                at += 1
            lines.append(f"{head.text} ({', '.join(arguments)});")
    if opened is not None:
        raise LibraryError(f"{name}:{opened.line}: the {opened.text} group is not closed")
    return lines, at


def canonical(text, name="the library"):
    """Liberty text rewritten from its tokens, one statement a line; LibraryError for text that does not parse."""
    lines, _ = statements(tokens(text, name), name)
    return "\n".join(lines) + "\n"


# ---- functions -------------------------------------------------------------

FUNCTION_WORDS = re.compile(r"\s*([A-Za-z_][\w.\[\]]*|[01]|[!'&*|+^()])")


def function(text, where):
    """(names, function of {name: bool}) of a Liberty function; LibraryError where it does not parse."""
    words, at = [], 0
    while text[at:].strip():
        found = FUNCTION_WORDS.match(text, at)
        if not found:
            raise LibraryError(f"{where}: '{text[at:].strip()[:20]}' in the function '{text}' is not read")
        words.append(found.group(1))
        at = found.end()
    names, position = set(), 0

    def peek():
        return words[position] if position < len(words) else None

    def take(expected=None):
        nonlocal position
        word = peek()
        if word is None or (expected and word != expected):
            raise LibraryError(f"{where}: the function '{text}' ends or breaks where {expected or 'a term'} was due")
        position += 1
        return word

    def either():
        terms = [both()]
        while peek() in ("|", "+"):
            take()
            terms.append(both())
        return lambda values: any(term(values) for term in terms)

    def both():
        factors = [exclusive()]
        # Liberty reads a space between two terms as AND
        while peek() in ("&", "*") or (peek() is not None and peek() not in ("|", "+", "^", ")", "'")):
            if peek() in ("&", "*"):
                take()
            factors.append(exclusive())
        return lambda values: all(factor(values) for factor in factors)

    def exclusive():
        first = unary()
        while peek() == "^":
            take()
            second, before = unary(), first
            first = lambda values, a=before, b=second: a(values) != b(values)
        return first

    def unary():
        if peek() == "!":
            take()
            inner = unary()
            return lambda values: not inner(values)
        word = take()
        if word == "(":
            inner = either()
            take(")")
        elif word in ("0", "1"):
            inner = lambda values, constant=word == "1": constant
        elif word[0].isalpha() or word[0] == "_":
            names.add(word)
            inner = lambda values, name=word: values[name]
        else:
            raise LibraryError(f"{where}: '{word}' stands where a term was due in the function '{text}'")
        while peek() == "'":
            take()
            inner = lambda values, before=inner: not before(values)
        return inner

    function = either()
    if peek() is not None:
        raise LibraryError(f"{where}: '{peek()}' is left over in the function '{text}'")
    return names, function


def closing(enable, clocks, where):
    """(clock, edge) at which a latch of the given enable expression closes."""
    name = enable.replace(" ", "").lstrip("!")
    if name not in clocks or enable.replace(" ", "") not in (name, "!" + name):
        raise LibraryError(f"{where}: the latch enable '{enable}' is not one clock pin ({', '.join(clocks)}) "
                           "or its inverse")
    return name, "rising" if enable.replace(" ", "").startswith("!") else "falling"


# ---- groups and attributes of canonical text -------------------------------

def blocks(text, head):
    """(name, body) of each 'head (name) { ... }' group in text, braces balanced."""
    found = []
    for match in re.finditer(rf"\b{head}\s*\(([^)]*)\)\s*{{", text):
        depth, at = 1, match.end()
        while depth and at < len(text):
            if text[at] == '"':
                closing = text.find('"', at + 1)
                at = len(text) if closing < 0 else closing + 1
                continue
            depth += {"{": 1, "}": -1}.get(text[at], 0)
            at += 1
        if depth:
            raise LibraryError(f"the {head} group {match.group(1).strip()} is not closed")
        found.append((match.group(1).strip().strip('"'), text[match.end():at - 1]))
    return found


def attribute(text, name):
    found = re.search(rf"^\s*{name}\s*:\s*\"?([^\";]+)\"?\s*;", text, re.M)
    return found.group(1).strip() if found else None


def numbers(text, where):
    try:
        return [float(word) for word in re.split(r"[,\s]+", text.strip()) if word]
    except ValueError:
        raise LibraryError(f"{where}: '{text.strip()[:60]}' is not a list of numbers") from None


@dataclass
class Table:
    axes: dict        # axis name: index values
    values: list      # rows along the first axis

    def at(self, **point):
        """Bilinear value at a point, extended linearly past the last entries."""
        names = list(self.axes)
        if set(point) != set(names):
            raise LibraryError(f"the table's axes are {names}, and the point gives {sorted(point)}")
        if not names:
            return self.values[0][0]

        def weights(index, x):
            if len(index) == 1:
                return [(0, 1.0)]
            k = max(0, min(len(index) - 2, sum(1 for value in index if value <= x) - 1))
            share = (x - index[k]) / (index[k + 1] - index[k])
            return [(k, 1 - share), (k + 1, share)]

        rows = weights(self.axes[names[0]], point[names[0]])
        if len(names) == 1:
            return sum(weight * self.values[0][k] for k, weight in rows)
        columns = weights(self.axes[names[1]], point[names[1]])
        return sum(a * b * self.values[i][j] for i, a in rows for j, b in columns)


class Library:
    def __init__(self, text, name="the library"):
        self.name = name
        heads = blocks(canonical(text, name), "library")
        if len(heads) != 1:
            raise LibraryError(f"{name} holds {len(heads)} library groups, not one")
        self.body = heads[0][1]
        # Liberty's built-in template of a single value, which a library does not define
        self.templates = {"scalar": []}
        for kind in ("lu_table_template", "power_lut_template"):
            for template, body in blocks(self.body, kind):
                variables = [attribute(body, f"variable_{n}") for n in (1, 2)]
                indexes = [re.search(rf'index_{n}\s*\("([^"]*)"\)', body) for n in (1, 2)]
                self.templates[template] = [(AXES.get(variable, variable), numbers(index.group(1), template) if index else None)
                                            for variable, index in zip(variables, indexes) if variable]
        self.cells = dict(blocks(self.body, "cell"))

    def cell(self, name):
        if name not in self.cells:
            raise LibraryError(f"{self.name} has no cell {name}")
        return self.cells[name]

    def table(self, group, kind, where):
        """The table kind (cell_rise, rise_constraint, ...) of a timing or power group."""
        found = re.search(rf"\b{kind}\s*\(\s*(\w+)\s*\)\s*{{(.*?)}}", group, re.S)
        if not found:
            raise LibraryError(f"{where}: no {kind} table")
        template, body = found.groups()
        if template not in self.templates:
            raise LibraryError(f"{where}: {kind} names the unknown template {template}")
        axes = {}
        for n, (axis, index) in enumerate(self.templates[template], 1):
            own = re.search(rf'index_{n}\s*\("([^"]*)"\)', body)
            axes[axis] = numbers(own.group(1), where) if own else index
            if axes[axis] is None:
                raise LibraryError(f"{where}: {kind} has no index_{n}")
        values = re.search(r"values\s*\((.*?)\)\s*;", body, re.S)
        if not values:
            raise LibraryError(f"{where}: {kind} has no values")
        rows = [numbers(line, where) for line in re.findall(r'"([^"]*)"', values.group(1))]
        sizes = [len(index) for index in axes.values()]
        if not sizes:
            if [len(row) for row in rows] != [1]:
                raise LibraryError(f"{where}: {kind} of template {template} is not a single value")
            return Table(axes, rows)
        shape = [len(rows[0])] if len(sizes) == 1 and len(rows) == 1 else [len(rows), len(rows[0]) if rows else 0]
        if shape != sizes or any(len(row) != len(rows[0]) for row in rows):
            raise LibraryError(f"{where}: {kind} is not a {' by '.join(map(str, sizes))} grid")
        return Table(axes, rows)

    def timings(self, cell, pin):
        """[(related pin, timing type, group)] of a pin of a cell."""
        pins = dict(blocks(self.cell(cell), "pin"))
        if pin not in pins:
            raise LibraryError(f"{self.name}: {cell} has no pin {pin}")
        return [(attribute(group, "related_pin"), attribute(group, "timing_type") or "combinational", group)
                for _, group in blocks(pins[pin], "timing")]

    def powers(self, cell, pin):
        pins = dict(blocks(self.cell(cell), "pin"))
        if pin not in pins:
            raise LibraryError(f"{self.name}: {cell} has no pin {pin}")
        return [(attribute(group, "related_pin"), group) for _, group in blocks(pins[pin], "internal_power")]

    def pin_number(self, cell, pin, name):
        """A numeric attribute of one pin of a cell."""
        pins = dict(blocks(self.cell(cell), "pin"))
        if pin not in pins:
            raise LibraryError(f"{self.name}: {cell} has no pin {pin}")
        value = attribute(pins[pin], name)
        if value is None:
            raise LibraryError(f"{self.name}: {cell} {pin} has no {name}")
        try:
            return float(value)
        except ValueError:
            raise LibraryError(f"{self.name}: {cell} {pin} has the {name} '{value}', not a number") from None

    def time_scale(self):
        """Seconds per time unit of the library."""
        unit = attribute(self.body, "time_unit")
        scale = {"1ns": 1e-9, "1ps": 1e-12}.get((unit or "").replace(" ", ""))
        if scale is None:
            raise LibraryError(f"{self.name}: time_unit {unit!r} is not 1ns or 1ps")
        return scale

    def min_period(self, cell, pin):
        """Seconds: the min_period attribute of a clock pin.

        A minimum_period timing group on the pin fails, because OpenSTA
        3.1.0 reports that group's delay of 0 in place of the attribute.
        """
        groups = [kind for _, kind, _ in self.timings(cell, pin) if kind == "minimum_period"]
        if groups:
            raise LibraryError(f"{self.name}: {cell} {pin} has a minimum_period timing group, which hides its "
                               "min_period from OpenSTA")
        period = self.pin_number(cell, pin, "min_period")
        if not 0 < period < float("inf"):
            raise LibraryError(f"{self.name}: the min_period of {cell} {pin} is {period}, not a positive time")
        return period * self.time_scale()

    def number(self, cell, name):
        value = attribute(self.cell(cell), name)
        if value is None:
            raise LibraryError(f"{self.name}: {cell} has no {name}")
        return float(value)
