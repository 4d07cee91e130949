"""Transfer and DNL of the converter from the capacitor weights of its two arrays.

Weights are in any one capacitance unit and levels in units of VREF. Each side has
17 lines (the split halves of steps 1 to 8, then the LSB unit), a lift unit and a
fixed top-plate capacitance. The P top plate samples vin with its lines 12 to 16
bottom-sampled; the N top plate samples vcm with every line bottom-sampled.
"""

import math
from dataclasses import dataclass

BITS = 10
LINES = 17
P_SAMPLED = frozenset(range(12, 17))
N_SAMPLED = frozenset(range(LINES))


class WeightError(ValueError):
    pass


@dataclass(frozen=True)
class Side:
    lines: tuple
    lift: float
    fixed: float

    def __post_init__(self):
        if len(self.lines) != LINES:
            raise WeightError(f"{len(self.lines)} line weights, expected {LINES}")
        for value in (*self.lines, self.lift):
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise WeightError(f"weight {value!r} is not a positive number")
        if not (isinstance(self.fixed, (int, float)) and math.isfinite(self.fixed) and self.fixed >= 0):
            raise WeightError(f"fixed capacitance {self.fixed!r} is not a number of zero or more")

    @property
    def total(self):
        return sum(self.lines) + self.lift + self.fixed


def initial_levels():
    """a halves (even lines below 16) at vref, b halves and the LSB unit at ground."""
    return [1.0 if line < 16 and line % 2 == 0 else 0.0 for line in range(LINES)]


def step(levels_p, levels_n, number, decision):
    """Bottom levels after step number (1 to 9) taken on decision (1 for top_p > top_n)."""
    levels_p, levels_n = list(levels_p), list(levels_n)
    if number == 9:
        if decision:
            levels_n[16] = 1.0
        else:
            levels_p[16] = 1.0
        return levels_p, levels_n
    a, b = 2 * number - 2, 2 * number - 1
    if decision:
        levels_p[a], levels_n[b] = 0.0, 1.0
    else:
        levels_p[b], levels_n[a] = 1.0, 0.0
    return levels_p, levels_n


class Transfer:
    """top_p - top_n = slope * x + offset(levels), with x = vin / vref."""

    def __init__(self, p, n, vcm=0.5):
        self.p, self.n, self.vcm = p, n, vcm
        initial = initial_levels()
        held_p = [line for line in range(LINES) if line not in P_SAMPLED]
        gain_p = sum(p.lines[line] for line in held_p) + p.lift + p.fixed
        gain_n = sum(n.lines[line] for line in N_SAMPLED)
        self.slope = gain_p / p.total + gain_n / n.total
        self.sampled_p = -sum(p.lines[line] * initial[line] for line in held_p)

    def difference(self, x, levels_p, levels_n):
        return self.slope * x + self.offset(levels_p, levels_n)

    def offset(self, levels_p, levels_n):
        top_p = (self.sampled_p + self.p.lift + sum(w * v for w, v in zip(self.p.lines, levels_p))) / self.p.total
        top_n = self.vcm + (self.n.lift + sum(w * v for w, v in zip(self.n.lines, levels_n))) / self.n.total
        return top_p - top_n

    def threshold(self, levels_p, levels_n):
        return -self.offset(levels_p, levels_n) / self.slope

    def convert(self, x):
        """Code of one conversion, MSB first."""
        levels_p = levels_n = initial_levels()
        code = 0
        for number in range(1, BITS + 1):
            decision = int(self.difference(x, levels_p, levels_n) > 0)
            code = code << 1 | decision
            if number < BITS:
                levels_p, levels_n = step(levels_p, levels_n, number, decision)
        return code

    def transitions(self):
        """Input of each code transition: entry k is the least x that gives code k or more (k = 1 to 1023)."""
        found = [math.nan] * (1 << BITS)

        def walk(depth, prefix, levels_p, levels_n, low, high):
            edge = min(max(self.threshold(levels_p, levels_n), low), high)
            found[(2 * prefix + 1) << (BITS - 1 - depth)] = edge
            if depth == BITS - 1:
                return
            for decision in (0, 1):
                after = step(levels_p, levels_n, depth + 1, decision)
                walk(depth + 1, 2 * prefix + decision, *after,
                     edge if decision else low, high if decision else edge)

        walk(0, 0, initial_levels(), initial_levels(), -math.inf, math.inf)
        return found


def dnl(edges):
    """DNL of codes 1 to 1022 in LSB from the transition inputs (endpoint fit)."""
    inner = edges[1:]
    if len(inner) != (1 << BITS) - 1 or not all(math.isfinite(value) for value in inner):
        raise WeightError("transitions missing or not finite")
    lsb = (inner[-1] - inner[0]) / (len(inner) - 1)
    if not lsb > 0:
        raise WeightError("transfer does not rise")
    return [(inner[k + 1] - inner[k]) / lsb - 1 for k in range(len(inner) - 1)]


def worst(values):
    """(index, value) of the largest magnitude; the first of equals."""
    values = list(values)
    if not values:
        raise WeightError("no values")
    index = max(range(len(values)), key=lambda k: abs(values[k]))
    return index, values[index]


def largest_dnl(p, n, vcm=0.5):
    """(code, DNL in LSB) of the widest or narrowest code."""
    index, value = worst(dnl(Transfer(p, n, vcm).transitions()))
    return index + 1, value
