import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import rule_check

ROOT = Path(__file__).resolve().parents[1]

# Layer numbers are written out here, from the kit's layer table, so that a wrong
# number in the script fails a test instead of agreeing with itself.
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)
IND = (27, 0)

RULE_NAMES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f",
              "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]


def write_gds(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def measure(tmp_path, shapes):
    layout, cell = rule_check.load_cell(str(write_gds(tmp_path / "core.gds", shapes)), None)
    return {result.name: result for result in rule_check.check(layout, cell)}


def run_command(path):
    return subprocess.run([sys.executable, "-m", "layout.rule_check", str(path)],
                          cwd=ROOT, capture_output=True, text=True)


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))]


def pair(layer, width, space, run, length=20.0, neighbour=0.2):
    # wide line at the origin, neighbour to its right over the given run
    return [(layer, (0.0, 0.0, width, length)),
            (layer, (width + space, 5.0, width + space + neighbour, 5.0 + run))]


# LU.b

@pytest.mark.parametrize("far_end, violations", [(20.0, 0), (22.0, 1)])
def test_latchup_far_point_of_an_area(tmp_path, far_end, violations):
    found = measure(tmp_path, tie(0, 0, 1, 1) + [(ACTIV, (5, 0, far_end, 1))])["LU.b"]
    assert found.violations == violations
    assert found.worst == pytest.approx(far_end - 1.0, abs=0.003)


def test_latchup_far_point_between_two_ties(tmp_path):
    shapes = tie(0, 0, 1, 1) + tie(40, 0, 41, 1) + [(ACTIV, (1.5, 0, 39.5, 1))]
    found = measure(tmp_path, shapes)["LU.b"]
    assert found.violations == 0
    assert found.worst == pytest.approx(19.5, abs=0.003)


def test_latchup_corner_distance_is_euclidean(tmp_path):
    shapes = tie(0, 0, 1, 1) + [(ACTIV, (5, 5, 13, 13))]
    found = measure(tmp_path, shapes)["LU.b"]
    assert found.violations == 0
    assert found.worst == pytest.approx(12.0 * 2 ** 0.5, abs=0.003)


@pytest.mark.parametrize("in_nwell", [True, False])
def test_latchup_area_inside_nwell_is_not_subject(tmp_path, in_nwell):
    shapes = tie(0, 0, 1, 1) + [(ACTIV, (5, 0, 60, 1))]
    if in_nwell:
        shapes.append((NWELL, (4, -1, 61, 2)))
    found = measure(tmp_path, shapes)["LU.b"]
    if in_nwell:
        assert (found.violations, found.worst) == (0, None)
        assert "no N+ Activ outside NWell" in found.line()
    else:
        assert found.violations == 1
        assert found.worst == pytest.approx(59.0, abs=0.003)


def test_latchup_without_tie_fails(tmp_path):
    found = measure(tmp_path, [(ACTIV, (5, 0, 10, 1))])["LU.b"]
    assert found.violations == 1
    assert "no substrate tie" in found.line()


# WIDE-LINE SPACE

@pytest.mark.parametrize("width, space, run, violations", [
    (0.5, 0.21, 2.0, 1),
    (0.5, 0.23, 2.0, 0),
    (0.5, 0.22, 2.0, 0),
    (0.29, 0.21, 2.0, 0),
    (0.3, 0.21, 2.0, 0),
    (0.5, 0.21, 0.9, 0),
    (0.5, 0.21, 1.0, 0),
    (0.5, 0.21, 1.1, 1),
])
def test_metal1_wide_line(tmp_path, width, space, run, violations):
    found = measure(tmp_path, pair(METAL1, width, space, run))
    assert found["M1.e"].violations == violations
    assert found["M1.f"].violations == 0
    if violations:
        assert found["M1.e"].worst == pytest.approx(space, abs=1e-6)


def test_metal1_narrow_line_is_not_subject(tmp_path):
    found = measure(tmp_path, pair(METAL1, 0.29, 0.21, 2.0))["M1.e"]
    assert found.worst is None
    assert "no Metal1 line wider than 0.3 um" in found.line()


@pytest.mark.parametrize("layer, name", [(METAL1, "M1.f"), (METAL5, "M5.f")])
@pytest.mark.parametrize("width, run, space, violations", [
    (10.5, 11.0, 0.5, 1),
    (10.5, 11.0, 0.7, 0),
    (10.5, 9.5, 0.5, 0),
    (9.5, 11.0, 0.5, 0),
])
def test_ten_micron_rule(tmp_path, layer, name, width, run, space, violations):
    found = measure(tmp_path, pair(layer, width, space, run, length=40.0))
    assert found[name].violations == violations
    assert found[name.replace(".f", ".e")].violations == 0
    if violations:
        assert found[name].worst == pytest.approx(space, abs=1e-6)


@pytest.mark.parametrize("layer, name", [
    (METAL2, "M2.e"), (METAL3, "M3.e"), (METAL4, "M4.e"), (METAL5, "M5.e")])
@pytest.mark.parametrize("space, violations", [(0.23, 1), (0.25, 0)])
def test_upper_metal_wide_line(tmp_path, layer, name, space, violations):
    found = measure(tmp_path, pair(layer, 0.5, space, 2.0))
    assert found[name].violations == violations
    assert found[name].worst == pytest.approx(space, abs=1e-6)
    assert found["M1.e"].worst is None


@pytest.mark.parametrize("space, run, in_ind, violations", [
    (4.5, 60.0, False, 1),
    (5.5, 60.0, False, 0),
    (4.5, 40.0, False, 0),
    (4.5, 60.0, True, 0),
])
def test_topmetal2_wide_line(tmp_path, space, run, in_ind, violations):
    shapes = pair(TOPMETAL2, 6.0, space, run, length=80.0, neighbour=2.0)
    if in_ind:
        shapes.append((IND, (-1.0, -1.0, 7.0, 81.0)))
    found = measure(tmp_path, shapes)["TM2.bR"]
    assert found.violations == violations
    if violations:
        assert found.worst == pytest.approx(space, abs=1e-6)


def test_two_wide_lines_side_by_side(tmp_path):
    found = measure(tmp_path, pair(METAL1, 0.5, 0.21, 2.0, neighbour=0.5))["M1.e"]
    assert found.violations == 1
    assert found.worst == pytest.approx(0.21, abs=1e-6)


def test_notch_inside_one_shape(tmp_path):
    shapes = [(METAL1, (0.0, 0.0, 0.5, 5.0)), (METAL1, (0.71, 0.0, 1.21, 5.0)),
              (METAL1, (0.0, 5.0, 1.21, 5.5))]
    found = measure(tmp_path, shapes)["M1.e"]
    assert found.violations == 1
    assert found.worst == pytest.approx(0.21, abs=1e-6)


# COMMAND

def test_command_passes_a_clean_layout(tmp_path):
    shapes = tie(0, 0, 1, 1) + [(ACTIV, (5, 0, 20, 1))] + pair(METAL1, 0.5, 0.23, 2.0)
    done = run_command(write_gds(tmp_path / "core.gds", shapes))
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert [line.split()[0] for line in lines] == RULE_NAMES
    assert "M1.e violations = 0 worst_um = 0.230" in lines
    assert "M2.e violations = 0 worst_um = none (no Metal2 shapes)" in lines
    assert not any("worst_um = 0.000" in line for line in lines)


def test_command_fails_on_a_violation(tmp_path):
    done = run_command(write_gds(tmp_path / "core.gds", pair(METAL1, 0.5, 0.21, 2.0)))
    assert done.returncode == 1
    assert "M1.e violations = 1 worst_um = 0.210" in done.stdout.splitlines()


def test_command_fails_on_missing_file(tmp_path):
    done = run_command(tmp_path / "absent.gds")
    assert done.returncode != 0
    assert done.stdout == ""
    assert "cannot open" in done.stderr


def test_command_fails_on_garbage_file(tmp_path):
    path = tmp_path / "core.gds"
    path.write_bytes(b"this is not a stream file\n")
    done = run_command(path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "not a GDS stream" in done.stderr


def test_command_fails_on_truncated_file(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", pair(METAL1, 0.5, 0.23, 2.0)).read_bytes()
    path = tmp_path / "core.gds"
    path.write_bytes(whole[:len(whole) // 2])
    done = run_command(path)
    assert done.returncode != 0
    assert done.stdout == ""


def test_command_fails_without_top_cell(tmp_path):
    path = tmp_path / "core.gds"
    db.Layout().write(str(path))
    done = run_command(path)
    assert done.returncode != 0
    assert "no top cell" in done.stderr


def test_command_fails_on_empty_top_cell(tmp_path):
    path = tmp_path / "core.gds"
    layout = db.Layout()
    layout.create_cell("core")
    layout.write(str(path))
    done = run_command(path)
    assert done.returncode != 0
    assert "holds no shapes" in done.stderr
