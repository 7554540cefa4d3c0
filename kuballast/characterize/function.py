# Liberty boolean functions

from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()*+'])|(\S))")
VERILOG_GATES = {"&": "and", "|": "or", "^": "xor"}


class FunctionError(Exception):
    pass


@dataclass(frozen=True)
class Node:
    op: str                      # "pin", "!", "&", "|", "^", "0", "1"
    args: tuple = ()
    name: str = ""


def _tokens(text: str) -> list[str]:
    tokens, position = [], 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if match.group(3):
            raise FunctionError(f"function '{text}': unexpected '{match.group(3)}'")
        token = match.group(1) or match.group(2)

        # read the alternative spellings as the canonical operators
        tokens.append({"*": "&", "+": "|"}.get(token, token))
        position = match.end()
    return tokens


class _Parser:
    def __init__(self, text: str):
        self.text = text
        self.tokens = _tokens(text)
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise FunctionError(f"function '{self.text}' ends early")
        self.index += 1
        return token

    def binary(self, op, lower):
        args = [lower()]
        while self.peek() == op:
            self.take()
            args.append(lower())
        return args[0] if len(args) == 1 else Node(op, tuple(args))

    def parse_or(self):
        return self.binary("|", self.parse_xor)

    def parse_xor(self):
        return self.binary("^", self.parse_and)

    def parse_and(self):
        args = [self.parse_not()]

        # take juxtaposition as AND, as Liberty does
        while self.peek() == "&" or (self.peek() is not None and self.peek() not in "|^)'"):
            if self.peek() == "&":
                self.take()
            args.append(self.parse_not())
        return args[0] if len(args) == 1 else Node("&", tuple(args))

    def parse_not(self):
        if self.peek() == "!":
            self.take()
            return Node("!", (self.parse_not(),))
        node = self.parse_atom()
        while self.peek() == "'":
            self.take()
            node = Node("!", (node,))
        return node

    def parse_atom(self):
        token = self.take()
        if token == "(":
            node = self.parse_or()
            if self.take() != ")":
                raise FunctionError(f"function '{self.text}': unbalanced parentheses")
            return node
        if token in ("0", "1"):
            return Node(token)
        if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", token):
            return Node("pin", name=token)
        raise FunctionError(f"function '{self.text}': unexpected '{token}'")


def parse(text: str) -> Node:
    if not isinstance(text, str) or not text.strip():
        raise FunctionError("function is empty")
    parser = _Parser(text)
    node = parser.parse_or()
    if parser.peek() is not None:
        raise FunctionError(f"function '{text}': unexpected '{parser.peek()}'")
    return node


def pins(node: Node) -> list[str]:
    if node.op == "pin":
        return [node.name]
    found = []
    for arg in node.args:
        found += [name for name in pins(arg) if name not in found]
    return found


def evaluate(node: Node, values: dict[str, int]) -> int:
    if node.op == "pin":
        if node.name not in values:
            raise FunctionError(f"no value for pin {node.name}")
        return 1 if values[node.name] else 0
    if node.op in ("0", "1"):
        return int(node.op)
    results = [evaluate(arg, values) for arg in node.args]
    if node.op == "!":
        return 1 - results[0]
    if node.op == "&":
        return int(all(results))
    if node.op == "|":
        return int(any(results))
    return sum(results) % 2


def to_liberty(node: Node) -> str:
    if node.op == "pin":
        return node.name
    if node.op in ("0", "1"):
        return node.op
    if node.op == "!":
        inner = to_liberty(node.args[0])
        return f"!{inner}" if node.args[0].op in ("pin", "!", "0", "1") else f"!({inner})"
    parts = []
    for arg in node.args:
        text = to_liberty(arg)
        parts.append(f"({text})" if arg.op in ("&", "|", "^") and arg.op != node.op else text)
    return node.op.join(parts)


def states(names: list[str]):
    """Every assignment of 0 and 1 to the names, first name most significant."""
    for bits in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, bits))


def when(state: dict[str, int]) -> str:
    return "&".join(name if value else f"!{name}" for name, value in state.items())


def verilog_gates(node: Node, output: str, prefix: str) -> tuple[list[str], list[str]]:
    """Gate primitives that drive output from the pins, and the inner wires that they use."""
    lines, wires = [], []

    def emit(n, target):
        if n.op == "pin":
            lines.append(f"buf ({target}, {n.name});")
            return
        if n.op in ("0", "1"):
            raise FunctionError("a constant function has no gate form")
        inputs = []
        for arg in n.args:
            if arg.op == "pin":
                inputs.append(arg.name)
            else:
                wire = f"{prefix}{len(wires)}"
                wires.append(wire)
                emit(arg, wire)
                inputs.append(wire)
        gate = "not" if n.op == "!" else VERILOG_GATES[n.op]
        lines.append(f"{gate} ({target}, {', '.join(inputs)});")

    emit(node, output)
    return lines, wires
