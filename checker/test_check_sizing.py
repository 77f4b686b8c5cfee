import copy
import json
import math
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


@pytest.fixture(scope="session")
def tool_result(tmp_path_factory):
    directory = tmp_path_factory.mktemp("sizing")
    process = subprocess.run(["tclsh", "sizing/size", "tests/cases/lpf5.filter", str(directory)],
                             cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert process.returncode == 0, f"sizing/size failed:\n{process.stdout}\n{process.stderr}"
    path = directory / "lpf5.json"
    assert path.is_file(), f"sizing/size wrote no {path}"
    return json.loads(path.read_text())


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
