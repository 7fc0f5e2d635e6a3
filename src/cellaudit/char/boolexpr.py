"""Boolean functions of cell outputs: parse a Verilog expression (cell.yaml `function:`, the old
layout.yaml `logic:`) or a Liberty function string, evaluate it, and print it back in the Liberty
form that both OpenSTA and Yosys (read_liberty, abc -liberty) read: `!`, `&`, `|`, `^`,
parentheses, constants 0/1.

Grammar (loosest first): ternary `c ? a : b`; `|` (Liberty also `+`); `^`; `&` (Liberty also
`*`); unary `~` / `!`; postfix `'` (Liberty negation); names, `1'b0`, `1'b1`, `0`, `1`, (...)."""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

from ..errors import CellAuditError

_TOKEN = re.compile(r"\s*(?:(1'b[01])|([A-Za-z_][A-Za-z_0-9]*)|([01])|(.))")


@dataclass(frozen=True)
class Node:
    op: str                 # 'var', 'const', '!', '&', '|', '^', '?'
    args: tuple = ()
    name: str = ""          # var name or const '0'/'1'

    def eval(self, env: dict[str, int]) -> int:
        op, a = self.op, self.args
        if op == "var":
            return env[self.name]
        if op == "const":
            return int(self.name)
        if op == "!":
            return 1 - a[0].eval(env)
        if op == "&":
            return a[0].eval(env) & a[1].eval(env)
        if op == "|":
            return a[0].eval(env) | a[1].eval(env)
        if op == "^":
            return a[0].eval(env) ^ a[1].eval(env)
        return a[1].eval(env) if a[0].eval(env) else a[2].eval(env)    # '?'

    def names(self) -> set[str]:
        if self.op == "var":
            return {self.name}
        return set().union(*(x.names() for x in self.args)) if self.args else set()


class _Parser:
    def __init__(self, text: str, where: str):
        self.where, self.text = where, text
        self.toks = []
        for m in _TOKEN.finditer(text):
            if m.group(0).strip() == "":
                continue
            const, name, digit, other = m.groups()
            self.toks.append(("const", const[-1]) if const else ("var", name) if name
                             else ("const", digit) if digit else ("op", other))
        self.i = 0

    def fail(self, what: str):
        raise CellAuditError(f"{self.where}: cannot parse function '{self.text}': {what}")

    def peek(self):
        return self.toks[self.i] if self.i < len(self.toks) else ("end", "")

    def take(self, *ops) -> bool:
        kind, val = self.peek()
        if kind == "op" and val in ops:
            self.i += 1
            return True
        return False

    def parse(self) -> Node:
        if not self.toks:
            self.fail("empty")
        n = self.ternary()
        if self.i != len(self.toks):
            self.fail(f"unexpected '{self.peek()[1]}'")
        return n

    def ternary(self) -> Node:
        c = self.or_()
        if self.take("?"):
            a = self.ternary()
            if not self.take(":"):
                self.fail("'?' without ':'")
            return Node("?", (c, a, self.ternary()))
        return c

    def _binary(self, sub, ops, op):
        n = sub()
        while self.take(*ops):
            n = Node(op, (n, sub()))
        return n

    def or_(self):
        return self._binary(self.xor, ("|", "+"), "|")

    def xor(self):
        return self._binary(self.and_, ("^",), "^")

    def and_(self):
        return self._binary(self.unary, ("&", "*"), "&")

    def unary(self) -> Node:
        if self.take("~", "!"):
            return Node("!", (self.unary(),))
        n = self.atom()
        while self.take("'"):
            n = Node("!", (n,))
        return n

    def atom(self) -> Node:
        kind, val = self.peek()
        if kind == "var":
            self.i += 1
            return Node("var", name=val)
        if kind == "const":
            self.i += 1
            return Node("const", name=val)
        if self.take("("):
            n = self.ternary()
            if not self.take(")"):
                self.fail("missing ')'")
            return n
        self.fail(f"unexpected '{val}'" if val else "ends too early")


def parse(text: str, where: str = "-") -> Node:
    """The expression tree of `text`; `where` (cell and pin) names the source in errors."""
    return _Parser(str(text), where).parse()


_PREC = {"?": 0, "|": 1, "^": 2, "&": 3, "!": 4, "var": 5, "const": 5}


def liberty(n: Node) -> str:
    """Liberty function string; a ternary becomes (c&a) | (!c&b)."""
    if n.op == "?":
        c, a, b = n.args
        return liberty(Node("|", (Node("&", (c, a)), Node("&", (Node("!", (c,)), b)))))
    if n.op in ("var", "const"):
        return n.name
    if n.op == "!":
        inner = liberty(n.args[0])
        return f"!{inner}" if _PREC[n.args[0].op] >= 4 else f"!({inner})"
    parts = []
    for x in n.args:
        s = liberty(x)
        # parentheses around every mixed binary operator: no reader's precedence is relied on
        parts.append(s if x.op in ("var", "const", "!") or x.op == n.op else f"({s})")
    return f"{parts[0]}{n.op}{parts[1]}" if n.op == "&" else f"{parts[0]} {n.op} {parts[1]}"


def truth(n: Node, inputs: list[str]):
    """Yields (assignment dict, output bit) over every input vector, inputs[0] the MSB."""
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        env = dict(zip(inputs, bits))
        yield env, n.eval(env)


def condition(env: dict[str, int], pins: list[str]) -> str:
    """Liberty `when` string of the given pin values, e.g. '!A&B'."""
    return "&".join(p if env[p] else f"!{p}" for p in pins)
