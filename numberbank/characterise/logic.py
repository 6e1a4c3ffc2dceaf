import itertools
import re

from numberbank.characterise.ngspice import CharacteriseError

TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([01])|(.))")
OPERATORS = {"|": "or", "+": "or", "^": "xor", "&": "and", "*": "and"}
LEVELS = (("or",), ("xor",), ("and",))
VERILOG = {"and": "&", "or": "|", "xor": "^"}


def tokens(text):
    found = []
    for name, constant, symbol in TOKEN.findall(text):
        if symbol and symbol not in "|+^&*!()'":
            raise CharacteriseError(f"cannot read the function {text!r} at {symbol!r}")
        found.append(("name", name) if name else ("constant", int(constant)) if constant else ("symbol", symbol))
    return found


def parse(text):
    """A tree of ("name", pin), ("constant", 0|1), ("not", tree) and (operator, left, right)."""
    words = tokens(text)
    at = 0

    def peek():
        return words[at] if at < len(words) else ("end", None)

    def binary(level):
        nonlocal at
        if level == len(LEVELS):
            return factor()
        left = binary(level + 1)
        while True:
            kind, symbol = peek()
            if kind == "symbol" and OPERATORS.get(symbol) in LEVELS[level]:
                at += 1
                left = (OPERATORS[symbol], left, binary(level + 1))
            elif level == len(LEVELS) - 1 and (kind in ("name", "constant") or kind == "symbol" and symbol in "!("):
                # Liberty reads two operands side by side as a product
                left = ("and", left, binary(level + 1))
            else:
                return left

    def factor():
        nonlocal at
        kind, value = peek()
        at += 1
        if kind == "symbol" and value == "!":
            tree = ("not", factor())
        elif kind == "symbol" and value == "(":
            tree = binary(0)
            if peek() != ("symbol", ")"):
                raise CharacteriseError(f"unbalanced parentheses in {text!r}")
            at += 1
        elif kind in ("name", "constant"):
            tree = (kind, value)
        else:
            raise CharacteriseError(f"cannot read the function {text!r}")
        while peek() == ("symbol", "'"):
            at += 1
            tree = ("not", tree)
        return tree

    tree = binary(0)
    if at != len(words):
        raise CharacteriseError(f"cannot read the function {text!r}")
    return tree


def names(tree):
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "constant":
        return set()
    return set().union(*(names(part) for part in tree[1:]))


def evaluate(tree, levels):
    kind = tree[0]
    if kind == "name":
        if tree[1] not in levels:
            raise CharacteriseError(f"the function names {tree[1]}, which has no level")
        return int(levels[tree[1]])
    if kind == "constant":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], levels)
    left, right = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def verilog(tree):
    kind = tree[0]
    if kind == "name":
        return tree[1]
    if kind == "constant":
        return f"1'b{tree[1]}"
    if kind == "not":
        return f"~{verilog(tree[1])}"
    return f"({verilog(tree[1])} {VERILOG[kind]} {verilog(tree[2])})"


def vectors(pins):
    return [dict(zip(pins, levels)) for levels in itertools.product((0, 1), repeat=len(pins))]


def sensitising(text, inputs, pin):
    """[(levels of the other inputs, sense)] under which pin decides the function; sense is "positive" or "negative"."""
    tree = parse(text)
    others = [name for name in inputs if name != pin]
    found = []
    for side in vectors(others):
        low, high = evaluate(tree, side | {pin: 0}), evaluate(tree, side | {pin: 1})
        if low != high:
            found.append((side, "positive" if high else "negative"))
    return found
