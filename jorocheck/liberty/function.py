from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

from jorocheck.errors import JorocheckError

_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_\[\]\.]*)|(?P<const>[01])"
                    r"|(?P<op>[!'&*|+^()]))")


class FunctionError(JorocheckError, ValueError):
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
        values = [arg.eval(env) for arg in self.args]
        if self.op == "and":
            return all(values)
        if self.op == "or":
            return any(values)
        if self.op == "xor":
            return sum(values) % 2 == 1
        raise FunctionError(f"unknown operator {self.op!r}")

    def variables(self) -> set[str]:
        if self.op == "var":
            return {self.name}
        names: set[str] = set()
        for arg in self.args:
            names |= arg.variables()
        return names


# PARSING

def _tokens(text: str) -> list[tuple[str, str]]:
    tokens, pos = [], 0
    text = text.strip()
    while pos < len(text):
        match = _TOKEN.match(text, pos)
        if not match or match.end() == pos:
            raise FunctionError(f"cannot read {text!r} at character {pos}: expected a pin name, "
                                f"0, 1, or one of ! ' & * | + ^ ( )")
        kind = match.lastgroup
        tokens.append((kind, match.group(kind)))
        pos = match.end()
        while pos < len(text) and text[pos].isspace():
            pos += 1
    return tokens


class _Parser:
    """Liberty's function syntax: `!A` or `A'` for NOT, `&`, `*` or juxtaposition for AND, `^`
    for XOR, `|` or `+` for OR. NOT binds tightest, then AND, then XOR, then OR."""

    def __init__(self, text: str):
        self.text = text
        self.tokens = _tokens(text)
        self.i = 0

    def peek(self):
        return self.tokens[self.i] if self.i < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        self.i += 1
        return token

    def parse(self) -> Expr:
        if not self.tokens:
            raise FunctionError("an empty function string")
        expression = self.or_()
        if self.i != len(self.tokens):
            raise FunctionError(f"cannot read {self.text!r}: unexpected {self.peek()[1]!r}")
        return expression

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
            kind, token = self.peek()
            if token in ("&", "*"):
                self.take()
                args.append(self.unary())
            elif kind in ("name", "const") or token in ("!", "("):
                args.append(self.unary())     # juxtaposition is AND
            else:
                break
        return args[0] if len(args) == 1 else Expr("and", tuple(args))

    def unary(self) -> Expr:
        kind, token = self.peek()
        if token == "!":
            self.take()
            expression = Expr("not", (self.unary(),))
        elif token == "(":
            self.take()
            expression = self.or_()
            if self.take()[1] != ")":
                raise FunctionError(f"cannot read {self.text!r}: expected ')'")
        elif kind == "name":
            self.take()
            expression = Expr("var", name=token)
        elif kind == "const":
            self.take()
            expression = Expr("const", value=token == "1")
        else:
            raise FunctionError(f"cannot read {self.text!r}: expected a pin name, 0, 1, '!' "
                                f"or '('")
        while self.peek()[1] == "'":
            self.take()
            expression = Expr("not", (expression,))
        return expression


def parse(text: str) -> Expr:
    return _Parser(text).parse()


# STATES AND UNATENESS

def assignments(names: list[str]):
    """Every assignment of the names, in binary order with the first name most significant."""
    for bits in itertools.product((False, True), repeat=len(names)):
        yield dict(zip(names, bits))


def equivalent(first: str, second: str) -> bool:
    """Whether two function strings have one truth table, however each is written (OpenSTA
    prints !A1*A2 for the Liberty's (!A1 * A2))."""
    one, other = parse(first), parse(second)
    names = sorted(one.variables() | other.variables())
    return all(one.eval(state) == other.eval(state) for state in assignments(names))


def sensitising_states(function: str, pin: str, inputs: list[str],
                       when: str | None = None) -> list[dict]:
    """Side states (assignments of the other inputs) in which `pin` changes the output, and
    `when` holds."""
    output = parse(function)
    condition = parse(when) if when else None
    others = [name for name in inputs if name != pin]
    unknown = (output.variables() | (condition.variables() if condition else set())) \
        - set(inputs)
    if unknown:
        raise FunctionError(f"{function!r} / {when!r} name pins that are not inputs: "
                            f"{sorted(unknown)}")
    states = []
    for side in assignments(others):
        if condition is not None and not condition.eval({**side, pin: False}) \
                and not condition.eval({**side, pin: True}):
            continue
        if output.eval({**side, pin: False}) != output.eval({**side, pin: True}):
            states.append(side)
    return states


def unateness(function: str, pin: str, inputs: list[str], when: str | None = None) -> str | None:
    """positive_unate, negative_unate or non_unate over the states `when` allows; None if pin
    never acts."""
    output = parse(function)
    rising = falling = False
    for side in sensitising_states(function, pin, inputs, when):
        low = output.eval({**side, pin: False})
        high = output.eval({**side, pin: True})
        rising |= high and not low
        falling |= low and not high
    if rising and falling:
        return "non_unate"
    if rising:
        return "positive_unate"
    if falling:
        return "negative_unate"
    return None


def state_string(state: dict[str, bool]) -> str:
    """A side state as Liberty writes a `when`: A1&!A2."""
    return "&".join(name if value else f"!{name}" for name, value in state.items())
