"""Liberty function and `when` strings: parsing, evaluation, unateness, sensitising states.

Syntax as the Liberty Reference Manual, "function simple attribute", gives it: `!A` and `A'`
for NOT, `&`, `*` or juxtaposition for AND, `|` or `+` for OR, `^` for XOR, parentheses, and the
constants 0 and 1. Precedence: NOT, then AND, then XOR, then OR.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_\[\]\.]*)|(?P<const>[01])|(?P<op>[!'&*|+^()]))")


class FunctionError(ValueError):
    pass


@dataclass(frozen=True)
class Expr:
    op: str                      # "var", "const", "not", "and", "or", "xor"
    args: tuple = ()
    name: str | None = None
    value: bool | None = None

    def eval(self, env: dict[str, bool]) -> bool:
        if self.op == "var":
            try:
                return bool(env[self.name])
            except KeyError:
                raise FunctionError(f"no value for {self.name!r}") from None
        if self.op == "const":
            return bool(self.value)
        if self.op == "not":
            return not self.args[0].eval(env)
        vals = [a.eval(env) for a in self.args]
        if self.op == "and":
            return all(vals)
        if self.op == "or":
            return any(vals)
        if self.op == "xor":
            return sum(vals) % 2 == 1
        raise FunctionError(f"unknown operator {self.op!r}")

    def variables(self) -> set[str]:
        if self.op == "var":
            return {self.name}
        out: set[str] = set()
        for a in self.args:
            out |= a.variables()
        return out


def _tokens(text: str) -> list[tuple[str, str]]:
    out, pos = [], 0
    text = text.strip()
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            raise FunctionError(f"cannot read {text!r} at character {pos}: expected a pin name, 0, 1, "
                                f"or one of ! ' & * | + ^ ( )")
        kind = m.lastgroup
        out.append((kind, m.group(kind)))
        pos = m.end()
        while pos < len(text) and text[pos].isspace():
            pos += 1
    return out


class _Parser:
    def __init__(self, text: str):
        self.text = text
        self.toks = _tokens(text)
        self.i = 0

    def peek(self):
        return self.toks[self.i] if self.i < len(self.toks) else (None, None)

    def take(self):
        tok = self.peek()
        self.i += 1
        return tok

    def parse(self) -> Expr:
        if not self.toks:
            raise FunctionError("an empty function string")
        e = self.or_()
        if self.i != len(self.toks):
            raise FunctionError(f"cannot read {self.text!r}: unexpected {self.peek()[1]!r}")
        return e

    def or_(self) -> Expr:
        args = [self.xor()]
        while self.peek()[1] in ("|", "+"):
            self.take()
            args.append(self.xor())
        return args[0] if len(args) == 1 else Expr("or", tuple(args))

    def xor(self) -> Expr:
        args = [self.and_()]
        while self.peek()[1] == "^":
            self.take()
            args.append(self.and_())
        return args[0] if len(args) == 1 else Expr("xor", tuple(args))

    def and_(self) -> Expr:
        args = [self.unary()]
        while True:
            kind, tok = self.peek()
            if tok in ("&", "*"):
                self.take()
                args.append(self.unary())
            elif kind in ("name", "const") or tok in ("!", "("):
                args.append(self.unary())     # juxtaposition is AND
            else:
                break
        return args[0] if len(args) == 1 else Expr("and", tuple(args))

    def unary(self) -> Expr:
        kind, tok = self.peek()
        if tok == "!":
            self.take()
            e = Expr("not", (self.unary(),))
        elif tok == "(":
            self.take()
            e = self.or_()
            if self.take()[1] != ")":
                raise FunctionError(f"cannot read {self.text!r}: expected ')'")
        elif kind == "name":
            self.take()
            e = Expr("var", name=tok)
        elif kind == "const":
            self.take()
            e = Expr("const", value=tok == "1")
        else:
            raise FunctionError(f"cannot read {self.text!r}: expected a pin name, 0, 1, '!' or '('")
        while self.peek()[1] == "'":
            self.take()
            e = Expr("not", (e,))
        return e


def parse(text: str) -> Expr:
    return _Parser(text).parse()


def assignments(names: list[str]):
    """Every assignment of the names, in binary order with the first name most significant."""
    for bits in itertools.product((False, True), repeat=len(names)):
        yield dict(zip(names, bits))


def sensitising_states(function: str, pin: str, inputs: list[str], when: str | None = None) -> list[dict]:
    """Side states (assignments of the other inputs) in which `pin` changes the output, and `when` holds."""
    f = parse(function)
    w = parse(when) if when else None
    others = [p for p in inputs if p != pin]
    unknown = (f.variables() | (w.variables() if w else set())) - set(inputs)
    if unknown:
        raise FunctionError(f"{function!r} / {when!r} name pins that are not inputs: {sorted(unknown)}")
    states = []
    for side in assignments(others):
        if w is not None and not w.eval({**side, pin: False}) and not w.eval({**side, pin: True}):
            continue
        if f.eval({**side, pin: False}) != f.eval({**side, pin: True}):
            states.append(side)
    return states


def unateness(function: str, pin: str, inputs: list[str], when: str | None = None) -> str | None:
    """positive_unate, negative_unate or non_unate over the states `when` allows; None if pin never acts."""
    f = parse(function)
    rising = falling = False
    for side in sensitising_states(function, pin, inputs, when):
        lo, hi = f.eval({**side, pin: False}), f.eval({**side, pin: True})
        rising |= hi and not lo
        falling |= lo and not hi
    if rising and falling:
        return "non_unate"
    if rising:
        return "positive_unate"
    if falling:
        return "negative_unate"
    return None


def state_string(state: dict[str, bool]) -> str:
    """A side state as Liberty writes a `when`: A1&!A2."""
    return "&".join(n if v else f"!{n}" for n, v in state.items())
