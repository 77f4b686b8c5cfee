import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
OUT = ROOT / "build" / "test" / "structure"
DECK = ROOT / "tiler" / "structure.py"
LIBRARY = ("mim_unit", "mim_dummy_top", "guard_ring_half", "guard_ring_corner")

# the maps' unit and two capacitors: 6.6 um columns, rows in pairs of 17.1 um
PITCH_X = 6.6
PAIR = 17.1
TOP_GAP = 5.3


def python_exe():
    path = os.environ.get("PYTHON_EXE", "")
    if not path:
        pytest.fail("PYTHON_EXE is not set; it must name a python with the klayout module")
    return path


@pytest.fixture(scope="module")
def library():
    shutil.rmtree(OUT, ignore_errors=True)
    OUT.mkdir(parents=True)
    for cell in LIBRARY:
        subprocess.run([str(ROOT / "cells" / "draw"), cell, str(OUT)], check=True, capture_output=True)
    return OUT


def draw(case):
    rcfile = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    environment = dict(os.environ, CASE_ROOT=str(ROOT), CASE_MAP=str(CASES / f"structure_{case}.map"),
                       CASE_NAME=f"structure_{case}", CASE_OUT=str(OUT))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile),
                             str(ROOT / "tests" / "structure_draw.tcl")],
                            env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    gds = OUT / f"structure_{case}.gds"
    assert result.returncode == 0 and gds.is_file(), result.stdout + result.stderr
    return gds


def deck(*paths):
    result = subprocess.run([python_exe(), str(DECK), *map(str, paths)], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def violations(output, rule):
    return [line for line in output.splitlines() if f": {rule}: " in line]


def site_y(j):
    return (j // 2) * PAIR + (5.0 + TOP_GAP if j % 2 else 0.0)


def centroid(output, capacitor):
    match = re.search(rf"{capacitor}: \d+ units, centroid dx ([-+0-9.]+) um \(([-+0-9.]+) pitch\), "
                      rf"dy ([-+0-9.]+) um", output)
    assert match, output
    return float(match.group(1)), float(match.group(2)), float(match.group(3))


# clean

def test_clean(library):
    status, output = deck(draw("clean"))
    assert status == 0, output
    assert "54 MIM shapes on 9 x 6 sites, 2 capacitors, 34 dummies" in output
    assert "pitch 6.600 x 8.550 um" in output
    assert "guard ring closed" in output
    assert output.splitlines()[-1] == "structure_clean: PASS"
    assert centroid(output, "C1")[0] == 0.0 and centroid(output, "C2")[0] == 0.0


# dummy ring

@pytest.mark.parametrize("case, expected", (
    ("side_dummy", f"no unit or dummy on site (0, 2) at x 2.500 y {site_y(2) + 2.5:.3f} um, beside units of C2"),
    ("corner_dummy", f"no unit or dummy on site (8, 5) at x {8 * PITCH_X + 2.5:.3f} y {site_y(5) + 2.5:.3f} um, "
                     "beside units of C2"),
    ("floating_dummy", f"the dummy on site (0, 3) at x 2.500 y {site_y(3) + 2.5:.3f} um has its top and bottom "
                       "plate off the vss net"),
    ("column_gap", "the columns of sites at x 9.100 and 22.300 um are 13.200 um apart, not the 6.600 um column "
                   "pitch; a column of sites is missing or moved"),
))
def test_one_dummy_ring_violation(library, case, expected):
    status, output = deck(draw(case))
    assert status == 1, output
    assert violations(output, "dummy ring") == [f"structure_{case}: dummy ring: {expected}"], output


def test_row_missing(library):
    status, output = deck(draw("row_missing"))
    found = violations(output, "dummy ring")
    assert status == 1, output
    assert len(found) == 5, output
    assert all("is on the outermost ring of sites" in line for line in found)
    assert not any(f"({i}, 4)" in line for line in found for i in (0, 2, 6, 8)), output
    assert any(f"a unit of C1 is on the outermost ring of sites, site (3, 4) at x {3 * PITCH_X + 2.5:.3f} "
               f"y {site_y(4) + 2.5:.3f} um" in line for line in found), output


def test_inner_row_gap(library):
    status, output = deck(draw("row_gap"))
    found = violations(output, "dummy ring")
    assert status == 1, output
    assert any(f"the rows of sites at y {site_y(2) + 2.5:.3f} and {site_y(4) + 2.5:.3f} um" in line
               for line in found), output


# guard ring

def test_ring_gap(library):
    status, output = deck(draw("ring_gap"))
    found = violations(output, "guard ring")
    assert status == 1, output
    assert len(found) == 1 and "the tap ring is open at" in found[0], output
    match = re.search(r"x ([-0-9.]+) to ([-0-9.]+), y ([-0-9.]+) to ([-0-9.]+) um", found[0])
    x0, x1, y0, y1 = map(float, match.groups())
    assert abs(x1 - x0 - 3.3) < 1e-6 and abs(y1 - y0 - 0.5) < 1e-6 and y1 < 0.0, found
    assert "guard ring open" in output


def test_ring_inside_dummies(library):
    status, output = deck(draw("ring_small"))
    found = violations(output, "guard ring")
    assert status == 1, output
    assert found and all("MIM lies outside the tap ring, centred at" in line for line in found), output
    assert "guard ring closed, with MIM shapes outside" in output


def test_no_ring(library):
    status, output = deck(draw("no_ring"))
    assert status == 2, output
    assert "layers tap (65/44), psdm (94/20)" in output and "are missing or empty" in output


# centroid, against the hand sums in the maps

@pytest.mark.parametrize("case, moved", (("moved", (PITCH_X, 0.0)), ("moved_up", (0.0, PAIR / 2.0))))
def test_moved_one_pitch(library, case, moved):
    status, output = deck(draw(case))
    found = violations(output, "centroid")
    assert status == 1, output
    assert len(found) == 1 and "C1 has its centroid" in found[0], output
    dx, pitches, dy = centroid(output, "C1")
    assert (dx, dy) == pytest.approx(moved, abs=1e-3)
    assert centroid(output, "C2")[0] == 0.0


def test_just_under_half_pitch(library):
    status, output = deck(draw("under"))
    assert status == 0, output
    dx, pitches, dy = centroid(output, "C1")
    assert dx == pytest.approx((4 * 25 * 6.6 - 1.345 * 6.6) / 201.345, abs=2e-3)
    assert pitches == pytest.approx(0.490, abs=1e-3)


def test_just_over_half_pitch(library):
    status, output = deck(draw("over"))
    found = violations(output, "centroid")
    assert status == 1, output
    assert len(found) == 1 and "C1 has its centroid" in found[0], output
    assert "half a pitch is 3.300 um in x and 4.275 um in y" in found[0]
    dx, pitches, dy = centroid(output, "C1")
    assert dx == pytest.approx((4 * 25 * 6.6 + 1.345 * 13.2) / 201.345, abs=2e-3)
    assert pitches == pytest.approx(0.510, abs=1e-3)


# several arrays: the worst result decides, in either order, and each is judged

@pytest.mark.parametrize("order", ((0, 1), (1, 0)))
def test_worst_of_two(library, order):
    arrays = [draw("clean"), draw("over")]
    status, output = deck(*(arrays[index] for index in order))
    assert status == 1
    assert "structure_clean: PASS" in output and "structure_over: FAIL, 1 violation" in output


@pytest.mark.parametrize("order", ((0, 1), (1, 0)))
def test_unjudged_beats_failed(library, order):
    arrays = [OUT / "no_such_array.gds", draw("over")]
    status, output = deck(*(arrays[index] for index in order))
    assert status == 2
    assert "structure: no file" in output and "structure_over: FAIL" in output


# input that cannot be judged

def test_garbled(library):
    garbled = OUT / "garbled.gds"
    garbled.write_bytes(b"this is no stream file\n" * 8)
    status, output = deck(garbled)
    assert status == 2 and "cannot be read as GDS" in output, output


def test_no_mim(library):
    status, output = deck(OUT / "guard_ring_half.gds")
    assert status == 2 and "has no MIM shapes" in output, output


def test_no_arguments():
    status, output = deck()
    assert status == 2 and "usage" in output
