"""Measures of the timing-yield model's read samples"""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import arraymeasure  # noqa: E402
from model import bench, decks  # noqa: E402

SUPPLY = 1.2
NS = 1e-9
STEP = 0.01


def sample_waves(samples):
    """Ideal waves: each sample a 0.2 ns linear wordline edge and a linear bitline fall at its own rate.

    samples holds (read current in uA, bitline fall in V/ns, stored 0 kept).
    """
    time = [index * STEP * NS for index in range(int(decks.READ_STOP_NS / STEP) + 1)]
    rise_start = (decks.READ_NS + 0.1) * NS
    vectors = {}
    for number, (current, rate, kept) in enumerate(samples):
        wordline, bitline, bitline_bar, supply_current, node = [], [], [], [], []
        for when in time:
            held = decks.HELD_READ_NS[0] * NS < when < decks.HELD_READ_NS[1] * NS
            if when < rise_start:
                level = SUPPLY if held else 0.0
            else:
                level = min(SUPPLY, SUPPLY * (when - rise_start) / (0.2 * NS))
            wordline.append(level)
            half = rise_start + 0.1 * NS
            fall = max(0.0, (when - half) / NS * rate) if when > half else 0.0
            bitline.append(SUPPLY - fall)
            bitline_bar.append(SUPPLY)
            supply_current.append(current * 1e-6 if held else 0.0)
            node.append(0.05 if kept or when < decks.CURRENT_WINDOW_NS[0] * NS else SUPPLY)
        vectors[f"v(wl{number})"] = wordline
        vectors[f"v(bl{number})"] = bitline
        vectors[f"v(blb{number})"] = bitline_bar
        vectors[f"i(vpre{number})"] = supply_current
        vectors[f"v(xcell{number}.q)"] = node
    return arraymeasure.Waves(time, vectors)


def test_known_read():
    # Wordline crosses VDD/2 0.1 ns into its 0.2 ns edge and 0.9 VDD 0.08 ns later;
    # a 0.25 V/ns fall from that crossing splits the bitlines by 100 mV in 0.4 ns
    currents, rises, delays = bench.read_timing(sample_waves([(8.0, 0.25, True)]), 1, SUPPLY)
    assert currents == pytest.approx([8.0], rel=1e-6)
    assert rises == pytest.approx([0.08], abs=0.002)
    assert delays == pytest.approx([0.4], abs=0.002)


def test_samples_keep_their_own_order():
    currents, _, delays = bench.read_timing(sample_waves([(8.0, 0.5, True), (4.0, 0.125, True)]), 2, SUPPLY)
    assert currents == pytest.approx([8.0, 4.0], rel=1e-6)
    assert delays == pytest.approx([0.2, 0.8], abs=0.002)


def test_flipped_cell_fails():
    with pytest.raises(arraymeasure.MeasureError, match="lost its stored 0"):
        bench.read_timing(sample_waves([(8.0, 0.25, False)]), 1, SUPPLY)


def test_bitline_that_never_splits_fails():
    with pytest.raises(arraymeasure.MeasureError):
        bench.read_timing(sample_waves([(8.0, 0.0, True)]), 1, SUPPLY)


def test_missing_sample_fails():
    with pytest.raises(arraymeasure.MeasureError, match="missing"):
        bench.read_timing(sample_waves([(8.0, 0.25, True)]), 2, SUPPLY)


def test_printed_value_once():
    log = "column_ff = 4.343179e+01\ncell_ff = 3.955627e-01\n"
    assert bench.printed(log, "column_ff") == pytest.approx(43.43179)
    with pytest.raises(bench.BenchError):
        bench.printed(log, "precharge_ff")
    with pytest.raises(bench.BenchError):
        bench.printed(log + "column_ff = 1.0\n", "column_ff")
    with pytest.raises(bench.BenchError):
        bench.printed("column_ff = 4.3e+01,0.0e+00\n", "column_ff")


def test_mismatch_header_switches_both_families():
    header = ("* slow\n.lib /kit/models/cornerMOSlv.lib mos_ss\n.lib /kit/models/cornerMOShv.lib mos_ss\n"
              ".lib /kit/models/cornerRES.lib res_wcs\n.param vdd=1.08\n")
    switched = decks.mismatch_header(header)
    assert "cornerMOSlv.lib mos_ss_mismatch" in switched
    assert "cornerMOShv.lib mos_ss_mismatch" in switched
    assert "cornerRES.lib res_wcs\n" in switched


def test_header_without_the_kit_libraries_fails():
    with pytest.raises(ValueError):
        decks.mismatch_header("* nokit\n.lib /nokit/models.lib typical\n")


def test_read_deck_gives_every_sample_its_own_cell_and_loads():
    deck = decks.read_deck("* header", "cells.spice", "std.spice", "bitcell", 3, 40.0)
    assert deck.count(" bitcell\n") == 3
    assert deck.count(" bitcell_load\n") == 3 * decks.LOAD_COLUMNS
    assert deck.count(" wordline_driver\n") == 3
    assert "cbl2 bl2 0 40.000f" in deck


# Slice names in the model's column deck

def test_flat_slice_is_told_from_the_schematic_one():
    schematic = ".subckt column_slice BL BLB\nxcell0 BL BLB WL0 VDD VSS bitcell\n.ends column_slice\n"
    extracted = ".subckt column_slice BL BLB\nX0 xcell0_q WL0 BL VSS sg13_hv_nmos\n.ends column_slice\n"
    assert not decks.slice_is_extracted(schematic)
    assert decks.slice_is_extracted(extracted)
    with pytest.raises(ValueError):
        decks.slice_is_extracted(".subckt other A\n.ends other\n")


def test_initial_states_take_the_extracted_names():
    line = ".ic v(xspare.xcell3.q)={vdd*1} v(xspare.xcell3.qb)={vdd*0} v(q16)=0"
    assert decks.flat_names(line) == ".ic v(xspare.xcell3_q)={vdd*1} v(xspare.xcell3_qb)={vdd*0} v(q16)=0"
    assert decks.flat_names("xspare bl blb wl0") == "xspare bl blb wl0"
    assert decks.flat_names(".save v(xspare_upper.xcell9.q)") == ".save v(xspare_upper.xcell9.q)"
