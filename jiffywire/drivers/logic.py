import itertools
from dataclasses import dataclass

# an output within this share of a rail reads as that level
RAIL_SHARE = 0.1


class LogicError(ValueError):
    pass


@dataclass(frozen=True)
class TruthTable:
    inputs: tuple
    output: str
    rows: tuple

    def value(self, state):
        index = sum(state[pin] << (len(self.inputs) - 1 - k) for k, pin in enumerate(self.inputs))
        return self.rows[index]


def input_vectors(inputs):
    """Every assignment of the inputs, the first input as the most
    significant bit."""
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def read_level(cell, vector, volts, vdd):
    """0 or 1 for a settled output, else an error naming the vector."""
    if abs(volts) <= RAIL_SHARE * vdd:
        return 0
    if abs(volts - vdd) <= RAIL_SHARE * vdd:
        return 1
    named = " ".join(f"{pin}={level}" for pin, level in vector.items())
    raise LogicError(f"{cell}: output at {volts:.4g} V with {named} is at neither rail")


def truth_table(cell, inputs, output, levels):
    """levels holds the output level for each vector of input_vectors(inputs),
    in that order."""
    if len(levels) != 2 ** len(inputs):
        raise LogicError(f"{cell}: {len(levels)} output levels for {len(inputs)} inputs")
    return TruthTable(tuple(inputs), output, tuple(levels))


def sensitising_states(table, pin):
    """Assignments of the other inputs under which the output follows a
    change of pin, each with the output's sense."""
    others = [name for name in table.inputs if name != pin]
    states = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        low = table.value({**side, pin: 0})
        high = table.value({**side, pin: 1})
        if low != high:
            states.append((side, "positive_unate" if high else "negative_unate"))
    return states


def _merge(first, second):
    """One implicant from two that differ in exactly one literal, else None."""
    difference = [k for k, (a, b) in enumerate(zip(first, second)) if a != b]
    if len(difference) != 1 or "-" in (first[difference[0]], second[difference[0]]):
        return None
    k = difference[0]
    return first[:k] + "-" + first[k + 1:]


def _prime_implicants(minterms, width):
    terms = {format(m, f"0{width}b") for m in minterms}
    primes = set()
    while terms:
        merged, used = set(), set()
        for first, second in itertools.combinations(sorted(terms), 2):
            joined = _merge(first, second)
            if joined is not None:
                merged.add(joined)
                used.update((first, second))
        primes |= terms - used
        terms = merged
    return primes


def _covers(implicant, minterm, width):
    bits = format(minterm, f"0{width}b")
    return all(i == "-" or i == b for i, b in zip(implicant, bits))


def _cover(minterms, width):
    """Quine-McCluskey: essential primes first, then the prime covering
    most of what is left (ties broken by name, so the result is fixed)."""
    primes = sorted(_prime_implicants(minterms, width))
    left = set(minterms)
    chosen = []
    for minterm in sorted(minterms):
        holders = [p for p in primes if _covers(p, minterm, width)]
        if len(holders) == 1 and holders[0] not in chosen:
            chosen.append(holders[0])
    for prime in chosen:
        left -= {m for m in left if _covers(prime, m, width)}
    while left:
        best = max(primes, key=lambda p: (sum(_covers(p, m, width) for m in left), -primes.index(p)))
        chosen.append(best)
        left -= {m for m in left if _covers(best, m, width)}
    return sorted(chosen, key=lambda implicant: implicant.replace("-", "2"))


def _sum_of_products(implicants, inputs):
    products = []
    for implicant in implicants:
        literals = [name if bit == "1" else f"!{name}" for name, bit in zip(inputs, implicant) if bit != "-"]
        products.append(literals)
    return products


def _cost(products, complemented):
    """Literals, with half a literal for each inversion, so that a NAND
    reads as !(A * B) and a majority as a sum of products."""
    literals = sum(len(p) for p in products)
    inversions = sum(literal.startswith("!") for p in products for literal in p) + complemented
    return literals + 0.5 * inversions


def liberty_function(table):
    """The output as a Liberty function: the cheaper of a minimal sum of
    products of the ones and the complement of one of the zeros."""
    width = len(table.inputs)
    ones = [m for m, level in enumerate(table.rows) if level]
    zeros = [m for m, level in enumerate(table.rows) if not level]
    if not ones:
        return "0"
    if not zeros:
        return "1"

    direct = _sum_of_products(_cover(ones, width), table.inputs)
    inverse = _sum_of_products(_cover(zeros, width), table.inputs)

    def text(products):
        terms = [" * ".join(p) if len(p) > 1 else p[0] for p in products]
        if len(terms) == 1:
            return terms[0]
        return " + ".join(f"({t})" if " * " in t else t for t in terms)

    if _cost(inverse, 1) < _cost(direct, 0):
        inner = text(inverse)
        if len(inverse) == 1 and len(inverse[0]) == 1:
            literal = inverse[0][0]
            return literal[1:] if literal.startswith("!") else f"!{literal}"
        return f"!({inner})"
    return text(direct)


def evaluate(function, state):
    """Value of a Liberty function written by liberty_function, for tests
    and for the logic check of the written file."""
    expression = function.replace("!", " not ").replace("*", " and ").replace("+", " or ")
    names = {name: bool(level) for name, level in state.items()}
    try:
        return int(eval(expression, {"__builtins__": {}}, names))
    except (NameError, SyntaxError) as error:
        raise LogicError(f"function {function!r}: {error}") from None
