# =============================================================================
# libtable.py    Timing tables read from a Liberty library
# =============================================================================

import math
from bisect import bisect_right
from dataclasses import dataclass, field
from pathlib import Path

KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

PUNCTUATION = "(){}:;,"


class LibertyTableError(Exception):
    pass


@dataclass
class Group:
    name: str
    args: list
    line: int
    simple: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def children(self, name):
        return [group for group in self.groups if group.name == name]


@dataclass(frozen=True)
class Token:
    text: str
    line: int
    quoted: bool = False


# -----------------------------------------------------------------------------
# Parsing
# -----------------------------------------------------------------------------

def tokens(text, path):
    found = []
    line, index, end = 1, 0, len(text)
    while index < end:
        char = text[index]
        if char == "\n":
            line += 1
            index += 1
        elif char.isspace() or (char == "\\" and text[index + 1:index + 2] in ("\n", "\r")):
            index += 1
        elif text.startswith("/*", index):
            close = text.find("*/", index + 2)
            if close < 0:
                raise LibertyTableError(f"{path}:{line}: comment never closed")
            line += text.count("\n", index, close)
            index = close + 2
        elif text.startswith("//", index):
            close = text.find("\n", index)
            index = end if close < 0 else close
        elif char == '"':
            close = text.find('"', index + 1)
            if close < 0:
                raise LibertyTableError(f"{path}:{line}: string never closed")
            found.append(Token(text[index + 1:close], line, quoted=True))
            line += text.count("\n", index, close)
            index = close + 1
        elif char in PUNCTUATION:
            found.append(Token(char, line))
            index += 1
        else:
            start = index
            while index < end and not text[index].isspace() and text[index] not in PUNCTUATION + '"':
                index += 1
            found.append(Token(text[start:index], line))
    return found


class Parser:
    def __init__(self, text, path):
        self.path = path
        self.items = tokens(text, path)
        self.at = 0

    def fail(self, token, message):
        line = token.line if token else (self.items[-1].line if self.items else 1)
        raise LibertyTableError(f"{self.path}:{line}: {message}")

    def peek(self):
        return self.items[self.at] if self.at < len(self.items) else None

    def take(self):
        token = self.peek()
        if token is None:
            self.fail(None, "file ends inside a group")
        self.at += 1
        return token

    def punctuation(self, token, char):
        return token is not None and not token.quoted and token.text == char

    def expect(self, char):
        token = self.take()
        if not self.punctuation(token, char):
            self.fail(token, f"expected '{char}', found '{token.text}'")
        return token

    def statements(self, group, closed):
        while True:
            token = self.peek()
            if token is None:
                if closed:
                    self.fail(None, f"group {group.name} opened on line {group.line} is never closed")
                return
            if self.punctuation(token, "}"):
                if not closed:
                    self.fail(token, "'}' closes no group")
                self.at += 1
                return
            if self.punctuation(token, ";"):
                self.at += 1
                continue
            self.statement(group)

    def statement(self, group):
        name = self.take()
        if name.quoted or name.text in PUNCTUATION:
            self.fail(name, f"expected a name, found '{name.text}'")
        after = self.take()

        # name : value ;
        if self.punctuation(after, ":"):
            words = []
            while True:
                token = self.peek()
                if token is None or self.punctuation(token, ";") or self.punctuation(token, "}"):
                    break
                if words and token.line > after.line:
                    break
                words.append(self.take().text)
            if not words:
                self.fail(after, f"attribute {name.text} has no value")
            group.simple[name.text] = (" ".join(words), name.line)
            return

        # name ( args ) { ... }  or  name ( args ) ;
        if not self.punctuation(after, "("):
            self.fail(after, f"expected ':' or '(' after {name.text}, found '{after.text}'")
        args, pieces = [], []
        while True:
            token = self.take()
            if self.punctuation(token, ")") or self.punctuation(token, ","):
                if pieces:
                    args.append(Token("".join(piece.text for piece in pieces), pieces[0].line,
                                      quoted=pieces[0].quoted))
                pieces = []
                if token.text == ")":
                    break
                continue
            # a bus range such as A[5:0] holds a colon
            if not token.quoted and token.text in PUNCTUATION and token.text != ":":
                self.fail(token, f"unexpected '{token.text}' in the arguments of {name.text}")
            pieces.append(token)
        if self.punctuation(self.peek(), "{"):
            self.at += 1
            child = Group(name.text, [arg.text for arg in args], name.line)
            self.statements(child, closed=True)
            group.groups.append(child)
        else:
            group.complex[name.text] = (args, name.line)


def parse(path):
    """The library group of a Liberty file."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise LibertyTableError(f"{path}: Liberty file not found") from None
    except OSError as error:
        raise LibertyTableError(f"{path}: cannot be read ({error.strerror})") from None
    top = Group("file", [], 1)
    Parser(text, path).statements(top, closed=False)
    libraries = top.children("library")
    if len(libraries) != 1:
        raise LibertyTableError(f"{path}: {len(libraries)} library groups, not one")
    return libraries[0]


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def numbers(args, path, what):
    """Floats of the comma-separated strings of a complex attribute."""
    found = []
    for arg in args:
        words = [word.strip() for word in arg.text.split(",")]
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = None
        if values is None or not all(map(math.isfinite, values)):
            raise LibertyTableError(f"{path}:{arg.line}: {what} '{arg.text}' is not a list of numbers")
        found.append(values)
    return found


def index_of(group, template, name, path):
    """An index of the table, else of its template."""
    for holder in (group, template):
        if holder is not None and name in holder.complex:
            args, line = holder.complex[name]
            rows = numbers(args, path, name)
            if len(rows) != 1:
                raise LibertyTableError(f"{path}:{line}: {name} holds {len(rows)} strings, not one")
            return rows[0]
    raise LibertyTableError(f"{path}:{group.line}: {group.name} has no {name}")


def only(groups, what, path, line):
    if not groups:
        raise LibertyTableError(f"{path}: no {what}")
    if len(groups) > 1:
        lines = ", ".join(str(group.line) for group in groups)
        raise LibertyTableError(f"{path}:{line}: {len(groups)} groups of {what} (lines {lines})")
    return groups[0]


def table(path, cell, pin, related_pin, kind):
    """(index_1, index_2, rows of values) of one timing table of a pin."""
    if kind not in KINDS:
        raise LibertyTableError(f"unknown table kind '{kind}'; kinds: {', '.join(KINDS)}")
    library = parse(path)

    cells = [group for group in library.children("cell") if group.args == [cell]]
    found_cell = only(cells, f"cell {cell}", path, library.line)
    pins = [group for group in found_cell.children("pin") if pin in group.args]
    found_pin = only(pins, f"pin {pin} in cell {cell}", path, found_cell.line)
    arcs = [group for group in found_pin.children("timing")
            if related_pin in group.simple.get("related_pin", ("", 0))[0].split()]
    arc = only(arcs, f"timing arc from {related_pin} to {pin} in cell {cell}", path, found_pin.line)
    tables = arc.children(kind)
    found = only(tables, f"{kind} table from {related_pin} to {pin} in cell {cell}", path, arc.line)

    templates = [group for group in library.groups
                 if group.name.endswith("_template") and group.args == found.args[:1]]
    template = templates[0] if templates else None
    index_1 = index_of(found, template, "index_1", path)
    index_2 = index_of(found, template, "index_2", path)
    if "values" not in found.complex:
        raise LibertyTableError(f"{path}:{found.line}: {kind} has no values")
    args, line = found.complex["values"]
    values = numbers(args, path, "values row")

    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        shape = " and ".join(str(len(row)) for row in values)
        raise LibertyTableError(f"{path}:{line}: {kind} holds {len(values)} rows of {shape} values "
                                f"for {len(index_1)} by {len(index_2)} indices")
    return index_1, index_2, values


# -----------------------------------------------------------------------------
# Interpolation
# -----------------------------------------------------------------------------

def bracket(index, x, name):
    """Lower position and share along one index, refusing a point outside it."""
    if not index or any(b <= a for a, b in zip(index, index[1:])):
        raise LibertyTableError(f"{name} {index} does not rise strictly")
    if not (math.isfinite(x) and index[0] <= x <= index[-1]):
        raise LibertyTableError(f"{name} value {x:g} lies outside the table, {index[0]:g} to {index[-1]:g}")
    if len(index) == 1:
        return 0, 0.0
    low = min(bisect_right(index, x) - 1, len(index) - 2)
    return low, (x - index[low]) / (index[low + 1] - index[low])


def interpolate(index_1, index_2, values, x1, x2):
    """Bilinear value of a table at (x1, x2), within its indices."""
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise LibertyTableError(f"{len(values)} rows of values for {len(index_1)} by {len(index_2)} indices")
    if not all(math.isfinite(value) for row in values for value in row):
        raise LibertyTableError("a table value is not a finite number")
    i, share_1 = bracket(index_1, x1, "index_1")
    j, share_2 = bracket(index_2, x2, "index_2")
    next_i = min(i + 1, len(index_1) - 1)
    next_j = min(j + 1, len(index_2) - 1)

    def along_2(row):
        return row[j] + share_2 * (row[next_j] - row[j])

    return along_2(values[i]) + share_1 * (along_2(values[next_i]) - along_2(values[i]))
