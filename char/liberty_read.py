"""A small Liberty reader: groups, simple and complex attributes, and the timing tables of a cell."""

import re
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or group.args[:1] == [name])]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.args} has {len(found)} {kind} groups {name or ''}, not one")
        return found[0]


def _tokens(text):
    position = 0
    tokens = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip() == "":
                break
            raise LibertyError(f"unreadable Liberty at character {position}: {text[position:position + 40]!r}")
        position = match.end()
        comment, string, symbol, _, word = match.groups()
        if string is not None:
            tokens.append(("text", string[1:-1]))
        elif symbol is not None:
            tokens.append(("symbol", symbol))
        elif word is not None:
            tokens.append(("text", word))
    return tokens


def parse(text):
    tokens = _tokens(text)
    position = 0

    def expect(symbol):
        nonlocal position
        if position >= len(tokens) or tokens[position] != ("symbol", symbol):
            found = tokens[position][1] if position < len(tokens) else "the end"
            raise LibertyError(f"expected {symbol!r} but found {found!r}")
        position += 1

    def statement(parent):
        nonlocal position
        kind, name = tokens[position]
        if kind != "text":
            raise LibertyError(f"unexpected {name!r}")
        position += 1
        if tokens[position] == ("symbol", ":"):
            position += 1
            words = []
            while tokens[position] != ("symbol", ";"):
                words.append(tokens[position][1])
                position += 1
            position += 1
            parent.attributes[name] = " ".join(words)
            return
        expect("(")
        args = []
        while tokens[position] != ("symbol", ")"):
            if tokens[position][0] == "text":
                args.append(tokens[position][1])
            position += 1
        position += 1
        if position < len(tokens) and tokens[position] == ("symbol", "{"):
            position += 1
            group = Group(name, args)
            while tokens[position] != ("symbol", "}"):
                statement(group)
            position += 1
            parent.groups.append(group)
        else:
            expect(";")
            parent.complex.setdefault(name, []).append(args)

    root = Group("root", [])
    try:
        while position < len(tokens):
            statement(root)
    except IndexError:
        raise LibertyError("Liberty ends inside a group or statement") from None
    return root


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty file {path} is missing")
    root = parse(path.read_text())
    libraries = root.find("library")
    if len(libraries) != 1:
        raise LibertyError(f"{path} holds {len(libraries)} libraries, not one")
    return libraries[0]


def numbers(text):
    try:
        return [float(value) for value in text.replace("\\", " ").replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"table holds a value that is no number: {text[:60]!r}") from None


def table(group):
    """index_1, index_2 and values of a table group, with values as rows."""
    index_1 = numbers(group.complex["index_1"][0][0])
    index_2 = numbers(group.complex["index_2"][0][0])
    rows = [numbers(row) for row in group.complex["values"][0]]
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise LibertyError(f"{group.kind} table does not match its indices")
    return index_1, index_2, rows
