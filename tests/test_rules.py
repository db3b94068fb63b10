"""Tests of our own LU.b and wide-line spacing checks on small drawn layouts."""

import subprocess
import sys

import gdstk
import pytest

from layout import rules

# Layer numbers are typed out again here, so that a wrong number in the checker fails
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)
TOPMETAL2 = (134, 0)
UPPER_METALS = {2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}


def draw(path, shapes, cell="top"):
    library = gdstk.Library()
    top = library.new_cell(cell)
    for (layer, datatype), (x1, y1, x2, y2) in shapes:
        top.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer, datatype=datatype))
    library.write_gds(path)
    return path


def found(tmp_path, shapes):
    return rules.check(draw(tmp_path / "case.gds", shapes), "top")


def names(violations):
    return sorted(violation.rule for violation in violations)


def tie(x, y, leave_out=()):
    """A contacted p+ substrate tie, 1 um square, with its lower left corner at (x, y)."""
    shapes = [(ACTIV, (x, y, x + 1, y + 1)),
              (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2)),
              (CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58)),
              (METAL1, (x + 0.3, y + 0.3, x + 0.7, y + 0.7))]
    return [shape for shape in shapes if shape[0] not in leave_out]


def two_lines(layer, wide, space, run, narrow=0.2, mirrored=False):
    """A line `wide` across with a `narrow` one at `space` beside it, the two overlapping by `run`."""
    shapes = [(layer, (0, 0, wide, run + 1)),
              (layer, (wide + space, 1, wide + space + narrow, run + 2))]
    if mirrored:
        shapes = [(layer, (-x2, y1, -x1, y2)) for layer, (x1, y1, x2, y2) in reversed(shapes)]
    return shapes


# LU.b

@pytest.mark.parametrize("mirrored", [False, True])
@pytest.mark.parametrize("farthest, expected", [(19.5, []), (20.5, ["LU.b"])])
def test_tie_reach_at_the_limit(tmp_path, farthest, expected, mirrored):
    tie_x = farthest if not mirrored else 1 - farthest
    shapes = tie(tie_x, 0) + [(ACTIV, (0, 0, 2, 1))]
    assert names(found(tmp_path, shapes)) == expected


def test_every_part_of_the_n_plus_area_counts(tmp_path):
    # The strip touches the reach of the tie and its centre is 17.5 um away.
    shapes = tie(-1, 0) + [(ACTIV, (5, 0, 30, 1))]
    [violation] = found(tmp_path, shapes)
    assert violation.rule == "LU.b"
    assert violation.box == pytest.approx((20, 0, 30, 1), abs=0.01)


@pytest.mark.parametrize("corner, expected", [(13.5, []), (15, ["LU.b"])])
def test_tie_reach_is_round(tmp_path, corner, expected):
    # The far corner of the N+ area is 19.1 or 21.2 um from the tie, less than 20 um along x and y.
    shapes = [(ACTIV, (0, 0, 1, 1))] + tie(corner, corner)
    assert names(found(tmp_path, shapes)) == expected


@pytest.mark.parametrize("leave_out, well, expected", [
    ((), [], []),
    ((CONT,), [], ["LU.b"]),
    ((METAL1,), [], ["LU.b"]),
    ((PSD,), [], ["LU.b", "LU.b"]),
    ((), [(NWELL, (4, -1, 7, 2))], ["LU.b"]),
])
def test_what_makes_a_substrate_tie(tmp_path, leave_out, well, expected):
    shapes = [(ACTIV, (0, 0, 1, 1))] + tie(5, 0, leave_out) + well
    assert names(found(tmp_path, shapes)) == expected


@pytest.mark.parametrize("cover, expected", [
    ([], ["LU.b"]),
    ([(PSD, (-1, -1, 2, 2))], []),
    ([(NSD_BLOCK, (-1, -1, 2, 2))], []),
    ([(NWELL, (-1, -1, 2, 2))], []),
    ([(PWELL_BLOCK, (-1, -1, 2, 2))], []),
    ([(NWELL, (-1, -1, 2, 2)), (PWELL, (-1, -1, 2, 2))], ["LU.b"]),
])
def test_what_counts_as_n_plus_in_pwell(tmp_path, cover, expected):
    shapes = [(ACTIV, (0, 0, 1, 1))] + cover
    assert names(found(tmp_path, shapes)) == expected


def test_gate_counts_as_n_plus(tmp_path):
    shapes = tie(-1, 0) + [(ACTIV, (5, 0, 20.5, 1)), (GATPOLY, (19.9, -0.2, 20.6, 1.2))]
    [violation] = found(tmp_path, shapes)
    assert violation.box == pytest.approx((20, 0, 20.5, 1), abs=0.01)


# Metal1 (M1.e, M1.f)

@pytest.mark.parametrize("mirrored", [False, True])
@pytest.mark.parametrize("space, expected", [(0.23, []), (0.21, ["M1.e"])])
def test_metal1_space_beside_a_wide_line(tmp_path, space, expected, mirrored):
    shapes = two_lines(METAL1, 0.31, space, 2, mirrored=mirrored)
    assert names(found(tmp_path, shapes)) == expected


@pytest.mark.parametrize("wide, narrow", [(0.30, 0.2), (0.2, 0.2)])
def test_metal1_narrow_lines_are_not_checked(tmp_path, wide, narrow):
    assert found(tmp_path, two_lines(METAL1, wide, 0.21, 2, narrow)) == []


@pytest.mark.parametrize("run, expected", [(0.9, []), (1.1, ["M1.e"])])
def test_metal1_parallel_run(tmp_path, run, expected):
    assert names(found(tmp_path, two_lines(METAL1, 0.31, 0.21, run))) == expected


def test_space_between_two_wide_lines_counts_once(tmp_path):
    [violation] = found(tmp_path, two_lines(METAL1, 1.0, 0.21, 2, narrow=1.0))
    assert violation.rule == "M1.e"
    x1, y1, x2, y2 = violation.box
    assert (x1, x2) == pytest.approx((1.0, 1.21), abs=0.001)
    assert y1 <= 1 and y2 >= 3


def test_notch_beside_a_wide_line(tmp_path):
    shapes = [(METAL1, (0, 0, 1, 5)), (METAL1, (0, -1, 1.41, 0)), (METAL1, (1.21, 0, 1.41, 5))]
    assert names(found(tmp_path, shapes)) == ["M1.e"]


@pytest.mark.parametrize("wide, space, run, expected", [
    (10.1, 0.55, 10.1, ["M1.f"]),
    (10.1, 0.65, 10.1, []),
    (9.9, 0.55, 10.1, []),
    (10.1, 0.55, 9.9, []),
])
def test_metal1_space_beside_a_very_wide_line(tmp_path, wide, space, run, expected):
    assert names(found(tmp_path, two_lines(METAL1, wide, space, run))) == expected


# Metal2 to Metal5 (Mn.e, Mn.f)

@pytest.mark.parametrize("level", UPPER_METALS)
@pytest.mark.parametrize("wide, space, run, rule", [
    (0.40, 0.23, 1.1, "e"),
    (0.40, 0.25, 1.1, None),
    (0.39, 0.23, 1.1, None),
    (0.40, 0.23, 0.9, None),
    (10.1, 0.55, 10.1, "f"),
    (10.1, 0.65, 10.1, None),
    (9.9, 0.55, 10.1, None),
    (10.1, 0.55, 9.9, None),
])
def test_upper_metal_space_beside_a_wide_line(tmp_path, level, wide, space, run, rule):
    shapes = two_lines(UPPER_METALS[level], wide, space, run)
    assert names(found(tmp_path, shapes)) == ([f"M{level}.{rule}"] if rule else [])


@pytest.mark.parametrize("level", UPPER_METALS)
def test_upper_metal_wide_space_in_both_orders(tmp_path, level):
    shapes = two_lines(UPPER_METALS[level], 0.40, 0.23, 1.1, mirrored=True)
    assert names(found(tmp_path, shapes)) == [f"M{level}.e"]


# TopMetal2 (TM2.bR)

@pytest.mark.parametrize("mirrored", [False, True])
@pytest.mark.parametrize("wide, space, run, expected", [
    (5.1, 4.9, 50.1, ["TM2.bR"]),
    (5.1, 5.1, 50.1, []),
    (4.9, 4.9, 50.1, []),
    (5.1, 4.9, 49.9, []),
])
def test_topmetal2_space_beside_a_wide_line(tmp_path, wide, space, run, expected, mirrored):
    shapes = two_lines(TOPMETAL2, wide, space, run, narrow=2.0, mirrored=mirrored)
    assert names(found(tmp_path, shapes)) == expected


def test_topmetal2_is_not_checked_in_an_inductor(tmp_path):
    shapes = two_lines(TOPMETAL2, 5.1, 4.9, 50.1, narrow=2.0) + [(IND, (-1, -1, 13, 53))]
    assert found(tmp_path, shapes) == []


# Command line

def run_command(*arguments):
    return subprocess.run([sys.executable, str(rules.__file__), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def test_command_reports_and_fails(tmp_path):
    path = draw(tmp_path / "bad.gds", two_lines(METAL1, 0.31, 0.21, 2) + [(ACTIV, (40, 0, 41, 1))])
    result = run_command(path, "--cell", "top")
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert lines[0].startswith("LU.b ") and "(40.000, 0.000) to (41.000, 1.000) um" in lines[0]
    assert lines[1].startswith("M1.e ") and "space 0.210 um" in lines[1]
    assert "LU.b: 1" in lines and "M1.e: 1" in lines and "TM2.bR: 0" in lines


def test_command_passes_a_clean_layout(tmp_path):
    path = draw(tmp_path / "good.gds", two_lines(METAL1, 0.31, 0.23, 2))
    result = run_command(path, "--cell", "top")
    assert result.returncode == 0
    assert result.stdout.splitlines() == [f"{rule}: 0" for rule in rules.RULES]


def garbled(path):
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream")
    return path


def truncated(path):
    draw(path, two_lines(METAL1, 0.31, 0.21, 2))
    path.write_bytes(path.read_bytes()[:200])
    return path


@pytest.mark.parametrize("make_case, cell, message", [
    (lambda path: path, "top", "does not exist"),
    (lambda path: path.write_bytes(b"") or path, "top", "cannot read"),
    (garbled, "top", "cannot read"),
    (truncated, "top", "cannot read"),
    (lambda path: draw(path, two_lines(METAL1, 0.31, 0.21, 2)), "sarp_pair", "no cell sarp_pair"),
    (lambda path: draw(path, [((99, 0), (0, 0, 1, 1)), (NWELL, (0, 0, 1, 1))]), "top", "no shapes"),
])
def test_a_check_that_cannot_run_fails(tmp_path, capsys, make_case, cell, message):
    path = make_case(tmp_path / "case.gds")
    assert rules.main([str(path), "--cell", cell]) == 2
    assert message in capsys.readouterr().err


def test_command_fails_on_a_missing_file(tmp_path):
    result = run_command(tmp_path / "none.gds", "--cell", "top")
    assert result.returncode != 0
    assert "does not exist" in result.stderr
