"""Latch-up and wide-line spacing rules"""

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "layout_rules.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)

TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2))]


def write_layout(tmp_path, boxes, name="case.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, (left, bottom, right, top_edge) in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top_edge))
    path = tmp_path / name
    layout.write(str(path))
    return path


def run(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    violations = re.findall(r"^(\S+) violation at .*?: (?:gap )?([\d.]+|inf) um", result.stdout, re.MULTILINE)
    return result.returncode, figures, [(rule, float(value)) for rule, value in violations]


def lines(layer, width, gap, run_length, other_width=0.16, length=2.0):
    """A line of the given width and, beside it, a line whose run alongside is run_length"""
    return [(layer, (0, 0, width, length)),
            (layer, (width + gap, 0, width + gap + other_width, run_length))]


# LU.b, by the distance of the far end of an N+ area from the tie

@pytest.mark.parametrize("distance", [19.5, 20.5])
def test_latchup_distance(tmp_path, distance):
    path = write_layout(tmp_path, TIE + [(ACTIV, (5, 0, 1 + distance, 1))])
    code, figures, violations = run(path)
    assert float(figures["lu_b_worst_distance_um"]) == pytest.approx(distance, abs=0.01)
    if distance < 20:
        assert code == 0 and figures["lu_b_violations"] == "0" and violations == []
    else:
        assert code == 1 and figures["lu_b_violations"] == "1"
        assert violations[0][0] == "LU.b" and violations[0][1] == pytest.approx(distance, abs=0.01)


def test_latchup_diagonal_is_euclidean(tmp_path):
    path = write_layout(tmp_path, TIE + [(ACTIV, (15, 15, 15.5, 15.5))])
    code, figures, violations = run(path)
    assert code == 1
    assert violations[0][1] == pytest.approx(14.5 * 2 ** 0.5, abs=0.01)


@pytest.mark.parametrize("mirror", [1, -1])
def test_latchup_worst_in_both_orders(tmp_path, mirror):
    near = (ACTIV, (mirror * 5, 0, mirror * 13, 1))
    far = (ACTIV, (-mirror * 5, 0, -mirror * 19, 1))
    tie = [(ACTIV, (-0.5, 0, 0.5, 1)), (PSD, (-0.7, -0.2, 0.7, 1.2))]
    code, figures, _ = run(write_layout(tmp_path, tie + [near, far]))
    assert code == 0
    assert float(figures["lu_b_worst_distance_um"]) == pytest.approx(18.5, abs=0.01)


def test_latchup_wells(tmp_path):
    # Check that a pSD area in NWell is no tie, and that N+ in NWell is exempt
    pmos = [(ACTIV, (20, 0, 21, 1)), (PSD, (19.8, -0.2, 21.2, 1.2)), (NWELL, (19, -1, 22, 2))]
    ntap = [(ACTIV, (40, 0, 41, 1)), (NWELL, (39, -1, 42, 2))]
    n_plus = (ACTIV, (25, 0, 26, 1))
    code, figures, violations = run(write_layout(tmp_path, TIE + pmos + ntap + [n_plus]))
    assert code == 1
    assert figures["lu_b_n_plus_areas"] == "1" and figures["lu_b_substrate_ties"] == "1"
    assert violations == [("LU.b", pytest.approx(25.0, abs=0.01))]


# Spacing beside a wide line

@pytest.mark.parametrize("layer, rule, limit", [(METAL1, "M1.e", 0.22), (METAL3, "M3.e", 0.24)])
@pytest.mark.parametrize("gap", [0.20, 0.23, 0.24])
def test_wide_space(tmp_path, layer, rule, limit, gap):
    code, figures, violations = run(write_layout(tmp_path, TIE + lines(layer, 0.5, gap, 2.0, 0.2)))
    if gap < limit:
        assert code == 1 and violations == [(rule, pytest.approx(gap, abs=0.01))]
        assert figures["wide_space_violations"] == "1"
    else:
        assert code == 0 and violations == []


def test_narrow_lines_pass(tmp_path):
    code, figures, violations = run(write_layout(tmp_path, lines(METAL1, 0.3, 0.2, 2.0, 0.3)))
    assert code == 0 and violations == []
    assert figures["m1_e_wide_lines"] == "0"


@pytest.mark.parametrize("run_length", [0.9, 1.1])
def test_wide_space_run(tmp_path, run_length):
    code, _, violations = run(write_layout(tmp_path, lines(METAL1, 0.5, 0.2, run_length)))
    if run_length > 1:
        assert code == 1 and violations == [("M1.e", pytest.approx(0.2, abs=0.01))]
    else:
        assert code == 0 and violations == []


@pytest.mark.parametrize("gap, run_length, expected", [(0.5, 15, 1), (0.6, 15, 0), (0.5, 9, 0)])
def test_very_wide_space(tmp_path, gap, run_length, expected):
    boxes = lines(METAL2, 12, gap, run_length, other_width=1, length=20)
    code, figures, violations = run(write_layout(tmp_path, boxes))
    assert figures["m2_f_wide_lines"] == "1"
    assert violations == [("M2.f", pytest.approx(gap, abs=0.01))] * expected
    assert code == expected


@pytest.mark.parametrize("width, gap, expected", [(6, 4, 1), (6, 5, 0), (4.9, 4, 0)])
def test_topmetal2_space(tmp_path, width, gap, expected):
    boxes = lines(TOPMETAL2, width, gap, 60, other_width=2, length=60)
    code, _, violations = run(write_layout(tmp_path, boxes))
    assert violations == [("TM2.bR", pytest.approx(gap, abs=0.01))] * expected
    assert code == expected


# Inputs that must fail

def test_missing_file(tmp_path):
    code, figures, _ = run(tmp_path / "absent.gds")
    assert code != 0 and figures == {}


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("HEADER 600\nthis is not a stream file\n")
    code, figures, _ = run(path)
    assert code != 0 and figures == {}


def test_empty_layout(tmp_path):
    code, figures, _ = run(write_layout(tmp_path, []))
    assert code != 0 and figures == {}


def test_missing_top_cell(tmp_path):
    code, figures, _ = run(write_layout(tmp_path, TIE), "column_slice")
    assert code != 0 and figures == {}
