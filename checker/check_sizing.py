#!/usr/bin/env python3
import argparse
import ast
import functools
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
CELL_TABLE = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "cells", "library")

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
    "normalised": ("relative", 1e-12),
    "kit": ("relative", 1e-9),
    "drawn": ("relative", 1e-9),
    "feedback": ("relative", 1e-9),
    "rounding": ("absolute", 1e-6),
    "noise": ("absolute", 0.1),
    "frequency": ("absolute", 1e-6),
    "quality": ("relative", 1e-6),
    "shift": ("absolute", 1e-6),
    "convergence": ("relative", 1e-9),
}

BIQUAD_GROUPS = (("C10", "C11", "C12", "C13", "C14"), ("C20", "C21", "C22", "C23"))
FIRST_ORDER_GROUPS = (("C0", "C1", "C2", "C3", "C4", "C5"),)
BIQUAD_SCALING = {"C10": "k1", "C11": "k2", "C12": "k2", "C13": "k_in", "C14": "k_in",
                  "C20": "k2", "C21": "k2", "C22": "k1", "C23": "k_in"}
FIRST_ORDER_SCALING = {"C0": "k", "C1": "k_in", "C2": "k_in", "C3": "k_in", "C4": "k", "C5": "k"}
FORM_ZEROS = {"A": ("C12", "C14"), "B": ("C21", "C14")}
OUTPUTS = {"biquad": ("v1", "vout"), "first_order": ("vout",)}
# the output that the next section samples, and the only one that rule 3 holds
SECTION_OUTPUT = {"biquad": "vout", "first_order": "vout"}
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

def read_json_file(path, what):
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except OSError as error:
        raise InputError(f"cannot read the {what} {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise InputError(f"the {what} {path} is not UTF-8 text") from None
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise InputError(f"the {what} {path} is not valid JSON: {error.msg} at line {error.lineno} "
                         f"column {error.colno}") from None


def load_result(path):
    result = read_json_file(path, "result")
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
        generic = member(block, "generic", "object", where)
        read["forms"][form]["generic"] = {
            name: member(generic, name, kind, f"{where}.generic")
            for name, kind in (("assignment", "string"), ("total", "number"), ("ratio_to_minimum", "number"))}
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
        check_generic(description, form, found["generic"], search, minimum)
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


def check_generic(description, form, found, search, minimum):
    sequence = generic_sequence(description)
    text = sequence_text(sequence)
    if found["assignment"] != text:
        fail(f"form {form}: generic.assignment is {found['assignment']}, the generic script's rule gives {text}")
    total = float(search.assignment_totals(form, [sequence])[0])
    if not agrees("minimum", found["total"], total):
        fail(f"form {form}: generic.total is {number_text(found['total'])}, own sizing of {text} gives "
             f"{number_text(total)}, not within {tolerance_text('minimum')}")
    if not agrees("minimum", found["ratio_to_minimum"], total / minimum):
        fail(f"form {form}: generic.ratio_to_minimum is {number_text(found['ratio_to_minimum'])}, "
             f"own {number_text(total / minimum)}, not within {tolerance_text('minimum')}")


# generic filter script

def generic_sequence(description):
    """Each biquad pole, largest radius first, takes the nearest zero left on the unit circle;
    sections then run by pole radius, the first-order one among them."""
    poles = sorted((description.pole(name) for name in description.biquad_poles), key=lambda pole: -pole.radius)
    left = [description.zero(name) for name in description.biquad_zeros]
    picked = []
    for pole in poles:
        place = pole.radius * np.exp(1j * math.radians(pole.angle))
        zero = min(left, key=lambda item: abs(place - np.exp(1j * math.radians(item.angle))))
        left.remove(zero)
        picked.append((pole.radius, (zero.name, pole.name)))
    if description.first:
        picked.append((description.pole(description.first[1]).radius, description.first))
    # equal radii: the later pick goes first, as the sizing tool sorts
    order = sorted(range(len(picked)), key=lambda index: (picked[index][0], -index))
    return tuple(picked[index][1] for index in order)


# kit MIM model

SPICE_SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
                "f": 1e-15}
SPICE_NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.IGNORECASE)
SPICE_ASSIGNMENT = re.compile(r"(?:^|(?<=[\s,]))([a-z_]\w*)\s*=(?!=)", re.IGNORECASE)
SPICE_FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "abs": abs,
                   # a distribution stands at its nominal value, the first argument
                   "agauss": lambda nominal, *spread: nominal, "gauss": lambda nominal, *spread: nominal}

MIM_DEVICE = "sky130_fd_pr__cap_mim_m3_1"
KIT_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
KIT_MODELS = "sky130A/libs.tech/combined/continuous/models_capacitors.spice"
KIT_GLOBALS = "sky130A/libs.tech/combined/continuous/models_global.spice"
# cap corner: section of the combined library and the parameter file it includes
CAP_CORNERS = {"typical": ("tt", "continuous/parameters_cap_nom.spice"),
               "high": ("hh", "continuous/parameters_cap_high.spice"),
               "low": ("ll", "continuous/parameters_cap_low.spice")}
LIBRARY_SWITCHES = ("corner_factor", "process_mc_factor", "mismatch_factor", "mc_pr_switch", "mc_mm_switch")
PROBES = ((1.0, 1.0), (5.0, 5.0), (1.0, 5.0), (5.0, 1.0))
PROBE_CHECKS = ((2.305, 3.6), (30.0, 0.75))


def spice_statements(path):
    """Statements of a SPICE file with continuation lines joined and comments dropped."""
    try:
        with open(path, encoding="utf-8", errors="replace") as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise InputError(f"the kit file {path} cannot be read: {error.strerror}") from None
    statements = []
    for line in lines:
        text = re.split(r";|\s\$\s", line, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if statements:
                statements[-1] += " " + text[1:].strip()
            continue
        statements.append(text)
    return statements


def spice_assignments(text):
    """name = value pairs of a statement; braces and quotes only group, so they go."""
    marks = list(SPICE_ASSIGNMENT.finditer(text))
    pairs = {}
    for mark, following in zip(marks, marks[1:] + [None]):
        value = text[mark.end():following.start() if following else len(text)]
        pairs[mark.group(1).lower()] = re.sub(r"[{}'\"]", "", value).strip()
    return pairs


class SpiceScope:
    """Parameter expressions evaluated on demand, as ngspice would at a fixed corner."""

    def __init__(self, expressions, source):
        self.expressions = dict(expressions)
        self.source = source
        self.values = {}

    def value(self, name, trail=()):
        name = name.lower()
        if name in self.values:
            return self.values[name]
        if name not in self.expressions:
            raise InputError(f"the kit parameter {name} is not defined in {self.source}")
        if name in trail:
            raise InputError(f"the kit parameter {name} is defined through itself in {self.source}")
        value = self.evaluate(self.expressions[name], trail + (name,))
        self.values[name] = value
        return value

    def evaluate(self, text, trail=()):
        python = SPICE_NUMBER.sub(lambda match: repr(float(match.group(1)) *
                                                     SPICE_SCALES.get((match.group(2) or "").lower(), 1.0)), text)
        try:
            tree = ast.parse(python, mode="eval")
        except SyntaxError:
            raise InputError(f"the kit expression '{text}' in {self.source} cannot be read") from None
        value = self.node(tree.body, text, trail)
        if not math.isfinite(value):
            raise InputError(f"the kit expression '{text}' in {self.source} is not finite")
        return value

    def node(self, item, text, trail):
        operators = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
                     ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}
        if isinstance(item, ast.Constant) and isinstance(item.value, (int, float)):
            return float(item.value)
        if isinstance(item, ast.Name):
            return self.value(item.id, trail)
        if isinstance(item, ast.UnaryOp) and isinstance(item.op, (ast.USub, ast.UAdd)):
            value = self.node(item.operand, text, trail)
            return -value if isinstance(item.op, ast.USub) else value
        if isinstance(item, ast.BinOp) and type(item.op) in operators:
            return operators[type(item.op)](self.node(item.left, text, trail), self.node(item.right, text, trail))
        if isinstance(item, ast.Call) and isinstance(item.func, ast.Name) and item.func.id.lower() in SPICE_FUNCTIONS:
            return SPICE_FUNCTIONS[item.func.id.lower()](*(self.node(argument, text, trail) for argument in item.args))
        raise InputError(f"the kit expression '{text}' in {self.source} holds what the checker cannot evaluate")


def library_section(statements, name, path):
    inside, found = False, None
    for statement in statements:
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2 and words[1].lower() == name:
            inside, found = True, []
        elif keyword == ".endl" and inside:
            return found
        elif inside:
            found.append(statement)
    raise InputError(f"{path} holds no complete section .lib {name}")


def device_definition(statements, path):
    """Defaults, parameter statements and the capacitor element of the MIM subcircuit."""
    body = None
    for statement in statements:
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == MIM_DEVICE:
            header = statement.split(None, 2)[2] if len(words) > 2 else ""
            body = {"defaults": spice_assignments(header), "parameters": [], "elements": []}
        elif body is not None and keyword == ".ends":
            break
        elif body is not None:
            if keyword == ".param":
                body["parameters"].append(spice_assignments(statement[len(".param"):]))
            elif keyword.startswith("c"):
                body["elements"].append(statement)
    if body is None:
        raise InputError(f"{path} holds no subcircuit {MIM_DEVICE}")
    if len(body["elements"]) != 1:
        raise InputError(f"{path}: {MIM_DEVICE} holds {len(body['elements'])} capacitors, the checker reads one")
    element = body["elements"][0]
    assigned = spice_assignments(element)
    if "c" in assigned:
        body["value"] = assigned["c"]
    else:
        words = element.split()
        if len(words) < 4:
            raise InputError(f"{path}: the capacitor of {MIM_DEVICE} has no value")
        body["value"] = re.sub(r"[{}'\"]", "", words[3])
    return body


@dataclass
class MimModel:
    """C(w, l) = area w l + width w + length l + constant in F, um, fitted to the kit's own
    expressions at every cap corner."""
    coefficients: dict
    parameters: dict
    source: str

    def capacitance(self, corner, w, l):
        area, width, length, constant = self.coefficients[corner]
        return area * w * l + width * w + length * l + constant

    def square_side(self, target):
        area, width, length, constant = self.coefficients["typical"]
        linear = 0.5 * (width + length)
        excess = target - constant
        return excess / (linear + math.sqrt(linear * linear + area * excess))

    def plate_length(self, target, w):
        area, width, length, constant = self.coefficients["typical"]
        return (target - constant - width * w) / (area * w + length)


def read_kit_model(pdk_root):
    if not pdk_root:
        raise InputError("PDK_ROOT is not set, so the kit's MIM model cannot be read")
    library_path = os.path.join(pdk_root, KIT_LIBRARY)
    models_path = os.path.join(pdk_root, KIT_MODELS)
    globals_path = os.path.join(pdk_root, KIT_GLOBALS)
    library = spice_statements(library_path)
    device = device_definition(spice_statements(models_path), models_path)
    shared = {}
    for statement in spice_statements(globals_path):
        if statement.split()[0].lower() == ".param":
            shared.update(spice_assignments(statement[len(".param"):]))

    coefficients, parameters = {}, {}
    for corner, (section, included) in CAP_CORNERS.items():
        statements = library_section(library, section, library_path)
        includes = [statement.split(None, 1)[1].strip().strip("'\"") for statement in statements
                    if statement.split()[0].lower() == ".include"]
        for needed in (included, "continuous/models_capacitors.spice", "continuous/models_global.spice"):
            if needed not in includes:
                raise InputError(f"{library_path}: .lib {section} does not include {needed}")
        switches = {}
        for statement in statements:
            if statement.split()[0].lower() == ".param":
                switches.update(spice_assignments(statement[len(".param"):]))
        for name in LIBRARY_SWITCHES:
            if name not in switches:
                raise InputError(f"{library_path}: .lib {section} does not set {name}")
        parameter_path = os.path.join(os.path.dirname(library_path), included)
        corner_parameters = {}
        for statement in spice_statements(parameter_path):
            if statement.split()[0].lower() == ".param":
                corner_parameters.update(spice_assignments(statement[len(".param"):]))
        for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
            if name not in corner_parameters:
                raise InputError(f"{parameter_path} does not define {name}")
        source = f"{parameter_path} with .lib {section} of {library_path}"
        expressions = {**shared, **corner_parameters, **switches}
        corner_scope = SpiceScope(expressions, source)
        parameters[corner] = {"ca_f_per_um2": corner_scope.value("sw_cap_mim_ca"),
                              "dw_um": corner_scope.value("sw_cap_mim_dw") * 1e6}

        def device_capacitance(w, l):
            names = dict(expressions)
            names.update(device["defaults"])
            names.update({"w": repr(w), "l": repr(l)})
            for block in device["parameters"]:
                names.update(block)
            return SpiceScope(names, f"{MIM_DEVICE} of {models_path} with {source}").evaluate(device["value"])

        probes = np.array([[w * l, w, l, 1.0] for w, l in PROBES])
        fitted = np.linalg.solve(probes, [device_capacitance(w, l) for w, l in PROBES])
        for w, l in PROBE_CHECKS:
            kit = device_capacitance(w, l)
            own = float(np.dot(fitted, [w * l, w, l, 1.0]))
            if abs(own - kit) > 1e-12 * abs(kit):
                raise InputError(f"{MIM_DEVICE} of {models_path} at the {corner} corner is not bilinear in w "
                                 f"and l ({w} x {l} um gives {kit:.6e} F, the fit {own:.6e} F)")
        coefficients[corner] = tuple(float(value) for value in fitted)
    return MimModel(coefficients, parameters, models_path)


def read_unit_row(path):
    """w and l of the mim_unit row of the cell table, in um."""
    try:
        with open(path, encoding="utf-8") as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise InputError(f"cannot read the cell table {path}: {error.strerror}") from None
    rows = [line.split(None, 2) for line in lines if line.split() and line.split()[0] == "mim_unit"]
    if len(rows) != 1 or len(rows[0]) != 3:
        raise InputError(f"{path} must hold one mim_unit row with its parameters")
    words = rows[0][2].strip().strip("{}").split()
    values = dict(zip(words[0::2], words[1::2]))
    try:
        return float(values["w"]), float(values["l"])
    except (KeyError, ValueError):
        raise InputError(f"{path}: the mim_unit row gives no w and l") from None


# drawing of one capacitor

QUANTISE_RULES = {"least_units": 4, "least_whole_with_trim": 3, "dynamic_range_db": 61.0, "full_scale_peak_v": 0.5,
                  "temperature_k": 300.15, "samples_per_period": 2, "grid_um": 0.005, "least_side_um": 1.0}
# the sizing tool's own allowances on rule 1 and on the floor of a capacitor's units
UNIT_SLACK = 1e-9
BOLTZMANN = 1.380649e-23
ROUNDING_KINDS = ("dropped", "smallest", "whole")


@dataclass
class Drawing:
    whole: int
    trim: tuple
    kind: str
    fraction: float


def on_grid(value):
    steps = value / QUANTISE_RULES["grid_um"]
    return math.floor(steps + 0.5) * QUANTISE_RULES["grid_um"]


def draw_capacitor(units, model, unit_size):
    """Whole units and at most one trimmed unit for a capacitor of the given units.

    The checker draws a capacitor as sizing/mim.tcl does, so that the multipliers can be
    judged one below the chosen ones:
    - whole = floor(units + 1e-9), fraction = units - whole; under 1e-9 nothing is added
    - a fraction under half the smallest plate, a square of the least side, is dropped
    - a fraction under the smallest plate is drawn as that plate
    - otherwise a square plate of the fraction's capacitance at the typical corner, its side
      rounded to the grid, at least the least side and at most the unit's; the length is then
      solved for that width and rounded to the grid, at least the least side
    - a plate that comes out the full unit in both sides is drawn as one more whole unit
    """
    least = QUANTISE_RULES["least_side_um"]
    unit = model.capacitance("typical", *unit_size)
    whole = int(math.floor(units + UNIT_SLACK))
    fraction = max(0.0, units - whole)
    smallest = model.capacitance("typical", least, least) / unit
    if fraction < UNIT_SLACK:
        return Drawing(whole, None, None, fraction)
    if fraction < smallest:
        if fraction < 0.5 * smallest:
            return Drawing(whole, None, "dropped", fraction)
        return Drawing(whole, (least, least), "smallest", fraction)
    target = fraction * unit
    w = max(least, on_grid(min(model.square_side(target), min(unit_size))))
    l = max(least, on_grid(model.plate_length(target, w)))
    if w >= unit_size[0] - UNIT_SLACK and l >= unit_size[1] - UNIT_SLACK:
        return Drawing(whole + 1, None, "whole", fraction)
    return Drawing(whole, (w, l), None, fraction)


def drawn_farads(drawing, model, unit_size, corner):
    value = drawing.whole * model.capacitance(corner, *unit_size)
    if drawing.trim:
        value += model.capacitance(corner, *drawing.trim)
    return value


def present_groups(kind, normalised):
    groups = BIQUAD_GROUPS if kind == "biquad" else FIRST_ORDER_GROUPS
    return {str(number): [name for name in group if normalised[name] != 0]
            for number, group in enumerate(groups, 1)}


def group_of(kind, name):
    groups = BIQUAD_GROUPS if kind == "biquad" else FIRST_ORDER_GROUPS
    return next(str(number) for number, group in enumerate(groups, 1) if name in group)


def draw_section(kind, normalised, multipliers, model, unit_size):
    drawings = {}
    for group, names in present_groups(kind, normalised).items():
        for name in names:
            drawings[name] = draw_capacitor(multipliers[group] * normalised[name], model, unit_size)
    return drawings


def section_farads(normalised, drawings, model, unit_size, corner):
    return {name: drawn_farads(drawings[name], model, unit_size, corner) if name in drawings else 0.0
            for name in normalised}


def least_capacitor(units):
    """Name and units of the smallest capacitor; the first of equal ones."""
    name = min(units, key=lambda item: units[item])
    return name, units[name]


def fewest_whole_under_trim(drawings):
    """Name and whole units of the trimmed capacitor with the fewest whole units, or None."""
    trimmed = [(name, drawing.whole) for name, drawing in drawings.items() if drawing.trim]
    if not trimmed:
        return None
    return min(trimmed, key=lambda item: item[1])


# kT/C noise

NOISE_INTERVALS = 2 ** 20
# scans for the least multipliers start on a coarser grid; the halving test still holds
SCAN_INTERVALS = 2 ** 12
# in the search for a smaller total, a scanned dynamic range no more than this under the
# limit is decided on the full grid
SCAN_MARGIN_DB = 1e-3
# the search for a smaller total draws no pair whose unrounded noise leaves the dynamic range
# more than PRUNE_DB under the limit, and stops where a drawn pair's dynamic range lies more
# than ROUNDING_DB from its unrounded one
PRUNE_DB = 0.5
ROUNDING_DB = 0.25
LARGEST_MULTIPLIER = 100000
SWITCHED = {"biquad": {"C11": 0, "C13": 0, "C21": 1, "C22": 1},
            "first_order": {"C2": 0, "C3": 0, "C4": 0, "C5": 0}}


@functools.lru_cache(maxsize=None)
def noise_grid(intervals):
    return NoiseGrid(intervals)


class NoiseGrid:
    """Uniform grid over [0, pi] for (1/pi) times the integral of |G|^2 by the trapezoid rule."""

    def __init__(self, intervals):
        self.intervals = intervals
        self.delay = np.exp(-1j * np.linspace(0.0, math.pi, intervals + 1))

    @staticmethod
    def trapezoid(values):
        return (values.sum() - 0.5 * (values[0] + values[-1])) / (values.size - 1)

    def mean_square(self, transfer):
        """The integral on this grid and on every other point of it."""
        power = transfer.real ** 2 + transfer.imag ** 2
        return self.trapezoid(power), self.trapezoid(power[::2])


def charge_transfers(kind, c, delay):
    """V1 and Vout per unit charge on the virtual ground of each op-amp."""
    if kind == "first_order":
        return {(0, "vout"): 1.0 / ((c["C0"] + c["C4"]) - (c["C0"] - c["C5"]) * delay)}
    difference = 1.0 - delay
    second = c["C20"] * difference + c["C21"]
    first_feedback = c["C11"] + c["C12"] * difference
    determinant = c["C10"] * difference * second + c["C22"] * delay * first_feedback
    return {(0, "v1"): second / determinant, (0, "vout"): c["C22"] * delay / determinant,
            (1, "v1"): -first_feedback / determinant, (1, "vout"): c["C10"] * difference / determinant}


class NotConverged(ValueError):
    pass


def scanned_noise(kind, farads):
    """section_noise on the coarsest grid, from SCAN_INTERVALS up by factors of 4 to
    NOISE_INTERVALS, on which every integral converges; a sharp pole needs a finer one."""
    intervals = SCAN_INTERVALS
    while True:
        try:
            return section_noise(kind, farads, noise_grid(intervals))
        except NotConverged:
            if intervals >= NOISE_INTERVALS:
                raise
            intervals *= 4


def section_noise(kind, farads, grid):
    """Noise power and the share of every switched capacitor at each output, in V^2."""
    kt = BOLTZMANN * QUANTISE_RULES["temperature_k"]
    transfers = charge_transfers(kind, farads, grid.delay)
    gains = {}
    for key, transfer in transfers.items():
        fine, coarse = grid.mean_square(transfer)
        if not (np.isfinite(fine) and abs(fine - coarse) <= TOLERANCES["convergence"][1] * fine):
            raise NotConverged(f"the noise integral of {key} did not converge on {grid.intervals} intervals "
                             f"({fine:.6e} against {coarse:.6e} on half of them)")
        gains[key] = fine
    noise = {}
    for output in OUTPUTS[kind]:
        shares = {name: QUANTISE_RULES["samples_per_period"] * kt * farads[name] * gains[(opamp, output)]
                  for name, opamp in SWITCHED[kind].items() if farads[name] != 0}
        power = sum(shares.values())
        noise[output] = {"power": power, "shares": shares, "dynamic_range_db": dynamic_range(power)}
    return noise


def dynamic_range(power):
    full = QUANTISE_RULES["full_scale_peak_v"]
    return 10.0 * math.log10(full * full / 2.0 / power)


# op-amp networks

@dataclass(frozen=True)
class Network:
    role: str
    ground: tuple
    feedback: tuple
    load: tuple


# each phase gives the capacitors on the virtual ground, those of them that return to the
# op-amp's own output, and the switched capacitors on that output
OPAMPS = {
    "biquad": {
        "1": ("v1", {"phi1": Network("holds", ("C10", "C12", "C14"), ("C10",), ()),
                     "phi2": Network("integrates", ("C10", "C11", "C12", "C13", "C14"), ("C10",), ("C22",))}),
        "2": ("vout", {"phi1": Network("integrates", ("C20", "C21", "C22", "C23"), ("C20", "C21"), ("C21", "C12")),
                       "phi2": Network("holds", ("C20", "C23"), ("C20",), ("C11", "C12"))}),
    },
    "first_order": {
        "1": ("vout", {"phi1": Network("integrates", ("C0", "C1", "C2", "C4"), ("C0", "C4"), ("C4", "C5")),
                       "phi2": Network("integrates", ("C0", "C1", "C3", "C5"), ("C0",), ())}),
    },
}
PHASES = ("phi1", "phi2")
# what a section hangs on its input node in each phase
INPUTS = {"biquad": {"phi1": ("C14", "C23"), "phi2": ("C13", "C14", "C23")},
          "first_order": {"phi1": ("C1", "C2"), "phi2": ("C1", "C3")}}
NEXT_PREFIX = "next."


def typical_ff(drawings, basis):
    return {name: 1e15 * drawn_farads(drawing, basis.model, basis.unit_size, "typical")
            for name, drawing in drawings.items()}


def input_ff(kind, ff, phases=PHASES):
    return {name: ff[name] for phase in phases for name in INPUTS[kind][phase] if name in ff}


def section_networks(kind, ff, following=None):
    """Output, role, feedback factor and switched load of every op-amp in each phase, from
    the drawn capacitances in fF of the section's present capacitors; following is the kind
    and capacitances of the next section, or None for the last one."""
    networks = {}
    for opamp, (output, phases) in OPAMPS[kind].items():
        networks[opamp] = {"output": output}
        for phase, network in phases.items():
            ground = [name for name in network.ground if name in ff]
            feedback = sum(ff[name] for name in ground if name in network.feedback)
            load = {name: ff[name] for name in network.load if name in ff}
            if following and output == SECTION_OUTPUT[kind]:
                next_kind, next_ff = following
                load.update({NEXT_PREFIX + name: value
                             for name, value in input_ff(next_kind, next_ff, (phase,)).items()})
            networks[opamp][phase] = {"role": network.role,
                                      "feedback_factor": feedback / sum(ff[name] for name in ground),
                                      "load": load, "load_ff": sum(load.values())}
    return networks


# poles and zeros

def first_root(coefficients):
    """The root of a0 + a1 z^-1 (+ a2 z^-2) that the sizing tool reports: the upper one of a
    complex pair, of real ones (-a1 + sqrt(a1^2 - 4 a0 a2)) / (2 a0)."""
    coefficients = list(coefficients)
    while len(coefficients) > 1 and coefficients[-1] == 0:
        coefficients.pop()
    roots = np.roots(coefficients)
    upper = roots[roots.imag > 0]
    if upper.size:
        return complex(upper[0])
    real = np.sort(roots.real)
    return complex(real[-1] if coefficients[0] > 0 else real[0])


def root_figures(root):
    logarithm = np.log(root)
    size = abs(logarithm)
    quality = size / (-2.0 * logarithm.real) if logarithm.real < 0 else math.inf
    return size / (2.0 * math.pi), quality


def section_roots(kind, capacitors):
    numerators, denominator = section_transfer(kind, capacitors)
    pole_f, pole_q = root_figures(first_root(denominator))
    zero_f, _ = root_figures(first_root(numerators["vout"]))
    figures = {"pole_f": pole_f, "zero_f": zero_f}
    if kind == "biquad":
        figures["pole_q"] = pole_q
    return figures


def section_poles(kind, capacitors):
    _, denominator = section_transfer(kind, capacitors)
    coefficients = list(denominator)
    while coefficients[-1] == 0:
        coefficients.pop()
    return np.roots(coefficients)


def rounded_units(kind, normalised, multipliers):
    rounded = {name: 0.0 for name in normalised}
    for group, names in present_groups(kind, normalised).items():
        for name in names:
            rounded[name] = float(max(1, math.floor(multipliers[group] * normalised[name] + 0.5)))
    return rounded


# quantised results

class Field:
    """A value of an input file and where it lies, for messages that name both."""

    def __init__(self, value, where, source):
        self.value, self.where, self.source = value, where, source

    def refuse(self, text):
        raise InputError(f"{self.source}: {self.where or 'the top level'} {text}")

    def __getitem__(self, key):
        if isinstance(key, int):
            if not isinstance(self.value, list):
                self.refuse("is not an array")
            where = f"{self.where}[{key}]"
            if not 0 <= key < len(self.value):
                raise InputError(f"{self.source}: {where} is missing")
            return Field(self.value[key], where, self.source)
        if not isinstance(self.value, dict):
            self.refuse("is not an object")
        where = f"{self.where}.{key}" if self.where else key
        if key not in self.value:
            raise InputError(f"{self.source}: {where} is missing")
        return Field(self.value[key], where, self.source)

    @property
    def null(self):
        return self.value is None

    def number(self):
        if not KINDS["number"](self.value):
            self.refuse(f"is {json.dumps(self.value)[:40]}, not a number")
        if not math.isfinite(self.value):
            self.refuse("is not a finite number")
        return float(self.value)

    def integer(self):
        if not KINDS["integer"](self.value):
            self.refuse(f"is {json.dumps(self.value)[:40]}, not an integer")
        return self.value

    def boolean(self):
        if not isinstance(self.value, bool):
            self.refuse(f"is {json.dumps(self.value)[:40]}, not true or false")
        return self.value

    def text(self):
        if not KINDS["string"](self.value):
            self.refuse(f"is {json.dumps(self.value)[:40]}, not a string")
        return self.value

    def keys(self):
        if not isinstance(self.value, dict):
            self.refuse("is not an object")
        return list(self.value)

    def elements(self):
        if not isinstance(self.value, list):
            self.refuse("is not an array")
        return [self[index] for index in range(len(self.value))]


def load_input(path, what):
    value = read_json_file(path, what)
    non_finite = find_non_finite(value, "")
    if non_finite:
        raise InputError(f"{path}: {non_finite}")
    return Field(value, "", path)


class Findings:
    def __init__(self):
        self.messages = []
        self.problems = []

    def fail(self, message):
        self.messages.append(message)


def relative_text(value, reference):
    return f"{number_text(value)}, own {number_text(reference)}"


@dataclass
class Basis:
    model: MimModel
    unit_size: tuple
    unit_farads: dict


def check_basis(top, description, model, unit_row, findings):
    """Filter echo, unit, kit model and rules of a quantised file."""
    if top["filter"].text() != description.name:
        findings.fail(f"filter is {top['filter'].value}, the description is {description.name}")
    if not agrees("echo", top["fs_hz"].number(), description.fs):
        findings.fail(f"fs_hz is {number_text(top['fs_hz'].value)}, the description gives {number_text(description.fs)}")

    unit = top["unit"]
    if unit["cell"].text() != "mim_unit":
        findings.fail(f"unit.cell is {unit['cell'].value}, not mim_unit")
    unit_size = (unit["w_um"].number(), unit["l_um"].number())
    if unit_size != unit_row:
        findings.fail(f"unit is {unit_size[0]:g} x {unit_size[1]:g} um, the cell table's mim_unit row "
                      f"{unit_row[0]:g} x {unit_row[1]:g} um")
    unit_farads = {corner: model.capacitance(corner, *unit_size) for corner in CAP_CORNERS}
    for corner, farads in unit_farads.items():
        value = unit[f"{corner}_ff"].number()
        if not agrees("kit", value, 1e15 * farads):
            findings.fail(f"unit.{corner}_ff is {relative_text(value, 1e15 * farads)} from the kit, "
                          f"not within {tolerance_text('kit')}")

    block = top["model"]
    if block["device"].text() != MIM_DEVICE:
        findings.fail(f"model.device is {block['device'].value}, not {MIM_DEVICE}")
    corners = block["corners"]
    if sorted(corners.keys()) != sorted(CAP_CORNERS):
        findings.fail(f"model.corners holds {', '.join(corners.keys())}, not {', '.join(CAP_CORNERS)}")
    for corner in CAP_CORNERS:
        for name, own in model.parameters[corner].items():
            value = corners[corner][name].number()
            if not agrees("kit", value, own):
                findings.fail(f"model.corners.{corner}.{name} is {relative_text(value, own)} from the kit, "
                              f"not within {tolerance_text('kit')}")

    rules = top["rules"]
    for name, own in QUANTISE_RULES.items():
        value = rules[name].number()
        if not agrees("echo", value, own):
            findings.fail(f"rules.{name} is {number_text(value)}, the project's rule is {number_text(own)}")
    return Basis(model, unit_size, unit_farads)


def section_key(section):
    return f"section {section['position']} ({section['zero']}/{section['pole']})"


def check_quantised_section(label, found, sizing_section, following, basis, findings, grid):
    """Every figure of one quantised section against the checker's own; following holds the
    next section of the sizing result and of the same file, each None where there is none.
    Returns the differences of the noise figures in dB."""
    model, unit_size = basis.model, basis.unit_size
    kind = sizing_section["kind"]
    normalised = sizing_section["capacitors"]
    for key in ("position", "kind", "zero", "pole"):
        value = found[key].integer() if key == "position" else found[key].text()
        if value != sizing_section[key]:
            findings.fail(f"{label}: {key} is {value}, the sizing result's best assignment has {sizing_section[key]}")
            return {}

    groups = present_groups(kind, normalised)
    multipliers_field = found["multipliers"]
    if sorted(multipliers_field.keys()) != sorted(groups):
        findings.fail(f"{label}: multipliers are given for groups {', '.join(multipliers_field.keys())}, "
                      f"the section has groups {', '.join(groups)}")
        return {}
    multipliers = {group: multipliers_field[group].integer() for group in groups}
    if any(m < 1 for m in multipliers.values()):
        findings.fail(f"{label}: multipliers {multipliers} must be at least 1")
        return {}

    capacitors = found["capacitors"]
    present = [name for names in groups.values() for name in names]
    if sorted(capacitors.keys()) != sorted(present):
        findings.fail(f"{label}: capacitors are {', '.join(capacitors.keys())}, the non-zero ones of the sizing "
                      f"result are {', '.join(present)}")
        return {}

    drawings = draw_section(kind, normalised, multipliers, model, unit_size)
    for name in present:
        check_capacitor(f"{label}, {name}", capacitors[name], kind, name, normalised[name], multipliers,
                        drawings[name], basis, findings)

    farads = {corner: section_farads(normalised, drawings, model, unit_size, corner) for corner in CAP_CORNERS}
    for corner, values in farads.items():
        poles = section_poles(kind, values)
        if np.max(np.abs(poles)) >= 1.0:
            findings.fail(f"{label}: drawn at the {corner} corner, a pole lies at radius "
                          f"{number_text(float(np.max(np.abs(poles))))}, not inside the unit circle")
            return {}

    noise = section_noise(kind, farads["typical"], grid)
    low = rule_3_text(kind, noise)
    if low:
        findings.fail(f"{label}: with {multipliers_text(multipliers)} the section breaks {low}")
    if not check_groups(label, found["groups"], kind, normalised, multipliers, drawings, basis, findings) and not low:
        for message in least_total_faults(label, kind, normalised, multipliers, basis, grid):
            findings.fail(message)
    differences = check_noise(label, found["noise"], kind, noise, findings)
    check_response(label, found["response"], kind, normalised, multipliers, farads, findings)
    check_targets(label, found["targets"], kind, farads["typical"], basis, findings)
    next_drawn = check_next_section(label, found["next_section"], *following, basis, findings, grid)
    check_networks(label, found["networks"], section_networks(kind, typical_ff(drawings, basis), next_drawn), findings)

    area = found["area"]
    units = sum(drawing.whole + (1 if drawing.trim else 0) for drawing in drawings.values())
    if area["units"].number() != units:
        findings.fail(f"{label}: area.units is {number_text(area['units'].value)}, the capacitors take {units} units")
    return differences


def check_capacitor(label, found, kind, name, normalised, multipliers, own, basis, findings):
    model, unit_size = basis.model, basis.unit_size
    group = group_of(kind, name)
    if str(found["group"].integer()) != group:
        findings.fail(f"{label}: group is {found['group'].value}, {name} belongs to group {group}")
    value = found["normalised"].number()
    if not agrees("normalised", value, normalised):
        findings.fail(f"{label}: normalised is {number_text(value)}, the sizing result gives "
                      f"{number_text(normalised)}, not within {tolerance_text('normalised')}")
    wanted = multipliers[group] * normalised
    units = found["units"].number()
    if not agrees("normalised", units, wanted):
        findings.fail(f"{label}: units is {number_text(units)}, m = {multipliers[group]} times normalised is "
                      f"{number_text(wanted)}, not within {tolerance_text('normalised')}")

    whole = found["whole"].integer()
    trim = None if found["trim"].null else (found["trim"]["w_um"].number(), found["trim"]["l_um"].number())
    rounding = found["rounding"]
    kind_found = None if rounding.null else rounding["kind"].text()
    drawing = Drawing(whole, trim, kind_found, 0.0)
    unit = basis.unit_farads["typical"]

    # drawing rules
    if whole < 0:
        findings.fail(f"{label}: whole is {whole}")
    if trim:
        for side, text in zip(trim, ("w_um", "l_um")):
            steps = side / QUANTISE_RULES["grid_um"]
            if abs(steps - round(steps)) > 1e-6:
                findings.fail(f"{label}: trim.{text} {number_text(side)} is off the {QUANTISE_RULES['grid_um']} um grid")
            if side < QUANTISE_RULES["least_side_um"] - 1e-9:
                findings.fail(f"{label}: trim.{text} {number_text(side)} is under the least side "
                              f"{QUANTISE_RULES['least_side_um']} um")
        trim_farads = model.capacitance("typical", *trim)
        if trim[0] > unit_size[0] or trim[1] > unit_size[1] or trim_farads >= unit:
            findings.fail(f"{label}: the trimmed unit {trim[0]:g} x {trim[1]:g} um is not smaller than the "
                          f"{unit_size[0]:g} x {unit_size[1]:g} um unit")
        if whole < QUANTISE_RULES["least_whole_with_trim"]:
            findings.fail(f"{label}: {whole} whole units under a trimmed unit, rule 2 needs at least "
                          f"{QUANTISE_RULES['least_whole_with_trim']}")
        trim_units = found["trim"]["units"].number()
        if not agrees("drawn", trim_units, trim_farads / unit):
            findings.fail(f"{label}: trim.units is {relative_text(trim_units, trim_farads / unit)}, "
                          f"not within {tolerance_text('drawn')}")

    # drawn capacitance at every corner
    for corner in CAP_CORNERS:
        farads = drawn_farads(drawing, model, unit_size, corner)
        figures = found["drawn"][corner]
        for figure, own_value in (("ff", 1e15 * farads), ("units", farads / basis.unit_farads[corner])):
            value = figures[figure].number()
            if not agrees("drawn", value, own_value):
                findings.fail(f"{label}: drawn.{corner}.{figure} is {relative_text(value, own_value)}, "
                              f"not within {tolerance_text('drawn')}")

    # rounding of the fraction
    drawn_units = drawn_farads(drawing, model, unit_size, "typical") / unit
    error = drawn_units - units
    least = QUANTISE_RULES["least_side_um"]
    if kind_found is None:
        if abs(error) > 0.01:
            findings.fail(f"{label}: drawn {number_text(drawn_units)} units for {number_text(units)} wanted, "
                          f"{error:+.4f} units with no rounding recorded")
    elif kind_found not in ROUNDING_KINDS:
        findings.fail(f"{label}: rounding.kind is {kind_found}, not one of {', '.join(ROUNDING_KINDS)}")
    else:
        recorded = rounding["error_units"].number()
        fraction = rounding["fraction"].number()
        if abs(fraction - own.fraction) > TOLERANCES["rounding"][1]:
            findings.fail(f"{label}: rounding.fraction is {relative_text(fraction, own.fraction)}")
        expected = error
        if kind_found == "smallest":
            expected = model.capacitance("typical", least, least) / unit - fraction
            if abs(error - expected) > TOLERANCES["rounding"][1]:
                findings.fail(f"{label}: the smallest plate adds {error:+.7f} units, the 1 x 1 um plate less the "
                              f"fraction is {expected:+.7f}")
        if not agrees("rounding", recorded, expected):
            findings.fail(f"{label}: rounding.error_units is {number_text(recorded)}, the drawing is "
                          f"{number_text(expected)} units off, not within {tolerance_text('rounding')}")

    # own drawing
    own_text = drawing_text(own)
    if (own.whole, own.kind) != (whole, kind_found) or (own.trim is None) != (trim is None) or \
            (trim and max(abs(a - b) for a, b in zip(own.trim, trim)) > 1e-9):
        findings.fail(f"{label}: drawn as {drawing_text(drawing)}, own drawing of {number_text(units)} units "
                      f"gives {own_text}")


def drawing_text(drawing):
    text = f"{drawing.whole} whole"
    if drawing.trim:
        text += f" and a {drawing.trim[0]:.3f} x {drawing.trim[1]:.3f} um trimmed unit"
    if drawing.kind:
        text += f", rounding {drawing.kind}"
    return text


def multipliers_text(multipliers):
    return " and ".join(f"group {group} at m = {m}" for group, m in multipliers.items())


def meets_rule_3(kind, noise):
    return noise[SECTION_OUTPUT[kind]]["dynamic_range_db"] >= QUANTISE_RULES["dynamic_range_db"]


def rule_3_text(kind, noise):
    if meets_rule_3(kind, noise):
        return None
    output = SECTION_OUTPUT[kind]
    return f"rule 3 ({output} at {noise[output]['dynamic_range_db']:.3f} dB)"


def rules_broken(kind, normalised, multipliers, group, basis, grid, drawings=None):
    """Rules 1 and 2 of one group that the section breaks with the given multipliers, and
    rule 3 with a noise grid; drawings, where given, are the section's at the multipliers."""
    names = present_groups(kind, normalised)[group]
    broken = []
    name, units = least_capacitor({name: multipliers[group] * normalised[name] for name in names})
    if units < QUANTISE_RULES["least_units"] - UNIT_SLACK:
        broken.append(f"rule 1 ({name} at {units:.4f} units)")
    if drawings is None:
        drawings = draw_section(kind, normalised, multipliers, basis.model, basis.unit_size)
    fewest = fewest_whole_under_trim({name: drawings[name] for name in names})
    if fewest and fewest[1] < QUANTISE_RULES["least_whole_with_trim"]:
        broken.append(f"rule 2 ({fewest[0]} has {fewest[1]} whole units under a trimmed unit)")
    if grid is not None:
        farads = section_farads(normalised, drawings, basis.model, basis.unit_size, "typical")
        low = rule_3_text(kind, section_noise(kind, farads, grid))
        if low:
            broken.append(low)
    return broken


def least_for_noise(kind, normalised, multipliers, group, basis):
    """Least m of one group for rule 3, the other group held, scanned on the coarsest grid
    that converges; None if the group's own m does not reach it."""
    for m in range(1, multipliers[group] + 1):
        trial = dict(multipliers, **{group: m})
        drawings = draw_section(kind, normalised, trial, basis.model, basis.unit_size)
        noise = scanned_noise(kind, section_farads(normalised, drawings, basis.model, basis.unit_size, "typical"))
        if meets_rule_3(kind, noise):
            return m
    return None


def least_alone(kind, normalised, multipliers, group, basis, rule):
    for m in range(1, LARGEST_MULTIPLIER + 1):
        broken = rules_broken(kind, normalised, dict(multipliers, **{group: m}), group, basis, None)
        if not any(text.startswith(rule) for text in broken):
            return m
    raise ValueError(f"no multiplier up to {LARGEST_MULTIPLIER} meets {rule} for group {group}")


def least_faults(label, kind, normalised, multipliers, group, basis, grid):
    """Rules 1 and 2 that one group breaks at its m, or else an m - 1 that meets all three
    rules with the other group held."""
    m = multipliers[group]
    broken = rules_broken(kind, normalised, multipliers, group, basis, None)
    faults = [f"{label}: with group {group} at m = {m} the section breaks {text}" for text in broken]
    if m > 1 and not broken:
        lower = dict(multipliers, **{group: m - 1})
        if not rules_broken(kind, normalised, lower, group, basis, grid):
            held = [f"group {other} at m = {value}" for other, value in multipliers.items() if other != group]
            faults.append(f"{label}, group {group}: m = {m} is not the least, m = {m - 1} meets rules 1, 2 and 3"
                          + (f" with {held[0]}" if held else ""))
    return faults


def wanted_total(kind, normalised, multipliers):
    """The section's total in units before rounding, the sum of m times each normalised
    capacitor: the figure that the tool's choice of multipliers makes least."""
    return sum(multipliers[group] * normalised[name] for group, names in present_groups(kind, normalised).items()
               for name in names)


def meets_rules(kind, normalised, multipliers, basis, grid, unrounded=None):
    """Whether the section drawn at the multipliers meets rules 1, 2 and 3, rule 3 scanned on
    the coarse grid and, within SCAN_MARGIN_DB of the limit or above it, decided on grid.
    With the unrounded powers of each group, a scanned dynamic range more than ROUNDING_DB
    away from theirs stops the check."""
    drawings = draw_section(kind, normalised, multipliers, basis.model, basis.unit_size)
    if any(rules_broken(kind, normalised, multipliers, group, basis, None, drawings) for group in multipliers):
        return False
    farads = section_farads(normalised, drawings, basis.model, basis.unit_size, "typical")
    scanned = scanned_noise(kind, farads)[SECTION_OUTPUT[kind]]["dynamic_range_db"]
    if unrounded is not None:
        expected = dynamic_range(sum(power / multipliers[group] for group, power in unrounded.items()))
        if abs(scanned - expected) > ROUNDING_DB:
            raise ValueError(f"with {multipliers_text(multipliers)} the drawn section's dynamic range is "
                             f"{scanned:.3f} dB and the unrounded one {expected:.3f} dB, more than {ROUNDING_DB} dB "
                             f"apart, so the search for a smaller total cannot skip the pairs it skips")
    if scanned < QUANTISE_RULES["dynamic_range_db"] - SCAN_MARGIN_DB:
        return False
    return meets_rule_3(kind, section_noise(kind, farads, grid))


def unrounded_powers(kind, normalised, basis):
    """Noise power at the section's output from each group with every capacitor at m = 1 and
    unrounded. Scaling a group by m scales the two terms of the charge equations that it
    appears in alike, so with unrounded capacitors its power is exactly this over m."""
    farads = {name: value * basis.unit_farads["typical"] for name, value in normalised.items()}
    shares = scanned_noise(kind, farads)[SECTION_OUTPUT[kind]]["shares"]
    return {group: sum(shares.get(name, 0.0) for name in names)
            for group, names in present_groups(kind, normalised).items()}


def least_total_below(kind, normalised, multipliers, basis, grid):
    """The multipliers of least wanted total that meet rules 1, 2 and 3 with a total below
    that of the given ones, or None. Every multiplier from its rule-1 floor up to the bound
    that the total sets is taken, except where the unrounded noise leaves the dynamic range
    more than PRUNE_DB under the limit; for each choice of the other groups the first group
    is scanned upward and stops at its first m that meets the rules, since a larger m only
    adds to the total."""
    groups = present_groups(kind, normalised)
    sums = {group: sum(normalised[name] for name in names) for group, names in groups.items()}
    limit = wanted_total(kind, normalised, multipliers) - UNIT_SLACK
    floors = {group: least_alone(kind, normalised, multipliers, group, basis, "rule 1") for group in groups}
    unrounded = unrounded_powers(kind, normalised, basis)
    full = QUANTISE_RULES["full_scale_peak_v"]
    allowed = full * full / 2.0 / 10.0 ** ((QUANTISE_RULES["dynamic_range_db"] - PRUNE_DB) / 10.0)
    first, others = list(groups)[0], list(groups)[1:]
    base = floors[first] * sums[first]
    ranges = [range(floors[group], max(floors[group], math.ceil((limit - base) / sums[group]))) for group in others]
    best = None
    for held in itertools.product(*ranges):
        trial = dict(zip(others, held))
        left = allowed - sum(unrounded[group] / trial[group] for group in others)
        if left <= 0.0:
            continue
        held_total = sum(trial[group] * sums[group] for group in others)
        m = max(floors[first], math.ceil(unrounded[first] / left))
        while held_total + m * sums[first] < limit:
            trial[first] = m
            if meets_rules(kind, normalised, trial, basis, grid, unrounded):
                total = held_total + m * sums[first]
                if best is None or total < best[0]:
                    best = (total, {group: trial[group] for group in groups})
                break
            m += 1
    return best and best[1]


def least_total_faults(label, kind, normalised, multipliers, basis, grid):
    better = least_total_below(kind, normalised, multipliers, basis, grid)
    if better is None:
        return []
    return [f"{label}: {multipliers_text(multipliers)} give a total of "
            f"{wanted_total(kind, normalised, multipliers):.4f} units, {multipliers_text(better)} meet rules 1, 2 "
            f"and 3 with {wanted_total(kind, normalised, better):.4f}"]


def check_groups(label, found, kind, normalised, multipliers, drawings, basis, findings):
    """Every group's record; returns whether the groups differ from the section's, or a
    multiplier breaks a rule or can be lowered alone."""
    groups = present_groups(kind, normalised)
    if sorted(found.keys()) != sorted(groups):
        findings.fail(f"{label}: groups holds {', '.join(found.keys())}, the section has groups {', '.join(groups)}")
        return True
    lowered = False
    grid = noise_grid(NOISE_INTERVALS)
    for group, names in groups.items():
        where = f"{label}, group {group}"
        record = found[group]
        m = multipliers[group]
        if record["m"].integer() != m:
            findings.fail(f"{where}: m is {record['m'].value}, multipliers.{group} is {m}")
        listed = [item.text() for item in record["capacitors"].elements()]
        if listed != names:
            findings.fail(f"{where}: capacitors are {' '.join(listed)}, the non-zero ones are {' '.join(names)}")
        units = sum(drawings[name].whole + (1 if drawings[name].trim else 0) for name in names)
        if record["units"].integer() != units:
            findings.fail(f"{where}: units is {record['units'].value}, its capacitors take {units}")

        # rules at m
        smallest = least_capacitor({name: m * normalised[name] for name in names})
        if record["smallest"]["capacitor"].text() != smallest[0] or \
                not agrees("normalised", record["smallest"]["units"].number(), smallest[1]):
            findings.fail(f"{where}: smallest is {record['smallest']['capacitor'].value} at "
                          f"{number_text(record['smallest']['units'].value)} units, own {smallest[0]} at "
                          f"{number_text(smallest[1])}")
        fewest = fewest_whole_under_trim({name: drawings[name] for name in names})
        recorded = record["least_whole_with_trim"]
        recorded = None if recorded.null else (recorded["capacitor"].text(), recorded["whole"].integer())
        if recorded != fewest:
            findings.fail(f"{where}: least_whole_with_trim is {trimmed_text(recorded)}, own {trimmed_text(fewest)}")

        # m meets the rules and m - 1 does not
        for message in least_faults(label, kind, normalised, multipliers, group, basis, grid):
            findings.fail(message)
            lowered = True

        # least multipliers of each rule
        least = record["least_m"]
        own = {"smallest": least_alone(kind, normalised, multipliers, group, basis, "rule 1"),
               "trimmed": least_alone(kind, normalised, multipliers, group, basis, "rule 2"),
               "noise": least_for_noise(kind, normalised, multipliers, group, basis)}
        if sorted(least.keys()) != sorted(own):
            findings.fail(f"{where}: least_m holds {', '.join(least.keys())}, not {', '.join(own)}")
        for name, value in own.items():
            if least[name].integer() != value:
                findings.fail(f"{where}: least_m.{name} is {least[name].value}, own "
                              f"{value if value else f'not reached by m = {m}'}")
        reasons = [reason for reason in ("smallest", "trimmed", "noise") if own[reason] == m]
        listed = [item.text() for item in record["set_by"].elements()]
        if listed != reasons:
            findings.fail(f"{where}: set_by is {' '.join(listed) or 'empty'}, own {' '.join(reasons) or 'none'}")
    return lowered


def trimmed_text(fewest):
    return f"{fewest[0]} with {fewest[1]} whole units" if fewest else "none"


def check_noise(label, found, kind, noise, findings):
    if sorted(found.keys()) != sorted(noise):
        findings.fail(f"{label}: noise is given at {', '.join(found.keys())}, the section has {', '.join(noise)}")
        return {}
    differences = {}
    for output, figures in noise.items():
        where = f"{label}, noise at {output}"
        record = found[output]
        sets = record["sets_multiplier"].boolean()
        if sets != (output == SECTION_OUTPUT[kind]):
            findings.fail(f"{where}: sets_multiplier is {json.dumps(sets)}, rule 3 holds {SECTION_OUTPUT[kind]} alone")
        rms = 1e6 * math.sqrt(figures["power"])
        value = record["rms_uv"].number()
        if value <= 0:
            findings.fail(f"{where}: rms_uv is {number_text(value)}")
            continue
        rms_db = 20.0 * math.log10(value / rms)
        range_db = record["dynamic_range_db"].number() - figures["dynamic_range_db"]
        differences[output] = (rms_db, range_db)
        if not agrees("noise", rms_db, 0.0):
            findings.fail(f"{where}: rms_uv is {number_text(value)}, own {number_text(rms)}, "
                          f"{rms_db:+.4f} dB apart, not within {tolerance_text('noise')} dB")
        if not agrees("noise", range_db, 0.0):
            findings.fail(f"{where}: dynamic_range_db is {number_text(record['dynamic_range_db'].value)}, own "
                          f"{number_text(figures['dynamic_range_db'])}, {range_db:+.4f} dB apart, "
                          f"not within {tolerance_text('noise')} dB")
        shares = record["shares_uv"]
        if sorted(shares.keys()) != sorted(figures["shares"]):
            findings.fail(f"{where}: shares_uv names {', '.join(shares.keys())}, the switched capacitors are "
                          f"{', '.join(figures['shares'])}")
            continue
        for name, power in figures["shares"].items():
            share = shares[name].number()
            own = 1e6 * math.sqrt(power)
            if share <= 0 or not agrees("noise", 20.0 * math.log10(share / own), 0.0):
                findings.fail(f"{where}: shares_uv.{name} is {number_text(share)}, own {number_text(own)}, "
                              f"not within {tolerance_text('noise')} dB")
    return differences


def shift_of(design, value):
    if design == 0:
        return value - design, None
    return value - design, 100.0 * (value / design - 1.0)


def check_figure(where, record, name, value, design, findings):
    tolerance = "quality" if name == "pole_q" else "frequency"
    found = record["value"].number()
    if not agrees(tolerance, found, value):
        findings.fail(f"{where}.value is {relative_text(found, value)}, not within {tolerance_text(tolerance)}")
    shift_abs, shift_pct = shift_of(design, value)
    scale = abs(design) if name == "pole_q" else 1.0
    found_abs = record["shift_abs"].number()
    if abs(found_abs - shift_abs) > TOLERANCES[tolerance][1] * scale:
        findings.fail(f"{where}.shift_abs is {relative_text(found_abs, shift_abs)}, not within "
                      f"{tolerance_text(tolerance)}")
    pct = record["shift_pct"]
    if shift_pct is None:
        if not pct.null:
            findings.fail(f"{where}.shift_pct is {number_text(pct.number())}, null is expected for a design value of 0")
    elif pct.null:
        findings.fail(f"{where}.shift_pct is null, own {number_text(shift_pct)} %")
    elif not agrees("shift", pct.number(), shift_pct):
        findings.fail(f"{where}.shift_pct is {relative_text(pct.number(), shift_pct)} %, not within "
                      f"{tolerance_text('shift')} %")


def check_response(label, found, kind, normalised, multipliers, farads, findings):
    design = section_roots(kind, normalised)
    record = found["design"]
    if sorted(record.keys()) != sorted(design):
        findings.fail(f"{label}: response.design holds {', '.join(record.keys())}, not {', '.join(design)}")
        return
    for name, value in design.items():
        tolerance = "quality" if name == "pole_q" else "frequency"
        if not agrees(tolerance, record[name].number(), value):
            findings.fail(f"{label}: response.design.{name} is {relative_text(record[name].value, value)}, "
                          f"not within {tolerance_text(tolerance)}")
    rounded = section_roots(kind, rounded_units(kind, normalised, multipliers))
    for family, figures_of in (("drawn", lambda corner: section_roots(kind, farads[corner])),
                               ("rounded", lambda corner: rounded)):
        for corner in CAP_CORNERS:
            figures = figures_of(corner)
            block = found[family][corner]
            if sorted(block.keys()) != sorted(figures):
                findings.fail(f"{label}: response.{family}.{corner} holds {', '.join(block.keys())}")
                continue
            for name, value in figures.items():
                check_figure(f"{label}: response.{family}.{corner}.{name}", block[name], name, value,
                             design[name], findings)


def check_targets(label, found, kind, farads, basis, findings):
    units = {name: value / basis.unit_farads["typical"] for name, value in farads.items()}
    numerators, denominator = section_transfer(kind, units)
    if sorted(found.keys()) != sorted(OUTPUTS[kind]):
        findings.fail(f"{label}: targets are given at {', '.join(found.keys())}, not {', '.join(OUTPUTS[kind])}")
        return
    for output in OUTPUTS[kind]:
        own = response_peak([numerators[output]], [denominator])
        value = found[output].number()
        if not agrees("target", value, own):
            findings.fail(f"{label}: targets.{output} is {relative_text(value, own)}, the peak of the drawn section, "
                          f"not within {tolerance_text('target')}")


def check_next_section(label, found, sizing_next, found_next, basis, findings, grid):
    """The next section that a section names, against the sizing result's and, in a
    quantised result, the file's own; returns its kind and drawn capacitances in fF, or
    None where it cannot be drawn."""
    if sizing_next is None:
        if not found.null:
            findings.fail(f"{label}: next_section is not null, the section is the last of the best assignment")
        return None
    wanted = section_key(sizing_next)
    if found.null:
        findings.fail(f"{label}: next_section is null, {wanted} follows it in the best assignment")
        return None
    where = f"{label}, next_section"
    for key in ("position", "kind", "zero", "pole"):
        value = found[key].integer() if key == "position" else found[key].text()
        if value != sizing_next[key]:
            findings.fail(f"{where}: {key} is {value}, {wanted} of kind {sizing_next['kind']} follows in the best "
                          f"assignment")
            return None

    kind, normalised = sizing_next["kind"], sizing_next["capacitors"]
    groups = present_groups(kind, normalised)
    multipliers_field = found["multipliers"]
    if sorted(multipliers_field.keys()) != sorted(groups):
        findings.fail(f"{where}: multipliers are given for groups {', '.join(multipliers_field.keys())}, "
                      f"{wanted} has groups {', '.join(groups)}")
        return None
    multipliers = {group: multipliers_field[group].integer() for group in groups}
    if any(m < 1 for m in multipliers.values()):
        findings.fail(f"{where}: multipliers {multipliers} must be at least 1")
        return None
    if found_next is not None:
        drawn_at = {group: found_next["multipliers"][group].value for group in found_next["multipliers"].keys()}
        if drawn_at != multipliers:
            findings.fail(f"{where}: multipliers are {multipliers}, {wanted} of this file is drawn at {drawn_at}")

    # least multipliers
    drawings = draw_section(kind, normalised, multipliers, basis.model, basis.unit_size)
    noise = section_noise(kind, section_farads(normalised, drawings, basis.model, basis.unit_size, "typical"), grid)
    low = rule_3_text(kind, noise)
    if low:
        findings.fail(f"{where}: with {multipliers_text(multipliers)} the next section breaks {low}")
    lowered = [message for group in groups
               for message in least_faults(where, kind, normalised, multipliers, group, basis, grid)]
    for message in lowered:
        findings.fail(message)
    if not lowered and not low:
        for message in least_total_faults(where, kind, normalised, multipliers, basis, grid):
            findings.fail(message)

    # input capacitors
    ff = typical_ff(drawings, basis)
    own = input_ff(kind, ff)
    recorded = found["input_ff"]
    if sorted(recorded.keys()) != sorted(own):
        findings.fail(f"{where}: input_ff holds {' '.join(recorded.keys()) or 'nothing'}, the inputs of {wanted} "
                      f"are {' '.join(own) or 'none'}")
    else:
        for name, value in own.items():
            if not agrees("drawn", recorded[name].number(), value):
                findings.fail(f"{where}: input_ff.{name} is {relative_text(recorded[name].value, value)}, "
                              f"not within {tolerance_text('drawn')}")
    return kind, ff


def check_networks(label, found, own, findings):
    if sorted(found.keys()) != sorted(own):
        findings.fail(f"{label}: networks holds op-amps {', '.join(found.keys())}, the section has "
                      f"{', '.join(own)}")
        return
    for opamp, figures in own.items():
        record = found[opamp]
        if sorted(record.keys()) != sorted(("output",) + PHASES):
            findings.fail(f"{label}, op-amp {opamp}: holds {', '.join(record.keys())}, not output, "
                          f"{', '.join(PHASES)}")
        if record["output"].text() != figures["output"]:
            findings.fail(f"{label}, op-amp {opamp}: output is {record['output'].value}, own {figures['output']}")
        for phase in PHASES:
            where = f"{label}, op-amp {opamp}, {phase}"
            block, mine = record[phase], figures[phase]
            if block["role"].text() != mine["role"]:
                findings.fail(f"{where}: role is {block['role'].value}, own {mine['role']}")
            value = block["feedback_factor"].number()
            if not agrees("feedback", value, mine["feedback_factor"]):
                findings.fail(f"{where}: feedback_factor is {relative_text(value, mine['feedback_factor'])}, "
                              f"not within {tolerance_text('feedback')}")
            load = block["load"]
            values = {name: load[name].number() for name in load.keys()}
            if sorted(values) != sorted(mine["load"]):
                findings.fail(f"{where}: load holds {' '.join(values) or 'nothing'}, own "
                              f"{' '.join(mine['load']) or 'nothing'}")
            else:
                for name, reference in mine["load"].items():
                    if not agrees("drawn", values[name], reference):
                        findings.fail(f"{where}: load.{name} is {relative_text(values[name], reference)}, "
                                      f"not within {tolerance_text('drawn')}")
            value = block["load_ff"].number()
            if not agrees("drawn", value, mine["load_ff"]):
                findings.fail(f"{where}: load_ff is {relative_text(value, mine['load_ff'])}, "
                              f"not within {tolerance_text('drawn')}")


def check_sections(pairs, basis, findings):
    """Each (label, found, sizing section, following); returns the noise differences by label."""
    differences = {}
    for label, found, sizing_section, following in pairs:
        try:
            differences[label] = check_quantised_section(label, found, sizing_section, following, basis, findings,
                                                         noise_grid(NOISE_INTERVALS))
        except InputError as error:
            findings.problems.append(str(error))
    return differences


def largest_difference(differences):
    """Label, output and figures of the largest noise difference in dB; the first of equal ones."""
    best = None
    for label, outputs in differences.items():
        for output, figures in outputs.items():
            size = max(abs(value) for value in figures)
            if best is None or size > best[0]:
                best = (size, label, output, figures)
    return best


def difference_text(differences):
    largest = largest_difference(differences)
    if largest is None:
        return "no noise figure compared"
    _, label, output, (rms_db, range_db) = largest
    return f"kT/C within {max(abs(rms_db), abs(range_db)):.2e} dB of own, largest at {label} {output}"


def check_quantised_file(path, description, sizing, kit, unit_row):
    findings = Findings()
    top = load_input(path, "quantised result")
    if top["generator"].text() != "sizing/quantise":
        findings.fail(f"generator is {top['generator'].value}, not sizing/quantise")
    basis = check_basis(top, description, kit, unit_row, findings)
    pairs = []
    for form in FORMS:
        block = top["forms"][form]
        best = sizing["forms"][form]["best"]
        sequence = sequence_text(assignment_sequence(best))
        if block["assignment"].text() != sequence:
            findings.fail(f"forms.{form}.assignment is {block['assignment'].value}, the sizing result's best is {sequence}")
        sections = block["sections"].elements()
        if len(sections) != len(best["sections"]):
            findings.fail(f"forms.{form}.sections holds {len(sections)} sections, the best assignment "
                          f"{len(best['sections'])}")
            continue
        following = list(zip(best["sections"][1:], sections[1:])) + [(None, None)]
        pairs.extend((f"form {form}, {section_key(own)}", found, own, after)
                     for found, own, after in zip(sections, best["sections"], following))
        units = sum(found["area"]["units"].number() for found in sections)
        if block["units"].number() != units:
            findings.fail(f"forms.{form}.units is {number_text(block['units'].value)}, its sections take "
                          f"{number_text(units)}")
        generic = top["generic"][form]
        own = sizing["forms"][form]["generic"]
        if generic["assignment"].text() != own["assignment"] or \
                not agrees("echo", generic["total"].number(), own["total"]) or \
                not agrees("echo", generic["ratio_to_minimum"].number(), own["ratio_to_minimum"]):
            findings.fail(f"generic.{form} is not the sizing result's forms.{form}.generic")
    differences = check_sections(pairs, basis, findings)
    return findings, f"{len(pairs)} sections, {difference_text(differences)}"


def check_table_file(path, description, sizing, kit, unit_row):
    findings = Findings()
    top = load_input(path, "section table")
    if not top["generator"].text().startswith("sizing/quantise"):
        findings.fail(f"generator is {top['generator'].value}, not sizing/quantise")
    form = top["form"].text()
    if form not in FORMS:
        top["form"].refuse("is neither A nor B")
    basis = check_basis(top, description, kit, unit_row, findings)
    found = top["section"]
    pair = (found["zero"].text(), found["pole"].text())
    sections = sizing["forms"][form]["best"]["sections"]
    index = next((index for index, section in enumerate(sections)
                  if (section["zero"], section["pole"]) == pair), None)
    if index is None:
        findings.fail(f"section {pair[0]}/{pair[1]} is not in the sizing result's best assignment of form {form}")
        return findings, "no section"
    own = sections[index]
    sizing_next = sections[index + 1] if index + 1 < len(sections) else None
    label = f"form {form}, {section_key(own)}"
    differences = check_sections([(label, found, own, (sizing_next, None))], basis, findings)
    figures = "; ".join(f"{output} rms {rms_db:+.2e} dB, dynamic range {range_db:+.2e} dB"
                        for output, (rms_db, range_db) in differences.get(label, {}).items())
    return findings, f"{label}, kT/C against own: {figures or 'not compared'}"


# command line

def parse_arguments(arguments):
    parser = argparse.ArgumentParser(prog="check_sizing.py", description="Checks a sizing result, its quantised "
                                     "results and section tables against the checker's own figures.")
    parser.add_argument("description", metavar="FILTER")
    parser.add_argument("result", metavar="SIZING_JSON")
    parser.add_argument("--quantised", metavar="QUANT_JSON", action="append", default=[])
    parser.add_argument("--table", metavar="TABLE_JSON", action="append", default=[])
    parser.add_argument("--library", metavar="CELL_TABLE", default=str(CELL_TABLE))
    return parser.parse_args(arguments)


def run(label, work):
    """Exit code of one piece of work and the lines it prints."""
    try:
        return work()
    except InputError as error:
        return 2, [f"{label}{error}"]
    except CheckFailure as error:
        return 1, [f"{label}{error}"]
    except Exception as error:
        return 3, [f"{label}checker error, {type(error).__name__}: {error}"]


def main(argv):
    try:
        options = parse_arguments(argv[1:])
    except SystemExit as error:
        return error.code
    name = os.path.splitext(os.path.basename(options.description))[0]
    prefix = f"check-sizing: {name}: "
    try:
        description = parse_description(options.description)
    except InputError as error:
        print(f"{prefix}{error}")
        return 2

    state = {}

    def sizing_work():
        raw = load_result(options.result)
        state["raw"] = raw
        summary = check(description, raw)
        return 0, [f"{prefix}pass ({summary})"]

    def in_result(message):
        return message if options.result in message else f"{options.result}: {message}"

    code, lines = run(prefix, sizing_work)
    if code:
        lines = [prefix + in_result(line[len(prefix):]) for line in lines]
    codes = [code]
    print("\n".join(lines))

    extra = [(path, check_quantised_file) for path in options.quantised] + \
            [(path, check_table_file) for path in options.table]
    if not extra:
        return code

    def basis_work():
        if "raw" not in state:
            raise InputError(f"the sizing result {options.result} cannot be read, so nothing can be held against it")
        state["sizing"] = read_result(state["raw"])
        state["kit"] = read_kit_model(os.environ.get("PDK_ROOT", ""))
        state["unit"] = read_unit_row(options.library)
        return 0, []

    basis_code, basis_lines = run("", basis_work)
    for path, checker in extra:
        label = f"{prefix}{path}: "
        if basis_code:
            codes.append(basis_code)
            print("\n".join(label + line for line in basis_lines))
            continue

        def file_work():
            findings, summary = checker(path, description, state["sizing"], state["kit"], state["unit"])
            lines = findings.messages + findings.problems
            if findings.problems:
                return 2, lines
            if findings.messages:
                return 1, lines
            return 0, [f"pass ({summary})"]

        code, lines = run("", file_work)
        codes.append(code)
        print("\n".join(label + line.removeprefix(f"{path}: ") for line in lines))
    return max(codes)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
