#==============================================================================
# logic.py : cell functions, complement rails and side states
#==============================================================================

import itertools
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

LIBRARY = Path(__file__).with_name("library.toml")
TOKEN = re.compile(r"\s*([A-Za-z_]\w*|[()!&|^])")


class LogicError(ValueError):
    pass


#------------------------------------------------------------------------------
# Expressions
#------------------------------------------------------------------------------

def parse(text):
    """A Boolean expression of names, !, &, ^ and | (in rising order of binding) as nested tuples."""
    tokens, at = [], 0
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match:
            if text[at:].strip():
                raise LogicError(f"cannot read {text!r} at {text[at:]!r}")
            break
        tokens.append(match.group(1))
        at = match.end()
    tree, rest = _or(tokens)
    if rest:
        raise LogicError(f"cannot read {text!r}: {' '.join(rest)} is left over")
    return tree


def _or(tokens):
    left, tokens = _xor(tokens)
    while tokens[:1] == ["|"]:
        right, tokens = _xor(tokens[1:])
        left = ("|", left, right)
    return left, tokens


def _xor(tokens):
    left, tokens = _and(tokens)
    while tokens[:1] == ["^"]:
        right, tokens = _and(tokens[1:])
        left = ("^", left, right)
    return left, tokens


def _and(tokens):
    left, tokens = _not(tokens)
    while tokens[:1] == ["&"]:
        right, tokens = _not(tokens[1:])
        left = ("&", left, right)
    return left, tokens


def _not(tokens):
    if not tokens:
        raise LogicError("an expression ends too early")
    if tokens[0] == "!":
        inner, tokens = _not(tokens[1:])
        return ("!", inner), tokens
    if tokens[0] == "(":
        inner, tokens = _or(tokens[1:])
        if tokens[:1] != [")"]:
            raise LogicError("a parenthesis is not closed")
        return inner, tokens[1:]
    if re.fullmatch(r"[A-Za-z_]\w*", tokens[0]):
        return tokens[0], tokens[1:]
    raise LogicError(f"unexpected {tokens[0]!r}")


def evaluate(tree, values):
    if isinstance(tree, str):
        if tree not in values:
            raise LogicError(f"no value for {tree}")
        return bool(values[tree])
    if tree[0] == "!":
        return not evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"&": left and right, "|": left or right, "^": left != right}[tree[0]]


def text(tree):
    if isinstance(tree, str):
        return tree
    if tree[0] == "!":
        return "!" + text(tree[1])
    return f"({text(tree[1])}{tree[0]}{text(tree[2])})"


def complement_network(tree):
    """!F written in the complement rails, each input a as a_N (for a monotone F, by De Morgan with no negation)."""
    if isinstance(tree, str):
        return tree + "_N"
    if tree[0] == "!":
        return _negated(complement_network(tree[1]))
    if tree[0] == "^":
        return ("!", ("^", complement_network(tree[1]), complement_network(tree[2])))
    swap = {"&": "|", "|": "&"}[tree[0]]
    return (swap, complement_network(tree[1]), complement_network(tree[2]))


def _negated(tree):
    return tree[1] if isinstance(tree, tuple) and tree[0] == "!" else ("!", tree)


def names(tree):
    if isinstance(tree, str):
        return {tree}
    return set().union(*(names(part) for part in tree[1:]))


#------------------------------------------------------------------------------
# Cells
#------------------------------------------------------------------------------

@dataclass
class CellLogic:
    name: str
    inputs: list      # true rails, in port order
    output: str       # true output rail
    function: str     # of the true output, in true inputs
    single: bool = False  # drives the true output rail alone

    @property
    def outputs(self):
        return [self.output] if self.single else [self.output, self.output_n]

    @property
    def tree(self):
        return parse(self.function)

    @property
    def output_n(self):
        return self.output + "_N"

    def rails(self):
        """{output pin: Liberty function naming both rails of every input}; a single-rail cell has one."""
        tree, dual = self.tree, complement_network(self.tree)
        rails = {self.output: f"{text(tree)}&{text(_negated(dual))}", self.output_n: f"{text(dual)}&{text(_negated(tree))}"}
        return {pin: function for pin, function in rails.items() if pin in self.outputs}

    def legal(self):
        return " & ".join(f"({pin} ^ {pin}_N)" for pin in self.inputs)

    def states(self):
        """Every legal input state as {pin: 0 or 1} over both rails."""
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            state = {}
            for pin, bit in zip(self.inputs, bits):
                state[pin], state[pin + "_N"] = bit, 1 - bit
            yield state

    def value(self, state):
        return int(evaluate(self.tree, state))

    def side_states(self, pin):
        """The states of the other inputs under which the output follows pin, as {true pin: bit}."""
        others = [other for other in self.inputs if other != pin]
        found = []
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, bits))
            if self.value(side | {pin: 0}) != self.value(side | {pin: 1}):
                found.append(side)
        return found


def load_library(path=LIBRARY):
    try:
        table = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise LogicError(f"{path}: no such cell table") from None
    except tomllib.TOMLDecodeError as error:
        raise LogicError(f"{path}: not readable as TOML: {error}") from None
    cells = {}
    for name, entry in table.get("cell", {}).items():
        try:
            cell = CellLogic(name, list(entry["inputs"]), entry["output"], entry["function"], bool(entry.get("single", False)))
        except KeyError as error:
            raise LogicError(f"{path}: cell {name} lacks {error}") from None
        if names(cell.tree) != set(cell.inputs):
            raise LogicError(f"{path}: the function of {name} does not use exactly its inputs")
        cells[name] = cell
    if not cells:
        raise LogicError(f"{path}: no [cell.NAME] entry")
    return cells
