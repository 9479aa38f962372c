"""Cell counts of the typed-out macro netlists"""
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SLICE_CELLS = 8


def subcircuits(text):
    """Map each subcircuit's name to its list of instance lines, continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    bodies, name = {}, None
    for line in joined:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            bodies[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0].lower() == "x":
            bodies[name].append(words)
    return bodies


def instances(body, cell):
    return [words for words in body if words[-1] == cell]


def real_cells(bodies, macro):
    """Storing cells of a macro: eight in each drawn slice and the bitcells of its columns."""
    total = 0
    for column in bodies[macro]:
        cell = column[-1]
        if cell in ("column", "column_reduced"):
            body = bodies[cell]
            total += SLICE_CELLS * len(instances(body, "column_slice")) + len(instances(body, "bitcell"))
    return total


@pytest.fixture(scope="module")
def netlists():
    # make test checks first that these committed files match their generator
    text = "\n".join((ROOT / "spice" / name).read_text() for name in ("column.sp", "walspar.sp"))
    return subcircuits(text)


def test_full_column_stores_32_words(netlists):
    body = netlists["column"]
    assert len(instances(body, "column_slice")) == 1
    assert len(instances(body, "bitcell")) == 32 - SLICE_CELLS
    assert not instances(body, "bitcell_load")


def test_reduced_column_loads_the_upper_rows(netlists):
    body = netlists["column_reduced"]
    assert len(instances(body, "column_slice")) == 1
    assert len(instances(body, "bitcell_load")) == 32 - SLICE_CELLS
    assert not instances(body, "bitcell")


def test_full_macro_holds_544_real_cells(netlists):
    assert len(instances(netlists["walspar"], "column")) == 17
    assert real_cells(netlists, "walspar") == 17 * 32


def test_reduced_macro_is_named_apart(netlists):
    assert len(instances(netlists["walspar_reduced"], "column_reduced")) == 17
    assert not instances(netlists["walspar_reduced"], "column")
    assert real_cells(netlists, "walspar_reduced") == 17 * SLICE_CELLS


def test_every_wordline_reaches_every_column(netlists):
    for macro in ("walspar", "walspar_reduced"):
        for column in netlists[macro]:
            if column[-1].startswith("column"):
                wordlines = [word for word in column if re.fullmatch(r"wl\d+", word, re.I)]
                assert sorted(int(word[2:]) for word in wordlines) == list(range(32)), macro


def test_counter_counts_a_dropped_cell(netlists):
    # A column that lost one bitcell must show in the count
    body = [words for words in netlists["column"] if words[0].lower() != "xcell31"]
    broken = dict(netlists, column=body)
    assert real_cells(broken, "walspar") == 17 * 32 - 17
