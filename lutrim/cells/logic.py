"""Liberty functions and the arcs that they let through."""
import itertools
import re
from dataclasses import dataclass

from lutrim.errors import ConfigError

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|(.))")


def _tokens(text):
    tokens = []
    for name, symbol in TOKEN.findall(text.strip()):
        if name:
            tokens.append(name)
        elif symbol.strip():
            if symbol not in "!&|^()":
                raise ConfigError(f"function {text!r}: unknown symbol {symbol!r}")
            tokens.append(symbol)
    return tokens


class Function:
    """A Liberty function of the operators !, ^, & and | (in that order of binding)."""

    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise ConfigError(f"function {text!r}: unexpected {self.tokens[self.position]!r}")
        self.inputs = sorted({t for t in self.tokens if t not in "!&|^()"})

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def _take(self):
        token = self._peek()
        if token is None:
            raise ConfigError(f"function {self.text!r} ends too early")
        self.position += 1
        return token

    def _binary(self, symbol, operand):
        terms = [operand()]
        while self._peek() == symbol:
            self._take()
            terms.append(operand())
        return terms[0] if len(terms) == 1 else (symbol, terms)

    def _or(self):
        return self._binary("|", self._and)

    def _and(self):
        return self._binary("&", self._xor)

    def _xor(self):
        return self._binary("^", self._unary)

    def _unary(self):
        token = self._take()
        if token == "!":
            return ("!", [self._unary()])
        if token == "(":
            inner = self._or()
            if self._take() != ")":
                raise ConfigError(f"function {self.text!r}: unbalanced parentheses")
            return inner
        if token in "&|^)":
            raise ConfigError(f"function {self.text!r}: unexpected {token!r}")
        return token

    def __call__(self, values):
        return self._value(self.tree, values)

    def _value(self, node, values):
        if isinstance(node, str):
            if node not in values:
                raise ConfigError(f"function {self.text!r}: no value for {node}")
            return bool(values[node])
        symbol, terms = node
        results = [self._value(term, values) for term in terms]
        if symbol == "!":
            return not results[0]
        if symbol == "&":
            return all(results)
        if symbol == "|":
            return any(results)
        return sum(results) % 2 == 1


@dataclass(frozen=True)
class Arc:
    """An input pin to the output in one sense, with every side state that lets it through."""
    pin: str
    sense: str
    states: tuple

    @property
    def name(self):
        return f"{self.pin}_{self.sense}"


def arcs(function, order=None):
    """Arcs by input pin (in the given order) and sense. A side state is a tuple of
    (pin, level) pairs for the other inputs."""
    function = function if isinstance(function, Function) else Function(function)
    pins = list(order) if order else function.inputs
    if sorted(pins) != function.inputs:
        raise ConfigError(f"function {function.text!r} reads {', '.join(function.inputs)}, "
                          f"not {', '.join(pins)}")
    found = []
    for pin in pins:
        others = [p for p in pins if p != pin]
        by_sense = {"positive_unate": [], "negative_unate": []}
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))
            low, high = function({**side, pin: 0}), function({**side, pin: 1})
            if low != high:
                sense = "positive_unate" if high else "negative_unate"
                by_sense[sense].append(tuple(side.items()))
        for sense, states in by_sense.items():
            if states:
                found.append(Arc(pin, sense, tuple(states)))
    return found
