#!/usr/bin/env python3
import itertools
import json
import math
import os
import re
import sys
from dataclasses import dataclass, field

import numpy as np


FORMS = ("A", "B")
ASSIGNMENTS = ("best", "constrained_best")
WITHIN_FACTOR = 1.05

GRID_POINTS = 2 ** 15 + 1
ZOOM_POINTS = 33
BRACKET_RAD = 1e-10

TOLERANCES = {
    "echo": ("relative", 1e-12),
    "transfer": ("absolute", 1e-6),
    "peak": ("absolute", 1e-6),
    "scale": ("relative", 1e-6),
    "target": ("relative", 1e-6),
    "capacitor": ("relative", 1e-6),
    "minimum": ("relative", 1e-6),
    "unit": ("absolute", 1e-9),
    "sum": ("relative", 1e-9),
    "share": ("relative", 1e-9),
}

BIQUAD_GROUPS = (("C10", "C11", "C12", "C13", "C14"), ("C20", "C21", "C22", "C23"))
FIRST_ORDER_GROUPS = (("C0", "C1", "C2", "C3", "C4", "C5"),)
BIQUAD_SCALING = {"C10": "k1", "C11": "k2", "C12": "k2", "C13": "k_in", "C14": "k_in",
                  "C20": "k2", "C21": "k2", "C22": "k1", "C23": "k_in"}
FIRST_ORDER_SCALING = {"C0": "k", "C1": "k_in", "C2": "k_in", "C3": "k_in", "C4": "k", "C5": "k"}
FORM_ZEROS = {"A": ("C12", "C14"), "B": ("C21", "C14")}
OUTPUTS = {"biquad": ("v1", "vout"), "first_order": ("vout",)}
SCALES = {"biquad": ("k1", "k2", "k_in"), "first_order": ("k", "k_in")}
SEARCH_FIGURES = {
    "exhaustive": (("assignments", "integer"), ("minimum", "number"), ("second_best", "number"),
                   ("within_5pct", "integer"), ("share_within_5pct", "number")),
    "constrained": (("assignments", "integer"), ("minimum", "number"),
                    ("within_5pct", "integer"), ("share_within_5pct", "number")),
}


class InputError(Exception):
    """An input that cannot be checked at all."""


class CheckFailure(Exception):
    """A difference between the result and the checker's own figures."""


def agrees(figure, value, reference):
    mode, tolerance = TOLERANCES[figure]
    error = abs(value - reference)
    if mode == "relative":
        return bool(error <= tolerance * abs(reference))
    return bool(error <= tolerance)


def tolerance_text(figure):
    mode, tolerance = TOLERANCES[figure]
    text = f"{tolerance:g}".replace("e-0", "e-")
    return text + " relative" if mode == "relative" else text


def number_text(value):
    return f"{value:.10g}"


# filter description

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?\Z")
NAME = re.compile(r"[A-Za-z0-9_]+\Z")


@dataclass
class Zero:
    name: str
    angle: float


@dataclass
class Pole:
    name: str
    radius: float
    angle: float


@dataclass
class Description:
    name: str
    fs: float
    zeros: list
    poles: list
    first: tuple
    reference: dict
    listed: dict = field(default_factory=dict)
    polynomials: dict = field(default_factory=dict)

    @property
    def biquad_zeros(self):
        return [zero.name for zero in self.zeros if not self.first or zero.name != self.first[0]]

    @property
    def biquad_poles(self):
        return [pole.name for pole in self.poles if not self.first or pole.name != self.first[1]]

    @property
    def order(self):
        return len(self.biquad_zeros)

    def zero(self, name):
        return next(zero for zero in self.zeros if zero.name == name)

    def pole(self, name):
        return next(pole for pole in self.poles if pole.name == name)

    def is_first(self, pair):
        return self.first is not None and tuple(pair) == self.first


def parse_number(text, where):
    if not NUMBER.match(text):
        raise InputError(f"{where}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise InputError(f"{where}: '{text}' is not a finite number")
    return value


def parse_description(path):
    name = os.path.splitext(os.path.basename(path))[0]
    try:
        with open(path, encoding="utf-8") as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise InputError(f"cannot read the description {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise InputError(f"the description {path} is not UTF-8 text") from None

    fs = None
    zeros, poles, firsts, reference, listed = [], [], [], {}, {}
    names = set()
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        keyword, arguments = words[0], words[1:]
        expected = {"fs": 1, "zero": 2, "pole": 3, "first": 2, "reference": 2}
        if keyword == "assignment":
            if len(arguments) < 2 or arguments[0] not in FORMS:
                raise InputError(f"{where}: 'assignment' takes a form, A or B, and its sections")
            if arguments[0] in listed:
                raise InputError(f"{where}: assignment {arguments[0]} is given twice")
            listed[arguments[0]] = (arguments[1:], where)
            continue
        if keyword not in expected:
            raise InputError(f"{where}: unknown item '{keyword}'")
        if len(arguments) != expected[keyword]:
            raise InputError(f"{where}: '{keyword}' takes {expected[keyword]} values, found {len(arguments)}")

        if keyword == "fs":
            if fs is not None:
                raise InputError(f"{where}: fs is given twice")
            fs = parse_number(arguments[0], where)
            if fs <= 0:
                raise InputError(f"{where}: fs must be > 0")
        elif keyword in ("zero", "pole"):
            item = arguments[0]
            if not NAME.match(item):
                raise InputError(f"{where}: '{item}' is not a name")
            if item in names:
                raise InputError(f"{where}: the name {item} is used twice")
            names.add(item)
            values = [parse_number(text, where) for text in arguments[1:]]
            angle = values[-1]
            if not 0 <= angle <= 180:
                raise InputError(f"{where}: the angle of {item} must lie in [0, 180] deg")
            if keyword == "zero":
                zeros.append(Zero(item, angle))
            else:
                if not 0 < values[0] < 1:
                    raise InputError(f"{where}: the radius of {item} must lie in (0, 1)")
                poles.append(Pole(item, values[0], angle))
        elif keyword == "first":
            if firsts:
                raise InputError(f"{where}: 'first' is given twice")
            firsts.append((tuple(arguments), where))
        else:
            form = arguments[0]
            if form not in FORMS:
                raise InputError(f"{where}: reference form must be A or B, not '{form}'")
            if form in reference:
                raise InputError(f"{where}: reference {form} is given twice")
            reference[form] = parse_number(arguments[1], where)

    if fs is None:
        raise InputError(f"{path}: fs is missing")
    if len(zeros) != len(poles):
        raise InputError(f"{path}: {len(zeros)} zeros but {len(poles)} poles")

    first = None
    if firsts:
        (zero_name, pole_name), where = firsts[0]
        zero = next((item for item in zeros if item.name == zero_name), None)
        pole = next((item for item in poles if item.name == pole_name), None)
        if zero is None:
            raise InputError(f"{where}: {zero_name} is not a zero")
        if pole is None:
            raise InputError(f"{where}: {pole_name} is not a pole")
        if zero.angle not in (0.0, 180.0) or pole.angle not in (0.0, 180.0):
            raise InputError(f"{where}: the first-order zero and pole must lie at 0 or 180 deg")
        first = (zero_name, pole_name)

    description = Description(name, fs, zeros, poles, first, reference)
    if not 2 <= description.order <= 5:
        raise InputError(f"{path}: {description.order} biquads, 2 to 5 are supported")
    description.polynomials = element_polynomials(description)
    for form, (sections, where) in listed.items():
        description.listed[form] = listed_sequence(description, sections, where)
    return description


def listed_sequence(description, sections, where):
    """An assignment written in the description as ZERO/POLE pairs in cascade order."""
    sequence = []
    for section in sections:
        pair = tuple(section.split("/"))
        if len(pair) != 2:
            raise InputError(f"{where}: '{section}' is not a ZERO/POLE pair")
        if not description.is_first(pair) and (pair[0] not in description.biquad_zeros
                                               or pair[1] not in description.biquad_poles):
            raise InputError(f"{where}: {section} does not pair a biquad zero with a biquad pole")
        sequence.append(pair)
    expected = description.order + (1 if description.first else 0)
    used = [name for pair in sequence for name in pair]
    if len(sequence) != expected or len(set(used)) != len(used):
        raise InputError(f"{where}: the assignment must use every zero and pole once, in {expected} sections")
    return tuple(sequence)


def element_polynomials(description):
    polynomials = {}
    for zero in description.zeros:
        if description.first and zero.name == description.first[0]:
            polynomials[zero.name] = (1.0, -first_order_zero(zero), 0.0)
        else:
            polynomials[zero.name] = (1.0, -2.0 * math.cos(math.radians(zero.angle)), 1.0)
    for pole in description.poles:
        if description.first and pole.name == description.first[1]:
            polynomials[pole.name] = (1.0, -first_order_pole(pole), 0.0)
        else:
            theta = math.radians(pole.angle)
            polynomials[pole.name] = (1.0, -2.0 * pole.radius * math.cos(theta), pole.radius ** 2)
    return polynomials


def first_order_zero(zero):
    return 1.0 if zero.angle == 0.0 else -1.0


def first_order_pole(pole):
    return pole.radius if pole.angle == 0.0 else -pole.radius


def pole_q(pole):
    log_radius = math.log(pole.radius)
    return math.hypot(log_radius, math.radians(pole.angle)) / (-2.0 * log_radius)


# circuits

def unscaled_biquad(form, zero, pole):
    cos_zero = math.cos(math.radians(zero.angle))
    cos_pole = math.cos(math.radians(pole.angle))
    r = pole.radius
    loop = 1.0 - 2.0 * r * cos_pole + r * r
    if form == "A":
        return {"C10": 1.0, "C11": loop / r ** 2, "C12": 0.0, "C13": 2.0 * (1.0 - cos_zero) / r ** 2,
                "C14": 0.0, "C20": 1.0, "C21": (1.0 - r * r) / r ** 2, "C22": 1.0, "C23": 1.0 / r ** 2}
    return {"C10": 1.0, "C11": loop, "C12": 1.0 - r * r, "C13": 2.0 * (1.0 - cos_zero),
            "C14": 0.0, "C20": 1.0, "C21": 0.0, "C22": 1.0, "C23": 1.0}


def unscaled_first_order(zero, pole):
    z0 = first_order_zero(zero)
    p = first_order_pole(pole)
    if p > 0:
        c4, c5, d0 = (1.0 - p) / p, 0.0, 1.0 / p
    else:
        c4, c5, d0 = 0.0, 1.0 - p, 1.0
    if z0 > 0:
        c1, c2, c3 = d0, 0.0, 0.0
    else:
        c1, c2, c3 = 0.0, d0, d0
    return {"C0": 1.0, "C1": c1, "C2": c2, "C3": c3, "C4": c4, "C5": c5}


def biquad_transfer(c):
    """H1 and H of the Martin-Sedra biquad, eqs. (2a) and (2b) of "A Method to Minimize
    Total Capacitance in Cascade Realization of SC Filters", as coefficients of z^-k."""
    c10, c11, c12, c13, c14 = (c[name] for name in BIQUAD_GROUPS[0])
    c20, c21, c22, c23 = (c[name] for name in BIQUAD_GROUPS[1])
    denominator = (c10 * c20 + c10 * c21,
                   c12 * c22 + c11 * c22 - c10 * c21 - 2.0 * c10 * c20,
                   c10 * c20 - c12 * c22)
    v1 = (c23 * (c11 + c12) - (c13 + c14) * (c20 + c21),
          c14 * c21 + c20 * (c13 + 2.0 * c14) - c23 * (c11 + 2.0 * c12),
          c12 * c23 - c14 * c20)
    vout = (-(c10 * c23),
            -(c13 * c22 + c14 * c22 - 2.0 * c10 * c23),
            -(c10 * c23 - c14 * c22))
    return {"v1": v1, "vout": vout}, denominator


def first_order_transfer(c):
    vout = (-(c["C1"] + c["C2"]), c["C1"] - c["C3"], 0.0)
    denominator = (c["C0"] + c["C4"], -(c["C0"] - c["C5"]), 0.0)
    return {"vout": vout}, denominator


def section_transfer(kind, capacitors):
    if kind == "biquad":
        return biquad_transfer(capacitors)
    return first_order_transfer(capacitors)


def scale_and_normalise(kind, unscaled, scale):
    rule = BIQUAD_SCALING if kind == "biquad" else FIRST_ORDER_SCALING
    groups = BIQUAD_GROUPS if kind == "biquad" else FIRST_ORDER_GROUPS
    capacitors, group_totals = {}, {}
    for number, group in enumerate(groups, 1):
        scaled = {name: unscaled[name] / scale[rule[name]] for name in group}
        smallest = min(value for value in scaled.values() if value != 0.0)
        for name in group:
            capacitors[name] = scaled[name] / smallest
        group_totals[str(number)] = sum(capacitors[name] for name in group)
    return capacitors, group_totals, sum(group_totals.values())


# peak finder

GRID_W = np.linspace(0.0, math.pi, GRID_POINTS)


def powers(w):
    x = np.exp(-1j * w)
    return np.stack((np.ones_like(x), x, x * x))


GRID_POWERS = powers(GRID_W)


def as_factors(polynomials):
    return np.array(polynomials, dtype=float).reshape(-1, 3)


def response_magnitude(numerators, denominators, w=None):
    basis = GRID_POWERS if w is None else powers(w)
    top = np.abs(numerators @ basis).prod(axis=0)
    bottom = np.abs(denominators @ basis).prod(axis=0)
    return top / bottom


def refine_peak(function, grid_values=None):
    """Largest value of function over [0, pi] and where it lies."""
    values = function(GRID_W) if grid_values is None else grid_values
    if not np.all(np.isfinite(values)):
        raise ValueError("the response is not finite on the grid")

    last = GRID_POINTS - 1
    rising = np.ones(GRID_POINTS, dtype=bool)
    rising[1:] = values[1:] >= values[:-1]
    falling = np.ones(GRID_POINTS, dtype=bool)
    falling[:-1] = values[:-1] > values[1:]
    index = np.flatnonzero(rising & falling)

    # every grid maximum is zoomed because lobes of nearly equal height can swap places
    start = int(index[np.argmax(values[index])])
    best, where = float(values[start]), float(GRID_W[start])
    low = GRID_W[np.maximum(index - 1, 0)]
    high = GRID_W[np.minimum(index + 1, last)]
    rows = np.arange(index.size)
    steps = np.linspace(0.0, 1.0, ZOOM_POINTS)
    while np.max(high - low) >= BRACKET_RAD:
        points = low[:, None] + (high - low)[:, None] * steps
        sample = function(points.ravel()).reshape(points.shape)
        if not np.all(np.isfinite(sample)):
            raise ValueError("the response is not finite")
        column = np.argmax(sample, axis=1)
        top = sample[rows, column]
        row = int(np.argmax(top))
        if top[row] > best:
            best, where = float(top[row]), float(points[row, column[row]])
        low = points[rows, np.maximum(column - 1, 0)]
        high = points[rows, np.minimum(column + 1, ZOOM_POINTS - 1)]
    return best, where


def response_peak(numerators, denominators, grid_values=None):
    numerators = as_factors(numerators)
    denominators = as_factors(denominators)
    if grid_values is None:
        grid_values = response_magnitude(numerators, denominators)
    return refine_peak(lambda w: response_magnitude(numerators, denominators, w), grid_values)[0]


def best_two(totals):
    """Index of the least total, the least total and the next one up."""
    totals = np.asarray(totals, dtype=float)
    order = np.argsort(totals, kind="stable")
    second = float(totals[order[1]]) if totals.size > 1 else math.inf
    return int(order[0]), float(totals[order[0]]), second


def count_within(totals, minimum):
    """Counts at or below 1.05 times the minimum, with the limit moved down and up by the
    minimum's own tolerance."""
    totals = np.asarray(totals, dtype=float)
    limit = WITHIN_FACTOR * minimum
    tolerance = TOLERANCES["minimum"][1]
    low = int(np.count_nonzero(totals <= limit * (1.0 - tolerance)))
    high = int(np.count_nonzero(totals <= limit * (1.0 + tolerance)))
    return low, high


# own sizing

def size_sequence(description, form, sequence):
    """Own scale factors, capacitors and targets of one assignment, section by section."""
    ahead_numerators, ahead_denominators = [], []
    sections = []
    for position, (zero_name, pole_name) in enumerate(sequence, 1):
        zero, pole = description.zero(zero_name), description.pole(pole_name)
        zero_polynomial = description.polynomials[zero_name]
        pole_polynomial = description.polynomials[pole_name]
        k_in = 1.0 / response_peak(ahead_numerators, ahead_denominators) if ahead_numerators else 1.0
        vout_peak = response_peak(ahead_numerators + [zero_polynomial], ahead_denominators + [pole_polynomial])
        if description.is_first((zero_name, pole_name)):
            kind = "first_order"
            unscaled = unscaled_first_order(zero, pole)
            scale = {"k": 1.0 / vout_peak, "k_in": k_in}
        else:
            kind = "biquad"
            unscaled = unscaled_biquad(form, zero, pole)
            numerators, denominator = biquad_transfer(unscaled)
            v1_peak = response_peak(ahead_numerators + [numerators["v1"]], ahead_denominators + [denominator])
            scale = {"k1": 1.0 / v1_peak, "k2": 1.0 / vout_peak, "k_in": k_in}
        capacitors, group_totals, total = scale_and_normalise(kind, unscaled, scale)
        numerators, denominator = section_transfer(kind, capacitors)
        targets = {output: response_peak([numerators[output]], [denominator]) for output in OUTPUTS[kind]}
        sections.append({"position": position, "kind": kind, "zero": zero_name, "pole": pole_name,
                         "scale": scale, "capacitors": capacitors, "group_totals": group_totals,
                         "total": total, "targets": targets})
        ahead_numerators.append(zero_polynomial)
        ahead_denominators.append(pole_polynomial)
    return sections


@dataclass
class Rule:
    highest_q: str
    second_q: str
    early_zeros: list
    early_poles: list
    late_zeros: list


def derive_rule(description):
    poles = [description.pole(name) for name in description.biquad_poles]
    ranked = sorted(range(len(poles)), key=lambda index: (-pole_q(poles[index]), index))
    highest, second = poles[ranked[0]], poles[ranked[1]]
    zeros = [description.zero(name) for name in description.biquad_zeros]
    nearest = sorted(range(len(zeros)), key=lambda index: (abs(zeros[index].angle - highest.angle), index))
    count = description.order - 2
    early = set(nearest[:count])
    return Rule(highest.name, second.name,
                [zeros[index].name for index in nearest[:count]],
                [pole.name for pole in poles if pole.name not in (highest.name, second.name)],
                [zero.name for index, zero in enumerate(zeros) if index not in early])


def place_first(description, biquads):
    if description.first is None:
        return [tuple(biquads)]
    return [tuple(biquads[:place]) + (description.first,) + tuple(biquads[place:])
            for place in range(len(biquads) + 1)]


def exhaustive_assignments(description):
    assignments = []
    for zero_order in itertools.permutations(description.biquad_zeros):
        for pole_order in itertools.permutations(description.biquad_poles):
            assignments.extend(place_first(description, list(zip(zero_order, pole_order))))
    return assignments


def constrained_assignments(description, rule):
    assignments = []
    for zero_order in itertools.permutations(rule.early_zeros):
        for pole_order in itertools.permutations(rule.early_poles):
            early = list(zip(zero_order, pole_order))
            for late in itertools.permutations(rule.late_zeros):
                biquads = early + [(late[0], rule.highest_q), (late[1], rule.second_q)]
                assignments.extend(place_first(description, biquads))
    return assignments


def rule_violation(description, rule, sequence):
    biquads = [pair for pair in sequence if not description.is_first(pair)]
    count = description.order
    for position, (zero, pole) in enumerate(biquads, 1):
        if position <= count - 2:
            if zero not in rule.early_zeros or pole not in rule.early_poles:
                return f"biquad position {position} holds {zero}/{pole}, the rule allows only early zeros and poles there"
        else:
            wanted = rule.highest_q if position == count - 1 else rule.second_q
            if pole != wanted or zero not in rule.late_zeros:
                return f"biquad position {position} holds {zero}/{pole}, the rule puts {wanted} with a late zero there"
    return None


class Search:
    """Every section's own total for every set of zeros and poles ahead of it."""

    def __init__(self, description):
        self.description = description
        names = [zero.name for zero in description.zeros] + [pole.name for pole in description.poles]
        self.bit = {name: 1 << index for index, name in enumerate(names)}
        self.grid = {name: np.abs(as_factors([description.polynomials[name]]) @ GRID_POWERS)[0]
                     for name in names}
        self.totals = {form: {} for form in FORMS}
        self.tabulate()

    def pair_bits(self, pair):
        return self.bit[pair[0]] | self.bit[pair[1]]

    def tabulate(self):
        description = self.description
        zeros, poles = description.biquad_zeros, description.biquad_poles
        with_first_options = (False, True) if description.first else (False,)
        for with_first in with_first_options:
            for count in range(len(zeros) + 1):
                for ahead_zeros in itertools.combinations(zeros, count):
                    for ahead_poles in itertools.combinations(poles, count):
                        first_ahead = [description.first] if with_first else []
                        rest = [(zero, pole) for zero in zeros if zero not in ahead_zeros
                                for pole in poles if pole not in ahead_poles]
                        if description.first and not with_first:
                            rest.append(description.first)
                        if rest:
                            self.tabulate_set(list(ahead_zeros) + [pair[0] for pair in first_ahead],
                                              list(ahead_poles) + [pair[1] for pair in first_ahead], rest)

    def tabulate_set(self, ahead_zeros, ahead_poles, rest):
        description = self.description
        polynomials = description.polynomials
        numerators = [polynomials[name] for name in ahead_zeros]
        denominators = [polynomials[name] for name in ahead_poles]
        grid = np.ones(GRID_POINTS)
        for name in ahead_zeros:
            grid = grid * self.grid[name]
        for name in ahead_poles:
            grid = grid / self.grid[name]
        mask = sum(self.bit[name] for name in ahead_zeros + ahead_poles)
        k_in = 1.0 / response_peak(numerators, denominators, grid) if numerators else 1.0

        for zero_name, pole_name in rest:
            zero, pole = description.zero(zero_name), description.pole(pole_name)
            vout_grid = grid * self.grid[zero_name] / self.grid[pole_name]
            k2 = 1.0 / response_peak(numerators + [polynomials[zero_name]],
                                     denominators + [polynomials[pole_name]], vout_grid)
            if description.is_first((zero_name, pole_name)):
                unscaled = unscaled_first_order(zero, pole)
                total = scale_and_normalise("first_order", unscaled, {"k": k2, "k_in": k_in})[2]
                for form in FORMS:
                    self.totals[form][(mask, (zero_name, pole_name))] = total
                continue
            for form in FORMS:
                unscaled = unscaled_biquad(form, zero, pole)
                transfer, denominator = biquad_transfer(unscaled)
                factors = as_factors([transfer["v1"], denominator])
                own = np.abs(factors @ GRID_POWERS)
                k1 = 1.0 / response_peak(numerators + [transfer["v1"]], denominators + [denominator],
                                         grid * own[0] / own[1])
                scale = {"k1": k1, "k2": k2, "k_in": k_in}
                total = scale_and_normalise("biquad", unscaled, scale)[2]
                self.totals[form][(mask, (zero_name, pole_name))] = total

    def assignment_totals(self, form, assignments):
        table = self.totals[form]
        totals = np.empty(len(assignments))
        for index, sequence in enumerate(assignments):
            mask, total = 0, 0.0
            for pair in sequence:
                total += table[(mask, pair)]
                mask |= self.pair_bits(pair)
            totals[index] = total
        return totals


# result JSON

def load_result(path):
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except OSError as error:
        raise InputError(f"cannot read the result {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise InputError(f"the result {path} is not UTF-8 text") from None
    try:
        result = json.loads(text)
    except json.JSONDecodeError as error:
        raise InputError(f"the result {path} is not valid JSON: {error.msg} at line {error.lineno} "
                         f"column {error.colno}") from None
    non_finite = find_non_finite(result, "")
    if non_finite:
        raise InputError(f"the result has {non_finite}")
    return result


def find_non_finite(value, path):
    if isinstance(value, float) and not math.isfinite(value):
        return f"{'NaN' if math.isnan(value) else 'an infinite number'} at {path or 'the top level'}"
    if isinstance(value, dict):
        items = ((f"{path}.{key}" if path else key, item) for key, item in value.items())
    elif isinstance(value, list):
        items = ((f"{path}[{index}]", item) for index, item in enumerate(value))
    else:
        return None
    for where, item in items:
        found = find_non_finite(item, where)
        if found:
            return found
    return None


KINDS = {
    "number": lambda value: isinstance(value, (int, float)) and not isinstance(value, bool),
    "integer": lambda value: isinstance(value, int) and not isinstance(value, bool),
    "string": lambda value: isinstance(value, str),
    "object": lambda value: isinstance(value, dict),
    "array": lambda value: isinstance(value, list),
}


def member(container, key, kind, path):
    where = f"{path}.{key}" if path else key
    if key not in container:
        raise InputError(f"{where} is missing from the result")
    value = container[key]
    if not KINDS[kind](value):
        raise InputError(f"{where} is {type(value).__name__} {json.dumps(value)[:40]}, not {kind}")
    return float(value) if kind == "number" else value


def names_only(values, where):
    if not all(isinstance(value, str) for value in values):
        raise InputError(f"{where} must hold names only")
    return list(values)


def read_section(section, path):
    if not isinstance(section, dict):
        raise InputError(f"{path} is not an object")
    kind = member(section, "kind", "string", path)
    if kind not in OUTPUTS:
        raise InputError(f"{path}.kind is '{kind}', not biquad or first_order")
    groups = BIQUAD_GROUPS if kind == "biquad" else FIRST_ORDER_GROUPS
    read = {"position": member(section, "position", "integer", path), "kind": kind,
            "zero": member(section, "zero", "string", path),
            "pole": member(section, "pole", "string", path),
            "total": member(section, "total", "number", path)}
    expected = {"scale": SCALES[kind],
                "capacitors": [name for group in groups for name in group],
                "group_totals": [str(number) for number in range(1, len(groups) + 1)],
                "targets": OUTPUTS[kind]}
    for key, names in expected.items():
        block = member(section, key, "object", path)
        extra = sorted(set(block) - set(names))
        if extra:
            raise InputError(f"{path}.{key} has unexpected entries {', '.join(extra)}")
        read[key] = {name: member(block, name, "number", f"{path}.{key}") for name in names}
    return read


def read_assignment(container, key, path):
    block = member(container, key, "object", path)
    where = f"{path}.{key}"
    sections = member(block, "sections", "array", where)
    return {"total": member(block, "total", "number", where),
            "sections": [read_section(section, f"{where}.sections[{index}]")
                         for index, section in enumerate(sections)]}


def read_result(result):
    if not isinstance(result, dict):
        raise InputError("the result is not a JSON object")
    echoed = member(result, "filter", "object", "")
    read = {"filter": {"name": member(echoed, "name", "string", "filter"),
                       "fs_hz": member(echoed, "fs_hz", "number", "filter"),
                       "reference": member(echoed, "reference", "object", "filter")}}
    for key, kind, fields in (("zeros", Zero, ("angle_deg",)), ("poles", Pole, ("radius", "angle_deg"))):
        read["filter"][key] = []
        for index, item in enumerate(member(echoed, key, "array", "filter")):
            where = f"filter.{key}[{index}]"
            if not isinstance(item, dict):
                raise InputError(f"{where} is not an object")
            read["filter"][key].append(kind(member(item, "name", "string", where),
                                            *(member(item, name, "number", where) for name in fields)))
    if "first_order" not in echoed:
        raise InputError("filter.first_order is missing from the result")
    first = echoed["first_order"]
    if first is None:
        read["filter"]["first_order"] = None
    elif isinstance(first, dict):
        read["filter"]["first_order"] = (member(first, "zero", "string", "filter.first_order"),
                                         member(first, "pole", "string", "filter.first_order"))
    else:
        raise InputError("filter.first_order is neither an object nor null")
    for form, value in read["filter"]["reference"].items():
        if not KINDS["number"](value):
            raise InputError(f"filter.reference.{form} is not a number")

    rule = member(result, "rule", "object", "")
    read["rule"] = Rule(member(rule, "highest_q", "string", "rule"),
                        member(rule, "second_q", "string", "rule"),
                        *(names_only(member(rule, key, "array", "rule"), f"rule.{key}")
                          for key in ("early_zeros", "early_poles", "late_zeros")))

    forms = member(result, "forms", "object", "")
    read["forms"] = {}
    for form in FORMS:
        block = member(forms, form, "object", "forms")
        where = f"forms.{form}"
        read["forms"][form] = {}
        for search, figures in SEARCH_FIGURES.items():
            found = member(block, search, "object", where)
            read["forms"][form][search] = {name: member(found, name, kind, f"{where}.{search}")
                                           for name, kind in figures}
        for key in ASSIGNMENTS:
            read["forms"][form][key] = read_assignment(block, key, where)
        if "listed" in block:
            read["forms"][form]["listed"] = read_assignment(block, "listed", where)
    return read


# checks

def fail(message):
    raise CheckFailure(message)


def sequence_text(sequence):
    return " ".join(f"{zero}/{pole}" for zero, pole in sequence)


def check_echo(description, echoed):
    if echoed["name"] != description.name:
        fail(f"filter.name is {echoed['name']}, the description is {description.name}")
    if not agrees("echo", echoed["fs_hz"], description.fs):
        fail(f"filter.fs_hz is {number_text(echoed['fs_hz'])}, the description gives {number_text(description.fs)}")

    for kind, listed, found in (("zeros", description.zeros, echoed["zeros"]),
                                ("poles", description.poles, echoed["poles"])):
        if [item.name for item in found] != [item.name for item in listed]:
            fail(f"filter.{kind} are {' '.join(item.name for item in found)}, "
                 f"the description lists {' '.join(item.name for item in listed)}")
        for item, own in zip(found, listed):
            figures = [("angle", item.angle, own.angle)]
            if kind == "poles":
                figures.insert(0, ("radius", item.radius, own.radius))
            for label, value, reference in figures:
                if not agrees("echo", value, reference):
                    fail(f"filter: {label} of {own.name} is {number_text(value)}, "
                         f"the description gives {number_text(reference)}")

    if echoed["first_order"] != description.first:
        fail(f"filter.first_order is {echoed['first_order']}, the description gives {description.first}")
    if set(echoed["reference"]) != set(description.reference):
        fail(f"filter.reference holds {sorted(echoed['reference'])}, "
             f"the description gives {sorted(description.reference)}")
    for form, value in description.reference.items():
        if not agrees("echo", float(echoed["reference"][form]), value):
            fail(f"filter.reference.{form} is {number_text(echoed['reference'][form])}, "
                 f"the description gives {number_text(value)}")


def check_counts(result, rule, exhaustive, constrained):
    found = result["rule"]
    for label in ("highest_q", "second_q"):
        if getattr(found, label) != getattr(rule, label):
            fail(f"rule.{label} is {getattr(found, label)}, own derivation gives {getattr(rule, label)}")
    for label in ("early_zeros", "early_poles", "late_zeros"):
        values, own = getattr(found, label), getattr(rule, label)
        if sorted(values) != sorted(own):
            fail(f"rule.{label} is [{' '.join(values)}], own derivation gives [{' '.join(own)}]")

    for form in FORMS:
        for search, own in (("exhaustive", exhaustive), ("constrained", constrained)):
            count = result["forms"][form][search]["assignments"]
            if count != len(own):
                fail(f"form {form}: {search} count is {count}, own enumeration gives {len(own)}")


def section_label(form, key, section):
    return f"form {form}, {key}, section {section['position']} ({section['zero']}/{section['pole']})"


def assignment_sequence(assignment):
    return tuple((section["zero"], section["pole"]) for section in assignment["sections"])


def check_structure(description, form, key, assignment):
    sections = assignment["sections"]
    expected = description.order + (1 if description.first else 0)
    if len(sections) != expected:
        fail(f"form {form}, {key}: {len(sections)} sections, the description needs {expected}")
    for index, section in enumerate(sections, 1):
        if section["position"] != index:
            fail(f"form {form}, {key}: section {index} in cascade order has position {section['position']}")
        pair = (section["zero"], section["pole"])
        kind = "first_order" if description.is_first(pair) else "biquad"
        if section["kind"] != kind:
            fail(f"{section_label(form, key, section)}: kind is {section['kind']}, {kind} is expected")
    sequence = assignment_sequence(assignment)
    biquads = [pair for pair in sequence if not description.is_first(pair)]
    if sorted(zero for zero, _ in biquads) != sorted(description.biquad_zeros) or \
            sorted(pole for _, pole in biquads) != sorted(description.biquad_poles):
        fail(f"form {form}, {key}: sections {sequence_text(sequence)} do not use every biquad zero and pole once")


def check_transfer(form, key, section, description):
    label = section_label(form, key, section)
    capacitors = section["capacitors"]
    kind = section["kind"]
    numerators, denominator = section_transfer(kind, capacitors)
    zero_polynomial = description.polynomials[section["zero"]]
    pole_polynomial = description.polynomials[section["pole"]]
    degree = 3 if kind == "biquad" else 2

    if denominator[0] == 0:
        fail(f"{label}: leading coefficient of the denominator of H is 0")
    for power in range(degree):
        value = denominator[power] / denominator[0]
        if not agrees("transfer", value, pole_polynomial[power]):
            fail(f"{label}: monic denominator of H has {number_text(value)} at z^-{power}, the pole polynomial "
                 f"{number_text(pole_polynomial[power])}, not within {tolerance_text('transfer')}")

    numerator = numerators["vout"]
    if not numerator[0] < 0:
        fail(f"{label}: leading coefficient of the numerator of H is {number_text(numerator[0])}, not negative")
    for power in range(degree):
        value = numerator[power] / numerator[0]
        if not agrees("transfer", value, zero_polynomial[power]):
            fail(f"{label}: numerator of H over its leading coefficient has {number_text(value)} at z^-{power}, "
                 f"the zero polynomial {number_text(zero_polynomial[power])}, "
                 f"not within {tolerance_text('transfer')}")


def first_order_absent(description, section):
    absent = ["C2", "C3"] if first_order_zero(description.zero(section["zero"])) > 0 else ["C1"]
    absent.append("C5" if first_order_pole(description.pole(section["pole"])) > 0 else "C4")
    return absent


def check_capacitors(form, key, section, description):
    label = section_label(form, key, section)
    capacitors = section["capacitors"]
    kind = section["kind"]
    if kind == "biquad":
        absent, reason = FORM_ZEROS[form], f"form {form}"
    else:
        absent, reason = first_order_absent(description, section), "the first-order zero and pole"
    for name in absent:
        if capacitors[name] != 0:
            fail(f"{label}: {name} is {number_text(capacitors[name])}, not 0 as {reason} requires")
    for name, value in capacitors.items():
        if value < 0:
            fail(f"{label}: {name} is negative ({number_text(value)})")

    groups = BIQUAD_GROUPS if kind == "biquad" else FIRST_ORDER_GROUPS
    for number, group in enumerate(groups, 1):
        present = [capacitors[name] for name in group if capacitors[name] != 0]
        if not present:
            fail(f"{label}: group {number} has no capacitor")
        smallest = min(present)
        if not agrees("unit", smallest, 1.0):
            fail(f"{label}: smallest non-zero capacitor of group {number} is {number_text(smallest)}, "
                 f"not 1 within {tolerance_text('unit')}")
    for number, group in enumerate(groups, 1):
        added = sum(capacitors[name] for name in group)
        value = section["group_totals"][str(number)]
        if not agrees("sum", value, added):
            fail(f"{label}: group {number} total is {number_text(value)}, its capacitors add up to "
                 f"{number_text(added)}, not within {tolerance_text('sum')}")
    added = sum(section["group_totals"].values())
    if not agrees("sum", section["total"], added):
        fail(f"{label}: section total is {number_text(section['total'])}, its groups add up to "
             f"{number_text(added)}, not within {tolerance_text('sum')}")


def check_assignment_sum(form, key, assignment):
    added = sum(section["total"] for section in assignment["sections"])
    if not agrees("sum", assignment["total"], added):
        fail(f"form {form}, {key}: total is {number_text(assignment['total'])}, its sections add up to "
             f"{number_text(added)}, not within {tolerance_text('sum')}")


def check_peaks(form, key, assignment, description):
    ahead_numerators, ahead_denominators = [], []
    own = size_sequence(description, form, assignment_sequence(assignment))
    for section, mine in zip(assignment["sections"], own):
        label = section_label(form, key, section)
        numerators, denominator = section_transfer(section["kind"], section["capacitors"])
        for output in OUTPUTS[section["kind"]]:
            value = response_peak(ahead_numerators + [numerators[output]], ahead_denominators + [denominator])
            if not agrees("peak", value, 1.0):
                fail(f"{label}: peak of {output} from the filter input is {number_text(value)}, "
                     f"not 1 within {tolerance_text('peak')}")
        ahead_numerators.append(numerators["vout"])
        ahead_denominators.append(denominator)

        for name in SCALES[section["kind"]]:
            if not agrees("scale", section["scale"][name], mine["scale"][name]):
                fail(f"{label}: scale factor {name} is {number_text(section['scale'][name])}, own value "
                     f"{number_text(mine['scale'][name])}, not within {tolerance_text('scale')}")
        for output in OUTPUTS[section["kind"]]:
            value = response_peak([numerators[output]], [denominator])
            if not agrees("target", section["targets"][output], value):
                fail(f"{label}: target of {output} is {number_text(section['targets'][output])}, the peak of the "
                     f"section's own gain is {number_text(value)}, not within {tolerance_text('target')}")
        for name, value in section["capacitors"].items():
            reference = mine["capacitors"][name]
            if not agrees("capacitor", value, reference):
                fail(f"{label}: {name} is {number_text(value)}, own value {number_text(reference)}, "
                     f"not within {tolerance_text('capacitor')}")


def check_search(form, search, found, totals, assignments, minimum, result_best, notes):
    """Own minimum, best assignment and counts of one search against the result."""
    index, own_minimum, own_second = best_two(totals)
    if not agrees("minimum", found["minimum"], own_minimum):
        fail(f"form {form}: {search} minimum is {number_text(found['minimum'])}, brute force gives "
             f"{number_text(own_minimum)}, not within {tolerance_text('minimum')}")
    if "second_best" in found and not agrees("minimum", found["second_best"], own_second):
        fail(f"form {form}: {search} second_best is {number_text(found['second_best'])}, brute force gives "
             f"{number_text(own_second)}, not within {tolerance_text('minimum')}")

    key = "best" if search == "exhaustive" else "constrained_best"
    sequence = assignment_sequence(result_best)
    if own_second - own_minimum > TOLERANCES["minimum"][1] * own_minimum:
        if sequence != assignments[index]:
            fail(f"form {form}: {key} is {sequence_text(sequence)}, brute force gives "
                 f"{sequence_text(assignments[index])} with the second best "
                 f"{number_text(own_second / own_minimum - 1.0)} relative above it")
    else:
        notes.append(f"form {form} {key} not compared, the second best lies within "
                    f"{tolerance_text('minimum')} of the minimum")
    if not agrees("minimum", result_best["total"], own_minimum):
        fail(f"form {form}: {key} total is {number_text(result_best['total'])}, brute force gives "
             f"{number_text(own_minimum)}, not within {tolerance_text('minimum')}")

    low, high = count_within(totals, minimum)
    if not low <= found["within_5pct"] <= high:
        own = str(low) if low == high else f"{low} to {high}"
        fail(f"form {form}: {search} within_5pct is {found['within_5pct']}, brute force gives {own}")
    share = found["within_5pct"] / len(assignments)
    if not agrees("share", found["share_within_5pct"], share):
        fail(f"form {form}: {search} share_within_5pct is {number_text(found['share_within_5pct'])}, "
             f"{found['within_5pct']} of {len(assignments)} is {number_text(share)}")


def keys_of(description, form):
    return ASSIGNMENTS + (("listed",) if form in description.listed else ())


def check(description, raw_result):
    """Every check in order; returns the summary of a pass or raises CheckFailure."""
    result = read_result(raw_result)

    check_echo(description, result["filter"])

    rule = derive_rule(description)
    exhaustive = exhaustive_assignments(description)
    constrained = constrained_assignments(description, rule)
    check_counts(result, rule, exhaustive, constrained)

    for form in FORMS:
        found = "listed" in result["forms"][form]
        if found != (form in description.listed):
            fail(f"form {form}: the result {'holds' if found else 'lacks'} a listed assignment, "
                 f"the description {'lists' if form in description.listed else 'lists none'}")
        if found and assignment_sequence(result["forms"][form]["listed"]) != description.listed[form]:
            fail(f"form {form}: listed is {sequence_text(assignment_sequence(result['forms'][form]['listed']))}, "
                 f"the description lists {sequence_text(description.listed[form])}")

    for form in FORMS:
        for key in keys_of(description, form):
            assignment = result["forms"][form][key]
            check_structure(description, form, key, assignment)
            for section in assignment["sections"]:
                check_transfer(form, key, section, description)
                check_capacitors(form, key, section, description)
            check_assignment_sum(form, key, assignment)

    for form in FORMS:
        for key in keys_of(description, form):
            check_peaks(form, key, result["forms"][form][key], description)

    search = Search(description)
    summary, notes = [], []
    for form in FORMS:
        found = result["forms"][form]
        violation = rule_violation(description, rule, assignment_sequence(found["constrained_best"]))
        if violation:
            fail(f"form {form}: constrained_best breaks the rule, {violation}")
        totals = search.assignment_totals(form, exhaustive)
        _, minimum, second = best_two(totals)
        check_search(form, "exhaustive", found["exhaustive"], totals, exhaustive, minimum, found["best"], notes)
        constrained_totals = search.assignment_totals(form, constrained)
        check_search(form, "constrained", found["constrained"], constrained_totals, constrained, minimum,
                     found["constrained_best"], notes)
        if form in description.listed:
            own = float(search.assignment_totals(form, [description.listed[form]])[0])
            if not agrees("minimum", found["listed"]["total"], own):
                fail(f"form {form}: listed total is {number_text(found['listed']['total'])}, brute force gives "
                     f"{number_text(own)}, not within {tolerance_text('minimum')}")
        summary.append(f"form {form}: {len(exhaustive)} assignments, minimum {minimum:.4f}, second best "
                       f"+{second / minimum - 1.0:.3%}, {found['exhaustive']['within_5pct']} within 5%; "
                       f"constrained {len(constrained)}, minimum {best_two(constrained_totals)[1]:.4f}, "
                       f"{found['constrained']['within_5pct']} within 5%")
    return "; ".join(summary + notes)


def main(argv):
    if len(argv) != 3:
        print("usage: check_sizing.py DESCRIPTION RESULT", file=sys.stderr)
        return 2
    name = os.path.splitext(os.path.basename(argv[1]))[0]
    try:
        description = parse_description(argv[1])
        summary = check(description, load_result(argv[2]))
    except InputError as error:
        print(f"check-sizing: {name}: {error}")
        return 2
    except CheckFailure as error:
        print(f"check-sizing: {name}: {error}")
        return 1
    except Exception as error:
        print(f"check-sizing: {name}: checker error, {type(error).__name__}: {error}")
        return 3
    print(f"check-sizing: {name}: pass ({summary})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
