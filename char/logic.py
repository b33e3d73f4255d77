"""Liberty boolean functions: parsing, evaluation and the arcs that they imply."""

import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class LogicError(Exception):
    pass


@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    sense: str                 # positive_unate or negative_unate
    side_states: tuple         # tuples of (pin, level) for the other inputs


def _tokens(text):
    tokens = []
    for name, constant, symbol in TOKEN.findall(text):
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("const", int(constant)))
        elif symbol.strip():
            if symbol not in "!&*|+^()'":
                raise LogicError(f"unknown symbol {symbol!r} in function {text!r}")
            tokens.append(("op", symbol))
    return tokens


class _Parser:
    """or := xor ('|' xor)*, xor := and ('^' and)*, and := unary (('&')? unary)*, unary := '!' unary | atom "'"*"""

    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def parse(self):
        if not self.tokens:
            raise LogicError("empty function")
        tree = self.disjunction()
        if self.position != len(self.tokens):
            raise LogicError(f"unexpected {self.peek()[1]!r} in function {self.text!r}")
        return tree

    def disjunction(self):
        terms = [self.exclusive()]
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            terms.append(self.exclusive())
        return terms[0] if len(terms) == 1 else ("or", terms)

    def exclusive(self):
        terms = [self.conjunction()]
        while self.peek() == ("op", "^"):
            self.take()
            terms.append(self.conjunction())
        return terms[0] if len(terms) == 1 else ("xor", terms)

    def conjunction(self):
        terms = [self.unary()]
        while True:
            kind, value = self.peek()
            if (kind, value) in (("op", "&"), ("op", "*")):
                self.take()
            elif not (kind in ("name", "const") or (kind, value) in (("op", "!"), ("op", "("))):
                break
            terms.append(self.unary())
        return terms[0] if len(terms) == 1 else ("and", terms)

    def unary(self):
        if self.peek() == ("op", "!"):
            self.take()
            return ("not", self.unary())
        node = self.atom()
        while self.peek() == ("op", "'"):
            self.take()
            node = ("not", node)
        return node

    def atom(self):
        kind, value = self.take()
        if kind == "name":
            return ("pin", value)
        if kind == "const":
            return ("const", value)
        if (kind, value) == ("op", "("):
            node = self.disjunction()
            if self.take() != ("op", ")"):
                raise LogicError(f"unbalanced parentheses in function {self.text!r}")
            return node
        raise LogicError(f"unexpected {value!r} in function {self.text!r}")


def parse(text):
    return _Parser(text).parse()


def pins_of(tree):
    kind, body = tree
    if kind == "pin":
        return {body}
    if kind == "const":
        return set()
    if kind == "not":
        return pins_of(body)
    return set().union(*(pins_of(term) for term in body))


def evaluate(tree, levels):
    kind, body = tree
    if kind == "pin":
        if body not in levels:
            raise LogicError(f"no level for pin {body}")
        return bool(levels[body])
    if kind == "const":
        return bool(body)
    if kind == "not":
        return not evaluate(body, levels)
    values = [evaluate(term, levels) for term in body]
    if kind == "and":
        return all(values)
    if kind == "or":
        return any(values)
    return sum(values) % 2 == 1


def arcs(functions, inputs):
    """Every timing arc of a combinational cell, with the side states that sensitise it."""
    found = []
    for output, text in functions.items():
        tree = parse(text)
        unknown = pins_of(tree) - set(inputs)
        if unknown:
            raise LogicError(f"function of {output} reads {', '.join(sorted(unknown))}, which are no inputs")
        for pin in sorted(pins_of(tree)):
            others = [other for other in inputs if other != pin]
            senses, states = set(), []
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                low = evaluate(tree, {**side, pin: 0})
                high = evaluate(tree, {**side, pin: 1})
                if low != high:
                    senses.add("positive_unate" if high else "negative_unate")
                    states.append(tuple(sorted(side.items())))
            if len(senses) != 1:
                raise LogicError(f"arc {pin} to {output} is not unate; such arcs are not characterised")
            found.append(Arc(pin, output, senses.pop(), tuple(states)))
    return found
