import math
from dataclasses import dataclass
from itertools import combinations_with_replacement

import numpy as np

GROUND = "0"
FIRST_ORDER = ((1, 0), (0, 1), (-1, 0), (0, -1))
KINDS = ("current", "charge")


class VolterraError(ValueError):
    pass


# POLYNOMIALS
# A polynomial is a dict from exponent tuples (one exponent per control) to coefficients.

def monomials(count, degree):
    """Exponent tuples of COUNT variables with total degree 1 to DEGREE."""
    found = []
    for total in range(1, degree + 1):
        for picks in combinations_with_replacement(range(count), total):
            found.append(tuple(picks.count(k) for k in range(count)))
    return found


def degree(exponents):
    return sum(exponents)


def multiply(first, second, limit=3):
    """Product of two polynomials with constant terms, truncated above degree LIMIT."""
    product = {}
    for a, x in first.items():
        for b, y in second.items():
            exponents = tuple(p + q for p, q in zip(a, b))
            if degree(exponents) <= limit:
                product[exponents] = product.get(exponents, 0.0) + x * y
    return product


def controls_of(exponents):
    """Control indices of a monomial, one entry per power: (2, 1) gives [0, 0, 1]."""
    return [k for k, power in enumerate(exponents) for _ in range(power)]


# SPECTRA
# A spectrum maps a mix (k1, k2), the frequency k1 f1 + k2 f2, to a complex phasor.

def convolve(first, second, mix):
    total = 0j
    for p, value in first.items():
        q = (mix[0] - p[0], mix[1] - p[1])
        if q in second:
            total += value * second[q]
    return total


def convolve3(first, second, third, mix):
    total = 0j
    for p, value in first.items():
        rest = (mix[0] - p[0], mix[1] - p[1])
        total += value * convolve(second, third, rest)
    return total


# NETWORK

@dataclass(frozen=True)
class Branch:
    owner: str
    plus: int
    minus: int
    control_plus: int
    control_minus: int
    admittance: object  # f (Hz, > 0) -> complex siemens


@dataclass(frozen=True)
class Nonlinear:
    name: str
    owner: str
    group: str
    kind: str  # current: i = p(x); charge: i = d p(x) / dt
    plus: int
    minus: int
    controls: tuple  # ((node, node), ...), each control the first node less the second
    terms: dict  # exponents -> coefficient, degree 1 to 3

    def part(self, order):
        return {e: c for e, c in self.terms.items() if degree(e) == order and c != 0.0}


class Network:
    """Nodal network of linear branches and polynomial elements, each current flowing from plus to minus."""

    def __init__(self):
        self.index = {}
        self.branches = []
        self.elements = []

    def node(self, name):
        name = str(name)
        if name == GROUND:
            return -1
        if name not in self.index:
            self.index[name] = len(self.index)
        return self.index[name]

    def has(self, name):
        return str(name) == GROUND or str(name) in self.index

    # linear branches
    def transadmittance(self, owner, plus, minus, control_plus, control_minus, admittance):
        nodes = [self.node(n) for n in (plus, minus, control_plus, control_minus)]
        self.branches.append(Branch(owner, *nodes, admittance))

    def admittance(self, owner, a, b, admittance):
        self.transadmittance(owner, a, b, a, b, admittance)

    def resistor(self, owner, a, b, ohm):
        if not ohm > 0 or not math.isfinite(ohm):
            raise VolterraError(f"{owner}: resistance {ohm!r} ohm, expected a positive finite value")
        self.admittance(owner, a, b, lambda f, g=1.0 / ohm: g)

    def capacitor(self, owner, a, b, farad):
        if not farad >= 0 or not math.isfinite(farad):
            raise VolterraError(f"{owner}: capacitance {farad!r} F, expected a finite value of at least 0")
        self.admittance(owner, a, b, lambda f, c=farad: 2j * math.pi * f * c)

    def inductor(self, owner, a, b, henry):
        if not henry > 0 or not math.isfinite(henry):
            raise VolterraError(f"{owner}: inductance {henry!r} H, expected a positive finite value")
        self.admittance(owner, a, b, lambda f, l=henry: 1 / (2j * math.pi * f * l))

    def two_port(self, owner, a, b, matrix):
        """MATRIX(f) is the 2 by 2 Y of ports a and b against ground."""
        ports = (a, b)
        for i in range(2):
            for j in range(2):
                self.transadmittance(owner, ports[i], GROUND, ports[j], GROUND,
                                     lambda f, i=i, j=j: matrix(f)[i][j])

    # polynomial elements
    def polynomial(self, name, owner, group, kind, plus, minus, controls, terms):
        if kind not in KINDS:
            raise VolterraError(f"{name}: kind {kind!r}, expected one of {', '.join(KINDS)}")
        controls = tuple((self.node(a), self.node(b)) for a, b in controls)
        kept = {}
        for exponents, value in terms.items():
            exponents = tuple(int(p) for p in exponents)
            if len(exponents) != len(controls) or min(exponents) < 0:
                raise VolterraError(f"{name}: exponents {exponents} do not fit {len(controls)} controls")
            if not math.isfinite(value):
                raise VolterraError(f"{name}: coefficient {value!r} of {exponents} is not finite")
            if 1 <= degree(exponents) <= 3:
                kept[exponents] = float(value)
        element = Nonlinear(name, owner, group, kind, self.node(plus), self.node(minus), controls, kept)
        self.elements.append(element)

        # the first-degree terms are ordinary linear branches
        for exponents, value in element.part(1).items():
            a, b = controls[exponents.index(1)]
            if kind == "current":
                admittance = lambda f, g=value: g
            else:
                admittance = lambda f, c=value: 2j * math.pi * f * c
            self.branches.append(Branch(owner, element.plus, element.minus, a, b, admittance))
        return element

    def groups(self):
        return sorted({e.group for e in self.elements})

    # matrices
    def matrix(self, f, without=()):
        if f == 0:
            raise VolterraError("the network is not solved at DC")
        if f < 0:
            return np.conj(self.matrix(-f, without))
        size = len(self.index)
        y = np.zeros((size, size), dtype=complex)
        for branch in self.branches:
            if branch.owner in without:
                continue
            value = branch.admittance(f)
            for row, sign in ((branch.plus, 1), (branch.minus, -1)):
                if row < 0:
                    continue
                if branch.control_plus >= 0:
                    y[row, branch.control_plus] += sign * value
                if branch.control_minus >= 0:
                    y[row, branch.control_minus] -= sign * value
        if without:
            # nodes left without any branch (inside a removed device) are tied to ground
            idle = np.flatnonzero(~(y.any(axis=0) | y.any(axis=1)))
            y[idle, idle] = 1.0
        return y

    def solve(self, f, injection, without=()):
        try:
            return np.linalg.solve(self.matrix(f, without), injection)
        except np.linalg.LinAlgError:
            raise VolterraError(f"the network is singular at {f:.6g} Hz (a floating node?)") from None

    def impedance(self, a, f, b=GROUND, without=()):
        """Impedance between nodes A and B, with the branches of the owners in WITHOUT taken out."""
        injection = np.zeros(len(self.index), dtype=complex)
        i, j = self.node(a), self.node(b)
        if i >= 0:
            injection[i] += 1
        if j >= 0:
            injection[j] -= 1
        v = self.solve(f, injection, without)
        return (v[i] if i >= 0 else 0) - (v[j] if j >= 0 else 0)


# TWO-TONE INTERMODULATION

@dataclass
class Intermod:
    f_low: float
    f_high: float
    source_ohm: float
    gain_low: complex  # output amplitude per volt of source EMF, at the lower tone
    gain_high: complex
    im3_lower: complex  # output phasor at 2 f_low - f_high for 1 V EMF per tone
    im3_upper: complex  # at 2 f_high - f_low

    def iip3_dbm(self, product):
        gain, im3 = {"lower": (self.gain_low, self.im3_lower), "upper": (self.gain_high, self.im3_upper)}[product]
        if abs(im3) == 0:
            return math.inf
        emf_squared = abs(gain) / (2 * abs(im3))
        return 10 * math.log10(emf_squared / (8 * self.source_ohm) / 1e-3)


def frequency(mix, f1, f2):
    return mix[0] * f1 + mix[1] * f2


def control_spectra(element, voltages):
    """Per control of ELEMENT, its spectrum from node VOLTAGES (mix -> node vector)."""
    spectra = []
    for a, b in element.controls:
        spectra.append({mix: (v[a] if a >= 0 else 0) - (v[b] if b >= 0 else 0) for mix, v in voltages.items()})
    return spectra


def inject(element, current, injection):
    if element.plus >= 0:
        injection[element.plus] -= current
    if element.minus >= 0:
        injection[element.minus] += current


def intermod(network, source, source_ohm, output, f1, f2, groups=None, drop=()):
    """Two tones of 1 V EMF each, from a source of SOURCE_OHM (which the network holds) at SOURCE.

    GROUPS limits the nonlinear terms to those groups (None: all). DROP lists second-order mixes,
    such as (1, -1) for the beat, whose voltages are set to zero before the third order.
    """
    if f1 == f2 or min(f1, f2) <= 0:
        raise VolterraError(f"two distinct positive tones are needed, not {f1!r} and {f2!r} Hz")
    f_low, f_high = sorted((f1, f2))
    if groups is not None:
        unknown = set(groups) - set(network.groups())
        if unknown:
            raise VolterraError(f"groups {sorted(unknown)} unknown, expected some of {network.groups()}")
    active = [e for e in network.elements if groups is None or e.group in groups]
    size = len(network.index)
    s, out = network.node(source), network.node(output)
    if s < 0 or out < 0:
        raise VolterraError("the source and the output must be nodes other than ground")

    # first order: each tone's phasor is half its EMF, and the source is its Norton equivalent
    first = {}
    for mix in FIRST_ORDER:
        injection = np.zeros(size, dtype=complex)
        injection[s] = 0.5 / source_ohm
        first[mix] = network.solve(frequency(mix, f_low, f_high), injection)
    x1 = {id(e): control_spectra(e, first) for e in active}

    targets = ((2, -1), (-1, 2))
    needed = {(t[0] - p[0], t[1] - p[1]) for t in targets for p in FIRST_ORDER}
    mixes2 = sorted(m for m in needed if abs(m[0]) + abs(m[1]) == 2)

    # second order
    second = {}
    for mix in mixes2:
        f = frequency(mix, f_low, f_high)
        injection = np.zeros(size, dtype=complex)
        for element in active:
            scale = 2j * math.pi * f if element.kind == "charge" else 1.0
            total = 0j
            for exponents, value in element.part(2).items():
                a, b = controls_of(exponents)
                total += value * convolve(x1[id(element)][a], x1[id(element)][b], mix)
            inject(element, scale * total, injection)
        second[mix] = np.zeros(size, dtype=complex) if mix in drop else network.solve(f, injection)
    x2 = {id(e): control_spectra(e, second) for e in active}

    # third order
    third = {}
    for mix in targets:
        f = frequency(mix, f_low, f_high)
        injection = np.zeros(size, dtype=complex)
        for element in active:
            scale = 2j * math.pi * f if element.kind == "charge" else 1.0
            one, two = x1[id(element)], x2[id(element)]
            total = 0j
            for exponents, value in element.part(2).items():
                a, b = controls_of(exponents)
                total += value * (convolve(one[a], two[b], mix) + convolve(two[a], one[b], mix))
            for exponents, value in element.part(3).items():
                a, b, c = controls_of(exponents)
                total += value * convolve3(one[a], one[b], one[c], mix)
            inject(element, scale * total, injection)
        third[mix] = network.solve(f, injection)[out]

    return Intermod(f_low, f_high, source_ohm, 2 * first[(1, 0)][out], 2 * first[(0, 1)][out],
                    third[(2, -1)], third[(-1, 2)])
