import copy
import json
import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import check_sizing  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CHECKER = ROOT / "checker" / "check_sizing.py"
CASES = ROOT / "tests" / "cases"
LPF5 = CASES / "lpf5.filter"


# comparisons at their tolerances

@pytest.mark.parametrize("figure", sorted(check_sizing.TOLERANCES))
@pytest.mark.parametrize("sign", (1.0, -1.0))
def test_tolerance_boundary(figure, sign):
    mode, tolerance = check_sizing.TOLERANCES[figure]
    reference = 2.5
    step = tolerance * (abs(reference) if mode == "relative" else 1.0)
    assert check_sizing.agrees(figure, reference + sign * 0.99 * step, reference)
    assert not check_sizing.agrees(figure, reference + sign * 1.01 * step, reference)


def test_tolerances_as_specified():
    expected = {"transfer": ("absolute", 1e-6), "peak": ("absolute", 1e-6), "scale": ("relative", 1e-6),
                "target": ("relative", 1e-6), "minimum": ("relative", 1e-6), "sum": ("relative", 1e-9),
                "unit": ("absolute", 1e-9)}
    for figure, tolerance in expected.items():
        assert check_sizing.TOLERANCES[figure] == tolerance


def test_nan_never_agrees():
    assert not check_sizing.agrees("peak", math.nan, 1.0)
    assert not check_sizing.agrees("minimum", 1.0, math.nan)


def test_count_within_band():
    minimum = 100.0
    totals = [minimum, 105.0 * (1 - 0.5e-6), 105.0 * (1 + 0.5e-6), 105.0 * (1 + 2e-6)]
    assert check_sizing.count_within(totals, minimum) == (1, 3)


# pickers

@pytest.mark.parametrize("totals, index", (([3.0, 1.0, 2.0], 1), ([1.0, 3.0, 2.0], 0), ([2.0, 3.0, 1.0], 2)))
def test_best_two(totals, index):
    assert check_sizing.best_two(totals) == (index, 1.0, 2.0)


def two_lobes(first, second):
    """The lobe at 1 rad sits on a grid point, the one at 2 rad halfway between two."""
    step = math.pi / (check_sizing.GRID_POINTS - 1)
    on_grid = round(1.0 / step) * step
    off_grid = (round(2.0 / step) + 0.5) * step
    width = 1.2 * step

    def function(w):
        return first * np.exp(-((w - on_grid) / width) ** 2) + second * np.exp(-((w - off_grid) / width) ** 2)
    return function, on_grid, off_grid


@pytest.mark.parametrize("first, second", ((1.0, 1.01), (1.01, 1.0)))
def test_peak_of_two_lobes(first, second):
    function, on_grid, off_grid = two_lobes(first, second)
    value, where = check_sizing.refine_peak(function)
    assert value == pytest.approx(max(first, second), rel=1e-12)
    assert where == pytest.approx(off_grid if second > first else on_grid, abs=1e-9)


def test_peak_of_two_lobes_off_grid_wins():
    # the grid alone would pick the lobe on its own point
    function, on_grid, _ = two_lobes(1.0, 1.001)
    grid = function(check_sizing.GRID_W)
    assert check_sizing.GRID_W[np.argmax(grid)] == pytest.approx(on_grid, abs=1e-12)
    assert check_sizing.refine_peak(function)[0] == pytest.approx(1.001, rel=1e-12)


def test_peak_of_resonator():
    radius, angle = 0.989, math.radians(39.2)
    value = check_sizing.response_peak([(1.0, 0.0, 0.0)],
                                       [(1.0, -2.0 * radius * math.cos(angle), radius ** 2)])
    assert value == pytest.approx(1.0 / ((1.0 - radius ** 2) * math.sin(angle)), rel=1e-9)


def test_peak_at_band_edges():
    assert check_sizing.response_peak([(1.0, 1.0, 0.0)], [(1.0, 0.0, 0.0)]) == pytest.approx(2.0, rel=1e-15)
    assert check_sizing.response_peak([(1.0, -1.0, 0.0)], [(1.0, 0.0, 0.0)]) == pytest.approx(2.0, rel=1e-15)


# own model

def test_table_1_gives_the_transfer_function():
    zero, pole = check_sizing.Zero("N2", 79.7), check_sizing.Pole("D5", 0.989, 39.2)
    cos_zero, cos_pole = math.cos(math.radians(79.7)), math.cos(math.radians(39.2))
    for form in check_sizing.FORMS:
        numerators, denominator = check_sizing.biquad_transfer(check_sizing.unscaled_biquad(form, zero, pole))
        monic = np.array(denominator) / denominator[0]
        assert monic == pytest.approx([1.0, -2 * 0.989 * cos_pole, 0.989 ** 2], abs=1e-14)
        assert np.array(numerators["vout"]) / denominator[0] == pytest.approx([-1.0, 2 * cos_zero, -1.0], abs=1e-13)


def test_rule_and_counts_without_first_order():
    description = check_sizing.parse_description(str(CASES / "checker_no_first.filter"))
    rule = check_sizing.derive_rule(description)
    assert (rule.highest_q, rule.second_q) == ("D3", "D2")
    assert rule.early_zeros == ["N3"] and rule.early_poles == ["D1"]
    assert len(check_sizing.exhaustive_assignments(description)) == 36
    assert len(check_sizing.constrained_assignments(description, rule)) == 2


def test_rule_of_lpf9n():
    description = check_sizing.parse_description(str(ROOT / "tests" / "fixtures" / "lpf9n.filter"))
    rule = check_sizing.derive_rule(description)
    assert (rule.highest_q, rule.second_q) == ("D5", "D4")
    assert sorted(rule.early_zeros) == ["N4", "N5"]
    assert sorted(rule.early_poles) == ["D2", "D3"]
    assert len(check_sizing.exhaustive_assignments(description)) == 2880
    assert len(check_sizing.constrained_assignments(description, rule)) == 40


@pytest.mark.parametrize("case, words", (("checker_pole_outside.filter", "radius of D2"),
                                         ("checker_unpaired.filter", "3 zeros but 2 poles")))
def test_description_refused(case, words):
    with pytest.raises(check_sizing.InputError, match=words):
        check_sizing.parse_description(str(CASES / case))


# whole program

def run_checker(description, result):
    process = subprocess.run([sys.executable, str(CHECKER), str(description), str(result)],
                             capture_output=True, text=True, timeout=120)
    return process.returncode, process.stdout + process.stderr


def run_tool(*command):
    """One of the sizing tools run with tclsh from the project's root; it must exit 0."""
    process = subprocess.run(["tclsh", *command], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert process.returncode == 0, f"{' '.join(command)} failed:\n{process.stdout}\n{process.stderr}"


@pytest.fixture(scope="session")
def sizing_path(tmp_path_factory):
    directory = tmp_path_factory.mktemp("sizing")
    run_tool("sizing/size", "tests/cases/lpf5.filter", str(directory))
    path = directory / "lpf5.json"
    assert path.is_file(), f"sizing/size wrote no {path}"
    return path


@pytest.fixture(scope="session")
def tool_result(sizing_path):
    return json.loads(sizing_path.read_text())


@pytest.fixture
def planted(tool_result, tmp_path, capsys):
    def check(change):
        result = copy.deepcopy(tool_result)
        change(result)
        path = tmp_path / "lpf5.json"
        path.write_text(json.dumps(result))
        code = check_sizing.main(["check_sizing.py", str(LPF5), str(path)])
        return code, capsys.readouterr().out
    return check


def first_biquad(result, form="A", key="best"):
    return next(section for section in result["forms"][form][key]["sections"] if section["kind"] == "biquad")


def test_tool_result_passes(tool_result, tmp_path):
    path = tmp_path / "lpf5.json"
    path.write_text(json.dumps(tool_result))
    code, output = run_checker(LPF5, path)
    assert code == 0, output
    assert output.startswith("check-sizing: lpf5: pass (")


def test_capacitor_changed(planted):
    def change(result):
        first_biquad(result)["capacitors"]["C11"] *= 1 + 1e-3
    code, output = planted(change)
    assert code == 1
    assert "form A, best, section" in output and "monic denominator of H has" in output


def test_scale_factor_changed(planted):
    def change(result):
        first_biquad(result, "B", "constrained_best")["scale"]["k2"] *= 1 + 1e-4
    code, output = planted(change)
    assert code == 1
    assert "form B, constrained_best, section" in output and "scale factor k2 is" in output


def test_minimum_changed(planted):
    def change(result):
        result["forms"]["A"]["exhaustive"]["minimum"] *= 1 + 2e-6
    code, output = planted(change)
    assert code == 1
    assert "form A: exhaustive minimum is" in output and "not within 1e-6 relative" in output


def test_minimum_and_scale_just_inside(planted):
    def change(result):
        result["forms"]["A"]["exhaustive"]["minimum"] *= 1 + 0.5e-6
        first_biquad(result)["scale"]["k1"] *= 1 - 0.5e-6
    code, output = planted(change)
    assert code == 0, output


def test_best_order_swapped(planted):
    def change(result):
        sections = result["forms"]["A"]["best"]["sections"]
        sections[0], sections[1] = sections[1], sections[0]
        sections[0]["position"], sections[1]["position"] = 1, 2
    code, output = planted(change)
    assert code == 1
    assert "form A, best, section 1 (" in output and "from the filter input is" in output
    assert "not 1 within 1e-6" in output


def test_best_replaced_by_second_best(planted):
    description = check_sizing.parse_description(str(LPF5))
    assignments = check_sizing.exhaustive_assignments(description)
    totals = check_sizing.Search(description).assignment_totals("A", assignments)
    second = assignments[int(np.argsort(totals)[1])]
    sections = check_sizing.size_sequence(description, "A", second)

    def change(result):
        result["forms"]["A"]["best"] = {"total": sum(section["total"] for section in sections),
                                        "sections": sections}
    code, output = planted(change)
    assert code == 1
    assert "form A: best is " in output and "brute force gives" in output


def test_constrained_count_changed(planted):
    def change(result):
        result["forms"]["B"]["constrained"]["assignments"] += 1
    code, output = planted(change)
    assert code == 1
    assert "form B: constrained count is" in output


# unusable inputs

def test_missing_result(tmp_path):
    code, output = run_checker(LPF5, tmp_path / "absent.json")
    assert code != 0 and "cannot read the result" in output


def test_missing_description(tool_result, tmp_path):
    path = tmp_path / "lpf5.json"
    path.write_text(json.dumps(tool_result))
    code, output = run_checker(tmp_path / "absent.filter", path)
    assert code != 0 and "cannot read the description" in output


def test_truncated_result(tool_result, tmp_path):
    path = tmp_path / "lpf5.json"
    text = json.dumps(tool_result)
    path.write_text(text[: len(text) // 2])
    code, output = run_checker(LPF5, path)
    assert code != 0 and "is not valid JSON" in output


def test_missing_key(tool_result, tmp_path):
    result = copy.deepcopy(tool_result)
    del result["forms"]["B"]["best"]["sections"][0]["targets"]
    path = tmp_path / "lpf5.json"
    path.write_text(json.dumps(result))
    code, output = run_checker(LPF5, path)
    assert code != 0 and "forms.B.best.sections[0].targets is missing" in output


def test_nan_in_result(tool_result, tmp_path):
    result = copy.deepcopy(tool_result)
    result["forms"]["A"]["constrained_best"]["sections"][0]["total"] = math.nan
    path = tmp_path / "lpf5.json"
    path.write_text(json.dumps(result))
    code, output = run_checker(LPF5, path)
    assert code != 0 and "NaN" in output and "pass" not in output


def test_listed_total_changed(planted):
    def change(result):
        result["forms"]["A"]["listed"]["total"] *= 1.0 + 2e-6
    code, output = planted(change)
    assert code == 1 and "form A, listed: total is" in output, output


def test_listed_assignment_dropped(planted):
    code, output = planted(lambda result: result["forms"]["A"].pop("listed"))
    assert code == 1 and "lacks a listed assignment" in output, output


def test_listed_assignment_refused():
    with pytest.raises(check_sizing.InputError, match="every zero and pole once"):
        check_sizing.listed_sequence(check_sizing.parse_description(str(LPF5)), ["N2/D2", "N1/D1"], "here")


# generic baseline

def test_generic_total_changed(planted):
    def change(result):
        result["forms"]["A"]["generic"]["total"] *= 1.0 + 2e-6
    code, output = planted(change)
    assert code == 1 and "form A: generic.total is" in output, output


def test_generic_assignment_changed(planted):
    def change(result):
        generic = result["forms"]["B"]["generic"]
        generic["assignment"] = " ".join(reversed(generic["assignment"].split()))
    code, output = planted(change)
    assert code == 1 and "form B: generic.assignment is" in output, output


def generic_case(tmp_path, zeros):
    lines = ["fs 1e6"] + [f"zero {name} {angle}" for name, angle in zeros] + \
            ["zero N9 180.0", "pole D1 0.95 40.0", "pole D2 0.90 20.0", "pole D9 0.92 0.0", "first N9 D9"]
    path = tmp_path / "generic.filter"
    path.write_text("\n".join(lines) + "\n")
    return check_sizing.parse_description(str(path))


@pytest.mark.parametrize("zeros", ((("N1", 45.0), ("N2", 90.0)), (("N2", 90.0), ("N1", 45.0))))
def test_generic_takes_nearest_zero_and_orders_by_radius(tmp_path, zeros):
    description = generic_case(tmp_path, zeros)
    assert check_sizing.generic_sequence(description) == (("N2", "D2"), ("N9", "D9"), ("N1", "D1"))


# quantised results

@pytest.fixture(scope="session")
def quantised(sizing_path):
    """The quantised lpf5, the table of the last biquad of its form A and the table of its
    first biquad that another section follows."""
    directory = sizing_path.parent
    result = json.loads(sizing_path.read_text())
    sections = result["forms"]["A"]["best"]["sections"]
    last = [section for section in sections if section["kind"] == "biquad"][-1]
    middle = next(section for section in sections[:-1] if section["kind"] == "biquad")
    table, middle_table = directory / "table.json", directory / "middle.json"
    run_tool("sizing/quantise", str(sizing_path), str(directory))
    for section, path in ((last, table), (middle, middle_table)):
        run_tool("sizing/quantise", "--section", f"A:{section['zero']}/{section['pole']}", str(sizing_path), str(path))
    return {"result": directory / "lpf5.quantised.json", "table": table, "section": last,
            "middle_table": middle_table, "middle": middle, "next": sections[middle["position"]]}


@pytest.fixture(scope="session")
def held(tool_result):
    description = check_sizing.parse_description(str(LPF5))
    return (description, check_sizing.read_result(tool_result),
            check_sizing.read_kit_model(os.environ.get("PDK_ROOT", "")),
            check_sizing.read_unit_row(check_sizing.CELL_TABLE))


@pytest.fixture
def planted_table(quantised, held, tmp_path):
    def check(change, which="table"):
        table = json.loads(quantised[which].read_text())
        change(table["section"])
        path = tmp_path / "table.json"
        path.write_text(json.dumps(table))
        findings, _ = check_sizing.check_table_file(str(path), *held)
        return "\n".join(findings.messages + findings.problems)
    return check


def label_of(quantised, which="section"):
    section = quantised[which]
    return f"form A, section {section['position']} ({section['zero']}/{section['pole']})"


def trimmed_capacitor(section):
    return next(name for name, item in section["capacitors"].items() if item["trim"])


def test_quantised_results_pass(sizing_path, quantised):
    process = subprocess.run([sys.executable, str(CHECKER), str(LPF5), str(sizing_path),
                              "--quantised", str(quantised["result"]), "--table", str(quantised["table"])],
                             capture_output=True, text=True, timeout=120)
    output = process.stdout + process.stderr
    assert process.returncode == 0, output
    assert f"{quantised['result']}: pass (6 sections, kT/C within" in output
    assert f"{quantised['table']}: pass ({label_of(quantised)}" in output


def test_table_passes_unchanged(planted_table):
    assert planted_table(lambda section: None) == ""


def test_whole_unit_added(planted_table, quantised):
    name = trimmed_capacitor(json.loads(quantised["table"].read_text())["section"])

    def change(section):
        section["capacitors"][name]["whole"] += 1
    output = planted_table(change)
    assert f"{label_of(quantised)}, {name}: drawn.typical.ff is" in output
    assert f"{label_of(quantised)}, {name}: drawn as" in output


def test_trim_off_grid(planted_table, quantised):
    name = trimmed_capacitor(json.loads(quantised["table"].read_text())["section"])

    def change(section):
        section["capacitors"][name]["trim"]["w_um"] += 0.002
    output = planted_table(change)
    assert f"{name}: trim.w_um" in output and "is off the 0.005 um grid" in output


def test_trim_under_least_side(planted_table, quantised):
    name = trimmed_capacitor(json.loads(quantised["table"].read_text())["section"])

    def change(section):
        section["capacitors"][name]["trim"]["l_um"] = 0.995
    assert "trim.l_um 0.995 is under the least side 1.0 um" in planted_table(change)


@pytest.mark.parametrize("figure", ("dynamic_range_db", "rms_uv"))
@pytest.mark.parametrize("step_db, fails", ((0.2, True), (-0.2, True), (0.05, False), (-0.05, False)))
def test_noise_figure_moved(planted_table, figure, step_db, fails):
    def change(section):
        record = section["noise"]["v1"]
        if figure == "rms_uv":
            record[figure] *= 10.0 ** (step_db / 20.0)
        else:
            record[figure] += step_db
    output = planted_table(change)
    if fails:
        assert f"noise at v1: {figure} is" in output and "not within 0.1 dB" in output
    else:
        assert output == ""


def test_pole_shift_changed(planted_table, quantised):
    def change(section):
        section["response"]["drawn"]["high"]["pole_f"]["shift_pct"] += 2e-6
    output = planted_table(change)
    assert f"{label_of(quantised)}: response.drawn.high.pole_f.shift_pct is" in output


def test_rounded_response_changed(planted_table):
    def change(section):
        section["response"]["rounded"]["low"]["pole_q"]["value"] *= 1.0 + 2e-6
    assert "response.rounded.low.pole_q.value is" in planted_table(change)


def test_target_changed(planted_table):
    def change(section):
        section["targets"]["v1"] *= 1.0 + 2e-6
    assert "targets.v1 is" in planted_table(change)


def basis_of(kit, unit_size):
    return check_sizing.Basis(kit, unit_size, {corner: kit.capacitance(corner, *unit_size)
                                               for corner in check_sizing.CAP_CORNERS})


def response_record(value, design):
    shift_abs, shift_pct = check_sizing.shift_of(design, value)
    return {"value": value, "shift_abs": shift_abs, "shift_pct": shift_pct}


def rewrite_networks(section, drawings, basis):
    following = section["next_section"]
    if following is not None:
        following = (following["kind"], following["input_ff"])
    section["networks"] = check_sizing.section_networks(section["kind"], check_sizing.typical_ff(drawings, basis),
                                                        following)


def redraw(section, normalised, group, m, kit, unit_size):
    """The section with one group's multiplier set to m, every figure drawn again with the
    checker's own code and written as the tool would write it."""
    kind = section["kind"]
    basis = basis_of(kit, unit_size)
    unit = basis.unit_farads
    multipliers = {key: int(value) for key, value in section["multipliers"].items()}
    multipliers[group] = m
    section["multipliers"] = dict(multipliers)
    drawings = check_sizing.draw_section(kind, normalised, multipliers, kit, unit_size)

    # capacitors
    for name, drawing in drawings.items():
        item = section["capacitors"][name]
        item["units"] = multipliers[check_sizing.group_of(kind, name)] * normalised[name]
        item["whole"] = drawing.whole
        item["trim"] = None
        if drawing.trim:
            item["trim"] = {"w_um": drawing.trim[0], "l_um": drawing.trim[1],
                            "units": kit.capacitance("typical", *drawing.trim) / unit["typical"]}
        drawn = {corner: check_sizing.drawn_farads(drawing, kit, unit_size, corner) for corner in unit}
        item["drawn"] = {corner: {"ff": 1e15 * drawn[corner], "units": drawn[corner] / unit[corner]}
                         for corner in unit}
        item["rounding"] = None
        if drawing.kind:
            item["rounding"] = {"kind": drawing.kind, "fraction": drawing.fraction,
                                "error_units": drawn["typical"] / unit["typical"] - item["units"]}
    farads = {corner: check_sizing.section_farads(normalised, drawings, kit, unit_size, corner) for corner in unit}

    # groups
    for number, names in check_sizing.present_groups(kind, normalised).items():
        record = section["groups"][number]
        own = multipliers[number]
        smallest = check_sizing.least_capacitor({name: own * normalised[name] for name in names})
        fewest = check_sizing.fewest_whole_under_trim({name: drawings[name] for name in names})
        least = {"smallest": check_sizing.least_alone(kind, normalised, multipliers, number, basis, "rule 1"),
                 "trimmed": check_sizing.least_alone(kind, normalised, multipliers, number, basis, "rule 2"),
                 "noise": check_sizing.least_for_noise(kind, normalised, multipliers, number, basis)}
        # the tool writes no table where a group's own m misses rule 3, so the old figure stays
        if least["noise"] is None:
            least["noise"] = record["least_m"]["noise"]
        record.update({"m": own, "least_m": least,
                       "set_by": [reason for reason, value in least.items() if value == own],
                       "smallest": {"capacitor": smallest[0], "units": smallest[1]},
                       "least_whole_with_trim": fewest and {"capacitor": fewest[0], "whole": fewest[1]},
                       "units": sum(drawings[name].whole + (1 if drawings[name].trim else 0) for name in names)})

    # noise
    noise = check_sizing.section_noise(kind, farads["typical"], check_sizing.noise_grid(check_sizing.NOISE_INTERVALS))
    for output, figures in noise.items():
        section["noise"][output] = {"rms_uv": 1e6 * math.sqrt(figures["power"]),
                                    "dynamic_range_db": figures["dynamic_range_db"],
                                    "shares_uv": {name: 1e6 * math.sqrt(power)
                                                  for name, power in figures["shares"].items()},
                                    "sets_multiplier": output == check_sizing.SECTION_OUTPUT[kind]}

    # response, targets, area and networks
    design = check_sizing.section_roots(kind, normalised)
    rounded = check_sizing.section_roots(kind, check_sizing.rounded_units(kind, normalised, multipliers))
    for corner in unit:
        for family, figures in (("drawn", check_sizing.section_roots(kind, farads[corner])), ("rounded", rounded)):
            section["response"][family][corner] = {name: response_record(value, design[name])
                                                   for name, value in figures.items()}
    numerators, denominator = check_sizing.section_transfer(
        kind, {name: value / unit["typical"] for name, value in farads["typical"].items()})
    section["targets"] = {output: check_sizing.response_peak([numerators[output]], [denominator])
                          for output in check_sizing.OUTPUTS[kind]}
    section["area"]["units"] = sum(drawing.whole + (1 if drawing.trim else 0) for drawing in drawings.values())
    rewrite_networks(section, drawings, basis)


def redraw_next(section, normalised, following, multipliers, kit, unit_size):
    """The next section that a section names drawn again at the given multipliers, with the
    section's output loads to match."""
    basis = basis_of(kit, unit_size)
    kind = following["kind"]
    drawings = check_sizing.draw_section(kind, following["capacitors"], multipliers, kit, unit_size)
    section["next_section"]["multipliers"] = dict(multipliers)
    section["next_section"]["input_ff"] = check_sizing.input_ff(kind, check_sizing.typical_ff(drawings, basis))
    own = {key: int(value) for key, value in section["multipliers"].items()}
    rewrite_networks(section, check_sizing.draw_section(section["kind"], normalised, own, kit, unit_size), basis)


@pytest.mark.parametrize("group", ("1", "2"))
def test_multiplier_lowered_breaks_a_rule(planted_table, quantised, held, group):
    table = json.loads(quantised["table"].read_text())
    m = table["section"]["multipliers"][group]
    output = planted_table(lambda section: redraw(section, quantised["section"]["capacitors"], group, m - 1,
                                                  held[2], held[3]))
    assert any(line.startswith(f"{label_of(quantised)}: with ") and f"group {group} at m = {m - 1}" in line
               and "the section breaks rule" in line for line in output.splitlines()), output


def test_multiplier_raised_is_not_least(planted_table, quantised, held):
    table = json.loads(quantised["table"].read_text())
    m = table["section"]["multipliers"]["1"]
    output = planted_table(lambda section: redraw(section, quantised["section"]["capacitors"], "1", m + 1,
                                                  held[2], held[3]))
    assert f"group 1: m = {m + 1} is not the least, m = {m} meets rules 1, 2 and 3" in output, output


def test_redrawn_at_own_multipliers_passes(planted_table, quantised, held):
    table = json.loads(quantised["table"].read_text())
    m = table["section"]["multipliers"]["2"]
    assert planted_table(lambda section: redraw(section, quantised["section"]["capacitors"], "2", m,
                                                held[2], held[3])) == ""


# the pair of least total

SHARP = CASES / "lpf5_sharp.filter"


@pytest.fixture(scope="session")
def sharp(tmp_path_factory):
    """lpf5_sharp sized, with the table of the last biquad of each form and what the
    checker needs to read them."""
    directory = tmp_path_factory.mktemp("sharp")
    path = directory / "lpf5_sharp.json"
    tables = {form: directory / f"form_{form}.json" for form in ("A", "B")}
    run_tool("sizing/size", str(SHARP), str(directory))
    result = json.loads(path.read_text())
    sections = {form: result["forms"][form]["best"]["sections"][-1] for form in tables}
    for form, table in tables.items():
        section = sections[form]
        run_tool("sizing/quantise", "--section", f"{form}:{section['zero']}/{section['pole']}", str(path), str(table))
    held = (check_sizing.parse_description(str(SHARP)), check_sizing.read_result(result),
            check_sizing.read_kit_model(os.environ.get("PDK_ROOT", "")),
            check_sizing.read_unit_row(check_sizing.CELL_TABLE))
    return {"tables": tables, "sections": sections, "held": held}


def sharp_table(sharp, form, tmp_path, change=None):
    table = json.loads(sharp["tables"][form].read_text())
    if change:
        change(table["section"])
    path = tmp_path / "table.json"
    path.write_text(json.dumps(table))
    findings, _ = check_sizing.check_table_file(str(path), *sharp["held"])
    return table["section"], findings.messages + findings.problems


def other_pair(sharp, form, multipliers):
    """A pair other than the tool's, with neither multiplier able to be lowered alone: for
    each m2 from 4 to 12 the least m1 under 200, kept where m2 - 1 then breaks a rule."""
    kit, unit_size = sharp["held"][2:]
    basis, grid = basis_of(kit, unit_size), check_sizing.noise_grid(check_sizing.NOISE_INTERVALS)
    normalised = sharp["sections"][form]["capacitors"]
    for m2 in range(4, 13):
        m1 = next((m for m in range(4, 200)
                   if check_sizing.meets_rules("biquad", normalised, {"1": m, "2": m2}, basis, grid)), None)
        pair = {"1": m1, "2": m2}
        if m1 is None or pair == multipliers:
            continue
        if not check_sizing.meets_rules("biquad", normalised, {"1": m1, "2": m2 - 1}, basis, grid):
            return pair
    raise AssertionError(f"form {form}: no other pair up to m2 = 12")


@pytest.mark.parametrize("form", ("A", "B"))
def test_sharp_tables_pass(sharp, form, tmp_path):
    _, messages = sharp_table(sharp, form, tmp_path)
    assert messages == []


@pytest.mark.parametrize("form, sense", (("A", 1), ("B", -1)))
def test_pair_of_larger_total_fails(sharp, form, sense, tmp_path):
    """Form A's other pair has the larger m2 and form B's the smaller, so the least total is
    found on either side of the table's own pair."""
    section = sharp["sections"][form]
    table = json.loads(sharp["tables"][form].read_text())["section"]
    own = {key: int(value) for key, value in table["multipliers"].items()}
    pair = other_pair(sharp, form, own)
    assert (pair["2"] - own["2"]) * sense > 0, (own, pair)
    normalised = section["capacitors"]
    totals = [check_sizing.wanted_total("biquad", normalised, multipliers) for multipliers in (pair, own)]
    assert totals[0] > totals[1]

    def change(found):
        for group in ("1", "2"):
            redraw(found, normalised, group, pair[group], *sharp["held"][2:])
    _, messages = sharp_table(sharp, form, tmp_path, change)
    label = f"form {form}, section {section['position']} ({section['zero']}/{section['pole']})"
    assert messages == [f"{label}: {check_sizing.multipliers_text(pair)} give a total of {totals[0]:.4f} units, "
                        f"{check_sizing.multipliers_text(own)} meet rules 1, 2 and 3 with {totals[1]:.4f}"]


def test_wanted_total_is_the_sum_of_units(sharp):
    """The checker's total against the sum of the units that the tool writes for each
    capacitor, at the tool's own pair."""
    for form, path in sharp["tables"].items():
        table = json.loads(path.read_text())["section"]
        own = {key: int(value) for key, value in table["multipliers"].items()}
        written = sum(item["units"] for item in table["capacitors"].values())
        assert check_sizing.wanted_total("biquad", sharp["sections"][form]["capacitors"], own) == \
            pytest.approx(written, rel=1e-12)


def two_group_section(second):
    """A biquad whose group 1 sums to 1 and group 2 to second."""
    normalised = {name: 0.0 for group in check_sizing.BIQUAD_GROUPS for name in group}
    normalised.update({"C10": 1.0, "C20": second})
    return normalised


def fake_rules(monkeypatch, meeting, unrounded=None):
    """Every group's rule-1 floor at 1, the given pairs meeting the rules, and the unrounded
    noise at zero unless given; returns the pairs that the search draws."""
    drawn = []

    def meets(kind, normalised, m, basis, grid, powers=None):
        drawn.append((m["1"], m["2"]))
        return (m["1"], m["2"]) in meeting
    monkeypatch.setattr(check_sizing, "least_alone", lambda *arguments: 1)
    monkeypatch.setattr(check_sizing, "meets_rules", meets)
    monkeypatch.setattr(check_sizing, "unrounded_powers", lambda *arguments: unrounded or {"1": 0.0, "2": 0.0})
    return drawn


@pytest.mark.parametrize("second, found", ((2.0 - 2e-9, {"1": 1, "2": 2}), (2.0 - 0.5e-9, None), (2.0, None),
                                           (2.1, None)))
def test_least_total_limit(monkeypatch, second, found):
    """(1, 2) meets the rules beside the given (3, 1), and is smaller when its total lies
    more than 1e-9 units under 3 + second."""
    fake_rules(monkeypatch, ((3, 1), (1, 2)))
    assert check_sizing.least_total_below("biquad", two_group_section(second), {"1": 3, "2": 1}, None, None) == found


@pytest.mark.parametrize("meeting, least", ((((2, 1), (1, 2)), {"1": 2, "2": 1}),
                                            (((1, 2), (5, 1)), {"1": 1, "2": 2})))
def test_least_total_picks_the_least(monkeypatch, meeting, least):
    """Two pairs under the given (9, 3) meet the rules, with the least at the smaller m2 or at
    the larger one; group 2 sums to 1.5."""
    fake_rules(monkeypatch, meeting)
    assert check_sizing.least_total_below("biquad", two_group_section(1.5), {"1": 9, "2": 3}, None, None) == least


def allowed_power():
    """The largest power whose dynamic range lies PRUNE_DB under the limit."""
    full = check_sizing.QUANTISE_RULES["full_scale_peak_v"]
    return full * full / 2.0 / 10.0 ** ((check_sizing.QUANTISE_RULES["dynamic_range_db"]
                                         - check_sizing.PRUNE_DB) / 10.0)


@pytest.mark.parametrize("share, at_one", ((0.999, [(10, 1)]), (1.001, [])))
def test_search_skips_pairs_far_under_the_limit(monkeypatch, share, at_one):
    """Group 2's unrounded power at m2 = 1 just under or just over what PRUNE_DB allows, and
    group 1's a hundredth of it at m1 = 1. Under it, m2 = 1 leaves a thousandth, which m1
    must bring group 1 under: m1 = 10, drawn as the one pair under the total of 12; over it,
    no pair at m2 = 1 is drawn. At m2 = 2 every m1 from 1 is drawn."""
    allowed = allowed_power()
    drawn = fake_rules(monkeypatch, (), {"1": 0.01 * allowed, "2": share * allowed})
    check_sizing.least_total_below("biquad", two_group_section(1.0), {"1": 9, "2": 3}, None, None)
    assert [pair for pair in drawn if pair[1] == 1] == at_one
    assert [m1 for m1, m2 in drawn if m2 == 2] == list(range(1, 10))


@pytest.mark.parametrize("offset_db, stops", ((0.24, False), (-0.24, False), (0.26, True), (-0.26, True)))
def test_rounding_beyond_its_bound_stops_the_search(sharp, offset_db, stops):
    """The last biquad of lpf5_sharp's form A at its own pair, with unrounded powers scaled so
    that their dynamic range lies offset_db from the drawn one."""
    kit, unit_size = sharp["held"][2:]
    basis, grid = basis_of(kit, unit_size), check_sizing.noise_grid(check_sizing.NOISE_INTERVALS)
    normalised = sharp["sections"]["A"]["capacitors"]
    own = {key: int(value) for key, value in
           json.loads(sharp["tables"]["A"].read_text())["section"]["multipliers"].items()}
    drawings = check_sizing.draw_section("biquad", normalised, own, kit, unit_size)
    farads = check_sizing.section_farads(normalised, drawings, kit, unit_size, "typical")
    scanned = check_sizing.scanned_noise("biquad", farads)["vout"]["dynamic_range_db"]
    unrounded = check_sizing.unrounded_powers("biquad", normalised, basis)
    expected = check_sizing.dynamic_range(sum(power / own[group] for group, power in unrounded.items()))
    factor = 10.0 ** ((scanned - expected - offset_db) / 10.0)
    scaled = {group: power * factor for group, power in unrounded.items()}
    if stops:
        with pytest.raises(ValueError, match="more than 0.25 dB apart"):
            check_sizing.meets_rules("biquad", normalised, own, basis, grid, scaled)
    else:
        assert check_sizing.meets_rules("biquad", normalised, own, basis, grid, scaled)


def test_unrounded_power_falls_as_one_over_m(sharp):
    """The noise of the unrounded section at m = 3 and 5 against the powers at m = 1 over m."""
    kit, unit_size = sharp["held"][2:]
    basis = basis_of(kit, unit_size)
    normalised = sharp["sections"]["A"]["capacitors"]
    unrounded = check_sizing.unrounded_powers("biquad", normalised, basis)
    m = {"1": 3, "2": 5}
    farads = {name: m[check_sizing.group_of("biquad", name)] * value * basis.unit_farads["typical"]
              for name, value in normalised.items()}
    power = check_sizing.scanned_noise("biquad", farads)["vout"]["power"]
    assert power == pytest.approx(unrounded["1"] / 3 + unrounded["2"] / 5, rel=1e-9)


def test_sharper_pole_scans_a_finer_grid(tmp_path, monkeypatch):
    """lpf5_sharper's integrals at r = 0.995 do not converge on 2^12 intervals: its quantised
    result passes, and with 2^12 as the finest grid the scan stops."""
    case = CASES / "lpf5_sharper.filter"
    path = tmp_path / "lpf5_sharper.json"
    run_tool("sizing/size", str(case), str(tmp_path))
    run_tool("sizing/quantise", str(path), str(tmp_path))
    quantised = tmp_path / "lpf5_sharper.quantised.json"
    process = subprocess.run([sys.executable, str(CHECKER), str(case), str(path), "--quantised", str(quantised)],
                             capture_output=True, text=True, timeout=300)
    assert process.returncode == 0 and f"{quantised}: pass" in process.stdout, process.stdout + process.stderr

    section = json.loads(path.read_text())["forms"]["A"]["best"]["sections"][-1]
    multipliers = json.loads(quantised.read_text())["forms"]["A"]["sections"][-1]["multipliers"]
    kit, unit_size = check_sizing.read_kit_model(os.environ.get("PDK_ROOT", "")), \
        check_sizing.read_unit_row(check_sizing.CELL_TABLE)
    normalised = section["capacitors"]
    drawings = check_sizing.draw_section("biquad", normalised, multipliers, kit, unit_size)
    farads = check_sizing.section_farads(normalised, drawings, kit, unit_size, "typical")
    assert check_sizing.scanned_noise("biquad", farads)["vout"]["dynamic_range_db"] >= 61.0
    with pytest.raises(check_sizing.NotConverged):
        check_sizing.section_noise("biquad", farads, check_sizing.noise_grid(check_sizing.SCAN_INTERVALS))
    monkeypatch.setattr(check_sizing, "NOISE_INTERVALS", check_sizing.SCAN_INTERVALS)
    with pytest.raises(check_sizing.NotConverged):
        check_sizing.scanned_noise("biquad", farads)


# rule 3 holds vout alone

@pytest.mark.parametrize("v1_db", (40.0, 80.0))
@pytest.mark.parametrize("vout_db, meets", ((61.0, True), (61.0 - 1e-9, False)))
def test_rule_3_limit_at_vout(v1_db, vout_db, meets):
    noise = {"v1": {"dynamic_range_db": v1_db}, "vout": {"dynamic_range_db": vout_db}}
    assert check_sizing.meets_rule_3("biquad", noise) is meets
    assert (check_sizing.rule_3_text("biquad", noise) is None) is meets
    assert check_sizing.meets_rule_3("first_order", {"vout": {"dynamic_range_db": vout_db}}) is meets


def test_v1_multiplier_is_not_least(planted_table, quantised, held):
    """The last biquad of form A drawn at the group 1 multiplier that 61 dB at v1 would need."""
    table = json.loads(quantised["table"].read_text())["section"]
    normalised = quantised["section"]["capacitors"]
    multipliers = {key: int(value) for key, value in table["multipliers"].items()}
    assert table["noise"]["v1"]["dynamic_range_db"] < 61.0 <= table["noise"]["vout"]["dynamic_range_db"]
    grid = check_sizing.noise_grid(check_sizing.NOISE_INTERVALS)
    for m in range(multipliers["1"], 4 * multipliers["1"]):
        drawings = check_sizing.draw_section("biquad", normalised, dict(multipliers, **{"1": m}), held[2], held[3])
        farads = check_sizing.section_farads(normalised, drawings, held[2], held[3], "typical")
        if check_sizing.section_noise("biquad", farads, grid)["v1"]["dynamic_range_db"] >= 61.0:
            break
    assert m > multipliers["1"] + 1
    output = planted_table(lambda section: redraw(section, normalised, "1", m, held[2], held[3]))
    assert output.splitlines() == [f"{label_of(quantised)}, group 1: m = {m} is not the least, m = {m - 1} meets "
                                   f"rules 1, 2 and 3 with group 2 at m = {multipliers['2']}"], output


def test_sets_multiplier_swapped(planted_table, quantised):
    def change(section):
        section["noise"]["v1"]["sets_multiplier"] = True
        section["noise"]["vout"]["sets_multiplier"] = False
    output = planted_table(change)
    for output_name, value in (("v1", "true"), ("vout", "false")):
        assert f"{label_of(quantised)}, noise at {output_name}: sets_multiplier is {value}, rule 3 holds vout " \
               f"alone" in output, output


def test_noise_by_output_left_in(planted_table):
    def change(section):
        section["groups"]["1"]["least_m"]["noise_by_output"] = {"v1": 1, "vout": 1}
    assert "group 1: least_m holds smallest, trimmed, noise, noise_by_output" in planted_table(change)


@pytest.mark.parametrize("path", (("noise", "vout", "sets_multiplier"), ("networks",), ("next_section",),
                                  ("networks", "2", "phi1", "load_ff"), ("next_section", "input_ff")))
def test_missing_network_field(sizing_path, quantised, tmp_path, path):
    table = json.loads(quantised["middle_table"].read_text())
    record = table["section"]
    for key in path[:-1]:
        record = record[key]
    del record[path[-1]]
    target = tmp_path / "middle.json"
    target.write_text(json.dumps(table))
    code, output = run_quantised(sizing_path, "--table", target)
    assert code == 2 and f"{target}: section.{'.'.join(path)} is missing" in output, output


@pytest.mark.parametrize("path, value, words", (
    (("noise", "v1", "sets_multiplier"), "true", "not true or false"),
    (("noise", "vout", "sets_multiplier"), 1, "not true or false"),
    (("networks", "2", "phi1", "feedback_factor"), "0.6", "not a number"),
    (("networks", "2", "phi2", "load", "C11"), None, "not a number"),
    (("networks", "1", "phi2", "role"), 2, "not a string"),
    (("next_section", "multipliers", "1"), 8.5, "not an integer"),
    (("next_section", "input_ff", "C13"), [424.36], "not a number"),
))
def test_garbled_network_field(sizing_path, quantised, tmp_path, path, value, words):
    table = json.loads(quantised["middle_table"].read_text())
    record = table["section"]
    for key in path[:-1]:
        record = record[key]
    record[path[-1]] = value
    target = tmp_path / "middle.json"
    target.write_text(json.dumps(table))
    code, output = run_quantised(sizing_path, "--table", target)
    assert code == 2 and f"section.{'.'.join(path)} is {json.dumps(value)}" in output and words in output, output


# op-amp networks

def own_networks(quantised, held, which):
    """The checker's own networks of a table's section, drawn at the table's multipliers."""
    section = json.loads(quantised[which].read_text())["section"]
    basis = basis_of(held[2], held[3])
    sizing_section = quantised["section" if which == "table" else "middle"]
    multipliers = {key: int(value) for key, value in section["multipliers"].items()}
    drawings = check_sizing.draw_section(section["kind"], sizing_section["capacitors"], multipliers,
                                         held[2], held[3])
    following = section["next_section"] and (section["next_section"]["kind"], section["next_section"]["input_ff"])
    return check_sizing.section_networks(section["kind"], check_sizing.typical_ff(drawings, basis), following)


def leaves(value, path=()):
    if isinstance(value, dict):
        return {key: leaf for name, item in value.items() for key, leaf in leaves(item, path + (name,)).items()}
    return {path: value}


@pytest.mark.parametrize("step, fails", ((1.01, True), (-1.01, True), (0.99, False), (-0.99, False)))
def test_feedback_factor_at_its_tolerance(planted_table, quantised, held, step, fails):
    own = own_networks(quantised, held, "middle_table")["2"]["phi1"]["feedback_factor"]
    tolerance = check_sizing.TOLERANCES["feedback"][1]

    def change(section):
        section["networks"]["2"]["phi1"]["feedback_factor"] = own * (1.0 + step * tolerance)
    output = planted_table(change, "middle_table")
    if fails:
        assert output.startswith(f"{label_of(quantised, 'middle')}, op-amp 2, phi1: feedback_factor is") and \
            "not within 1e-9 relative" in output and len(output.splitlines()) == 1, output
    else:
        assert output == ""


def test_networks_pass_unchanged(planted_table, quantised, held):
    assert planted_table(lambda section: None, "middle_table") == ""
    table = json.loads(quantised["middle_table"].read_text())["section"]
    found, own = leaves(table["networks"]), leaves(own_networks(quantised, held, "middle_table"))
    assert found == pytest.approx(own, rel=1e-12)
    assert any(name.startswith("next.") for name in table["networks"]["2"]["phi2"]["load"])


@pytest.mark.parametrize("case", ("removed", "added", "changed", "total", "role", "output"))
def test_network_changed(planted_table, quantised, case):
    def change(section):
        network = section["networks"]["2"]
        if case == "removed":
            del network["phi2"]["load"]["next.C23"]
        elif case == "added":
            network["phi2"]["load"]["C23"] = section["capacitors"]["C23"]["drawn"]["typical"]["ff"]
        elif case == "changed":
            network["phi1"]["load"]["C21"] *= 1.0 + 2e-9
        elif case == "total":
            network["phi2"]["load_ff"] *= 1.0 - 2e-9
        elif case == "role":
            network["phi2"]["role"] = "integrates"
        else:
            network["output"] = "v1"
    expected = {"removed": "op-amp 2, phi2: load holds C11 next.C13, own C11 next.C13 next.C23",
                "added": "op-amp 2, phi2: load holds C11 next.C13 next.C23 C23, own C11 next.C13 next.C23",
                "changed": "op-amp 2, phi1: load.C21 is",
                "total": "op-amp 2, phi2: load_ff is",
                "role": "op-amp 2, phi2: role is integrates, own holds",
                "output": "op-amp 2: output is v1, own vout"}[case]
    output = planted_table(change, "middle_table")
    assert output.splitlines() == [line for line in output.splitlines() if expected in line] and \
        output.startswith(f"{label_of(quantised, 'middle')}, {expected}"), output


def test_networks_of_another_kind(planted_table, quantised):
    def change(section):
        del section["networks"]["2"]
    assert f"{label_of(quantised, 'middle')}: networks holds op-amps 1, the section has 1, 2" in \
        planted_table(change, "middle_table")


def test_next_section_null_where_one_follows(planted_table, quantised):
    following = quantised["next"]

    def change(section):
        section["next_section"] = None
    output = planted_table(change, "middle_table")
    assert f"{label_of(quantised, 'middle')}: next_section is null, section {following['position']} " \
           f"({following['zero']}/{following['pole']}) follows it in the best assignment" in output, output


def test_next_section_on_the_last(planted_table, quantised):
    middle = json.loads(quantised["middle_table"].read_text())["section"]

    def change(section):
        section["next_section"] = middle["next_section"]
    output = planted_table(change)
    assert f"{label_of(quantised)}: next_section is not null, the section is the last of the best assignment" \
        in output, output


def test_next_section_names_another(planted_table, quantised, tool_result):
    other = tool_result["forms"]["A"]["best"]["sections"][0]

    def change(section):
        section["next_section"].update({key: other[key] for key in ("position", "zero", "pole", "kind")})
    output = planted_table(change, "middle_table")
    following = quantised["next"]
    assert f"{label_of(quantised, 'middle')}, next_section: position is {other['position']}, section " \
           f"{following['position']} ({following['zero']}/{following['pole']}) of kind biquad follows" in output, output


def test_next_multiplier_raised_is_not_least(planted_table, quantised, held):
    following = quantised["next"]
    table = json.loads(quantised["middle_table"].read_text())["section"]
    multipliers = {key: int(value) for key, value in table["next_section"]["multipliers"].items()}
    raised = dict(multipliers, **{"1": multipliers["1"] + 1})
    output = planted_table(lambda section: redraw_next(section, quantised["middle"]["capacitors"], following, raised,
                                                       held[2], held[3]), "middle_table")
    assert output.splitlines() == [f"{label_of(quantised, 'middle')}, next_section, group 1: m = {raised['1']} is not "
                                   f"the least, m = {multipliers['1']} meets rules 1, 2 and 3 with group 2 at "
                                   f"m = {multipliers['2']}"], output


def test_next_input_changed(planted_table, quantised):
    def change(section):
        section["next_section"]["input_ff"]["C13"] *= 1.0 + 2e-9
    output = planted_table(change, "middle_table")
    assert output.startswith(f"{label_of(quantised, 'middle')}, next_section: input_ff.C13 is") and \
        len(output.splitlines()) == 1, output


def test_next_multipliers_differ_in_quantised(quantised, held, tmp_path):
    result = json.loads(quantised["result"].read_text())
    middle = quantised["middle"]
    section = result["forms"]["A"]["sections"][middle["position"] - 1]
    multipliers = {key: int(value) for key, value in section["next_section"]["multipliers"].items()}
    raised = dict(multipliers, **{"1": multipliers["1"] + 1})
    redraw_next(section, middle["capacitors"], quantised["next"], raised, held[2], held[3])
    path = tmp_path / "lpf5.quantised.json"
    path.write_text(json.dumps(result))
    findings, _ = check_sizing.check_quantised_file(str(path), *held)
    label = f"{label_of(quantised, 'middle')}, next_section"
    assert findings.messages == [f"{label}: multipliers are {raised}, section {quantised['next']['position']} "
                                 f"({quantised['next']['zero']}/{quantised['next']['pole']}) of this file is drawn at "
                                 f"{multipliers}",
                                 f"{label}, group 1: m = {raised['1']} is not the least, m = {multipliers['1']} meets "
                                 f"rules 1, 2 and 3 with group 2 at m = {multipliers['2']}"], findings.messages


def test_every_quantised_failure_reported(quantised, held, tmp_path):
    result = json.loads(quantised["result"].read_text())
    labels = []
    for form in ("A", "B"):
        section = result["forms"][form]["sections"][-1]
        name = next(iter(section["capacitors"]))
        section["capacitors"][name]["drawn"]["low"]["ff"] *= 1.0 + 2e-9
        labels.append(f"form {form}, section {section['position']} ({section['zero']}/{section['pole']}), "
                      f"{name}: drawn.low.ff is")
    path = tmp_path / "lpf5.quantised.json"
    path.write_text(json.dumps(result))
    findings, _ = check_sizing.check_quantised_file(str(path), *held)
    assert len(findings.messages) == 2 and not findings.problems, findings.messages
    for label, message in zip(labels, findings.messages):
        assert message.startswith(label) and "not within 1e-9 relative" in message


def run_quantised(sizing_path, argument, path, env=None):
    process = subprocess.run([sys.executable, str(CHECKER), str(LPF5), str(sizing_path), argument, str(path)],
                             capture_output=True, text=True, timeout=120, env=env)
    return process.returncode, process.stdout + process.stderr


def test_missing_field(sizing_path, quantised, tmp_path):
    table = json.loads(quantised["table"].read_text())
    name = next(iter(table["section"]["capacitors"]))
    del table["section"]["capacitors"][name]["drawn"]["high"]
    path = tmp_path / "table.json"
    path.write_text(json.dumps(table))
    code, output = run_quantised(sizing_path, "--table", path)
    assert code == 2 and f"{path}: section.capacitors.{name}.drawn.high is missing" in output, output


def test_nan_in_quantised(sizing_path, quantised, tmp_path):
    result = json.loads(quantised["result"].read_text())
    result["forms"]["A"]["sections"][0]["noise"]["vout"]["rms_uv"] = math.nan
    path = tmp_path / "lpf5.quantised.json"
    path.write_text(json.dumps(result))
    code, output = run_quantised(sizing_path, "--quantised", path)
    assert code == 2 and "NaN at forms.A.sections[0].noise.vout.rms_uv" in output and str(path) in output, output
    assert f"{path}: pass" not in output


def test_garbled_table(sizing_path, quantised, tmp_path):
    path = tmp_path / "table.json"
    text = quantised["table"].read_text()
    path.write_text(text[: len(text) // 3])
    code, output = run_quantised(sizing_path, "--table", path)
    assert code == 2 and f"the section table {path} is not valid JSON" in output, output


def test_absent_quantised_file(sizing_path, tmp_path):
    code, output = run_quantised(sizing_path, "--quantised", tmp_path / "absent.json")
    assert code == 2 and "cannot read the quantised result" in output, output


def test_missing_pdk_root(sizing_path, quantised):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    code, output = run_quantised(sizing_path, "--table", quantised["table"], env)
    assert code == 2 and "PDK_ROOT is not set" in output and str(quantised["table"]) in output, output
    assert "pass" in output.splitlines()[0] and "table.json: pass" not in output


# kit model

KIT_FILES = ("sky130.lib.spice", "continuous/models_capacitors.spice", "continuous/models_global.spice",
             "continuous/parameters_cap_nom.spice", "continuous/parameters_cap_high.spice",
             "continuous/parameters_cap_low.spice")


@pytest.fixture
def kit_copy(tmp_path):
    source = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "combined"
    target = tmp_path / "sky130A" / "libs.tech" / "combined"
    for name in KIT_FILES:
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        (target / name).write_text((source / name).read_text())
    return tmp_path, target


def test_kit_copy_reads_as_the_kit(kit_copy):
    own = check_sizing.read_kit_model(str(kit_copy[0]))
    kit = check_sizing.read_kit_model(os.environ["PDK_ROOT"])
    assert own.coefficients == kit.coefficients and own.parameters == kit.parameters
    # plate of the smallest trimmed unit, Ca (1 + dw)^2 at the typical corner
    assert own.capacitance("typical", 1.0, 1.0) == pytest.approx(2e-15 * 1.15 ** 2, rel=1e-12)


def test_kit_parameter_missing(kit_copy):
    path = kit_copy[1] / "continuous" / "parameters_cap_high.spice"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if "sw_cap_mim_dw" not in line))
    with pytest.raises(check_sizing.InputError, match="parameters_cap_high.spice does not define sw_cap_mim_dw"):
        check_sizing.read_kit_model(str(kit_copy[0]))


def test_kit_file_missing(kit_copy):
    (kit_copy[1] / "continuous" / "models_capacitors.spice").unlink()
    with pytest.raises(check_sizing.InputError, match="models_capacitors.spice cannot be read"):
        check_sizing.read_kit_model(str(kit_copy[0]))


def test_kit_value_changed(kit_copy, quantised, held, tmp_path):
    path = kit_copy[1] / "continuous" / "parameters_cap_nom.spice"
    path.write_text(path.read_text().replace("sw_cap_mim_ca = {2e-15+", "sw_cap_mim_ca = {2.01e-15+"))
    kit = check_sizing.read_kit_model(str(kit_copy[0]))
    findings, _ = check_sizing.check_table_file(str(quantised["table"]), held[0], held[1], kit, held[3])
    output = "\n".join(findings.messages)
    assert "model.corners.typical.ca_f_per_um2 is 2e-15, own 2.01e-15 from the kit" in output, output
    assert "unit.typical_ff is" in output


@pytest.mark.parametrize("text, value", (("0.0455u", 0.0455e-6), ("2e-15", 2e-15), ("1.5meg", 1.5e6),
                                         ("3m", 3e-3), ("4.7e-03", 4.7e-3)))
def test_spice_numbers(text, value):
    assert check_sizing.SpiceScope({}, "here").evaluate(text) == pytest.approx(value, rel=1e-15)


def test_spice_scope_follows_names():
    scope = check_sizing.SpiceScope({"a": "2u*b+agauss(0,1,1)*switch", "b": "sqrt(9)", "switch": "0"}, "here")
    assert scope.value("A") == pytest.approx(6e-6, rel=1e-15)
    with pytest.raises(check_sizing.InputError, match="c is not defined in here"):
        check_sizing.SpiceScope({"a": "c"}, "here").value("a")


# own pickers and methods

@pytest.mark.parametrize("units, name", (({"C10": 4.5, "C11": 4.0}, "C11"), ({"C10": 4.0, "C11": 4.5}, "C10")))
def test_least_capacitor(units, name):
    assert check_sizing.least_capacitor(units) == (name, 4.0)


@pytest.mark.parametrize("wholes, name", (((5, 3), "C22"), ((3, 5), "C21")))
def test_fewest_whole_under_trim(wholes, name):
    drawings = {"C20": check_sizing.Drawing(2, None, None, 0.0),
                "C21": check_sizing.Drawing(wholes[0], (2.0, 2.0), None, 0.1),
                "C22": check_sizing.Drawing(wholes[1], (2.0, 2.0), None, 0.1)}
    assert check_sizing.fewest_whole_under_trim(drawings) == (name, 3)


@pytest.mark.parametrize("first, second", ((0.02, -0.03), (-0.03, 0.02)))
def test_largest_noise_difference(first, second):
    largest = check_sizing.largest_difference({"one": {"v1": (first, 0.0)}, "two": {"vout": (0.0, second)}})
    assert largest[0] == 0.03 and largest[1] == ("one" if abs(first) > abs(second) else "two")


@pytest.mark.parametrize("lead", (1.0, -1.0))
def test_first_real_root(lead):
    # (z - 0.5)(z - 0.8) times lead: the tool reports (-a1 + sqrt(d)) / (2 a0)
    root = check_sizing.first_root([lead, -1.3 * lead, 0.4 * lead])
    assert root == pytest.approx(0.8 if lead > 0 else 0.5, abs=1e-14)


def test_first_complex_root_is_upper():
    root = check_sizing.first_root([1.0, -2 * 0.9 * math.cos(0.5), 0.81])
    assert root.imag > 0 and root == pytest.approx(0.9 * complex(math.cos(0.5), math.sin(0.5)), abs=1e-14)


def test_noise_integral_of_one_pole():
    # a unit charge into C0 with C4 = 0 and C5 = C0 (1 - p) gives vo = (1/C0) / (1 - p z^-1)
    capacitors = {"C0": 1.0, "C4": 0.0, "C5": 1.0 - 0.99, "C1": 1.0, "C2": 0.0, "C3": 0.0}
    grid = check_sizing.noise_grid(check_sizing.NOISE_INTERVALS)
    transfer = check_sizing.charge_transfers("first_order", capacitors, grid.delay)[(0, "vout")]
    fine, coarse = grid.mean_square(transfer)
    assert fine == pytest.approx(1.0 / (1.0 - 0.99 ** 2), rel=1e-12) and coarse == pytest.approx(fine, rel=1e-12)


def test_biquad_noise_matches_time_steps():
    capacitors = check_sizing.unscaled_biquad("A", check_sizing.Zero("N1", 70.0), check_sizing.Pole("D1", 0.9, 30.0))
    c = capacitors
    grid = check_sizing.noise_grid(check_sizing.NOISE_INTERVALS)
    transfers = check_sizing.charge_transfers("biquad", capacitors, grid.delay)
    for source in (0, 1):
        v1 = vout = 0.0
        sums = {"v1": 0.0, "vout": 0.0}
        for step in range(2000):
            charge = [0.0, 0.0]
            if step == 0:
                charge[source] = 1.0
            vout_next = (c["C20"] * vout + c["C22"] * v1 + charge[1]) / (c["C20"] + c["C21"])
            v1 = v1 + (-(c["C11"] + c["C12"]) * vout_next + c["C12"] * vout + charge[0]) / c["C10"]
            vout = vout_next
            sums["v1"] += v1 * v1
            sums["vout"] += vout * vout
        for output, total in sums.items():
            assert grid.mean_square(transfers[(source, output)])[0] == pytest.approx(total, rel=1e-9)


def test_biquad_networks_of_round_values():
    # op-amp 1, phi2: C10 / (C10 + C11 + C13) = 1 / 4, load C22 = 2 pF
    # op-amp 2, phi1: (C20 + C21) / (C20 + C21 + C22 + C23) = 5 / 8, load C21 + next C23 = 1.25 pF
    # op-amp 2, phi2: C20 / (C20 + C23) = 4 / 5, load C11 + next C13 + next C23 = 2.75 pF
    # op-amp 1, phi1 has C10 alone on its virtual ground in form A and nothing to charge, and
    # the next section's C10, C11 and C20 are not on its input
    ff = {"C10": 1000.0, "C11": 2000.0, "C13": 1000.0, "C20": 4000.0, "C21": 1000.0, "C22": 2000.0, "C23": 1000.0}
    following = ("biquad", {"C10": 700.0, "C11": 900.0, "C13": 500.0, "C20": 3000.0, "C23": 250.0})
    networks = check_sizing.section_networks("biquad", ff, following)
    expected = {
        "1": {"output": "v1",
              "phi1": {"role": "holds", "feedback_factor": 1.0, "load": {}, "load_ff": 0.0},
              "phi2": {"role": "integrates", "feedback_factor": 0.25, "load": {"C22": 2000.0}, "load_ff": 2000.0}},
        "2": {"output": "vout",
              "phi1": {"role": "integrates", "feedback_factor": 0.625, "load": {"C21": 1000.0, "next.C23": 250.0},
                       "load_ff": 1250.0},
              "phi2": {"role": "holds", "feedback_factor": 0.8,
                       "load": {"C11": 2000.0, "next.C13": 500.0, "next.C23": 250.0}, "load_ff": 2750.0}},
    }
    assert networks == expected
    assert check_sizing.input_ff(*following) == {"C13": 500.0, "C23": 250.0}


@pytest.mark.parametrize("ff, following, expected", (
    # C1 and C4: phi1 (C0 + C4) / (C0 + C1 + C4) = 1.5 / 3.5 with C4 and next C23 on vout,
    # phi2 C0 / (C0 + C1) = 1 / 3 with next C13 and C23
    ({"C0": 1000.0, "C1": 2000.0, "C4": 500.0}, ("biquad", {"C13": 500.0, "C23": 250.0}),
     {"phi1": (3.0 / 7.0, {"C4": 500.0, "next.C23": 250.0}),
      "phi2": (1.0 / 3.0, {"next.C13": 500.0, "next.C23": 250.0})}),
    # C2, C3 and C5, last section: phi1 C0 / (C0 + C2) = 1 / 2 with C5 on vout,
    # phi2 C0 / (C0 + C3 + C5) = 2 / 7 with nothing
    ({"C0": 1000.0, "C2": 1000.0, "C3": 1000.0, "C5": 1500.0}, None,
     {"phi1": (0.5, {"C5": 1500.0}), "phi2": (2.0 / 7.0, {})}),
))
def test_first_order_networks_of_round_values(ff, following, expected):
    networks = check_sizing.section_networks("first_order", ff, following)
    assert list(networks) == ["1"] and networks["1"]["output"] == "vout"
    for phase, (factor, load) in expected.items():
        figures = networks["1"][phase]
        assert figures["role"] == "integrates"
        assert figures["feedback_factor"] == pytest.approx(factor, rel=1e-15)
        assert figures["load"] == load and figures["load_ff"] == pytest.approx(sum(load.values()), rel=1e-15)
