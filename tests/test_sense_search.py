"""Offset search of the sense testbench"""
import os
import pathlib
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "sense.sp"
SLICE = ROOT / "build" / "cells" / "column_slice.spice"
LOAD_ROW = ROOT / "build" / "cells" / "bitcell_load.spice"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
SPICE = KIT / "libs.tech" / "ngspice"
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

SENSE_AMPLIFIER = "xsense BL BLB SAE Q VDD_SENSE VSS sense_amplifier"
SENSE_ENABLE = "vs_sae s_sae 0 PWL("
FIGURE = re.compile(r"^(offset_\w+_mv|resolve_ns) = (\S+)$", re.M)
NO_TURN = "Error: the offset search found no turn inside 64 mV"
READ_WRONG = "Error: the sense amplifier read a 64 mV packet wrong"
WIDENED = re.compile(r"^read of 1: no turn between", re.M)

# Input shift in mV during the read of 0 and the read of 1, and whether sense enable is held low
CASES = {
    "none": (0.0, 0.0, False),
    "plus": (20.0, 20.0, False),
    "minus": (-20.0, -20.0, False),
    "zero_only": (20.0, 0.0, False),
    "one_only": (0.0, 20.0, False),
    "beyond": (-100.0, -100.0, False),
    "dead_enable": (0.0, 0.0, True),
}


def shifted_slice(shift_zero_mv, shift_one_mv):
    """The schematic slice with a DC source in series with its sense amplifier's BL input.

    The deck holds q_start at 1 during the read of 0 and at 0 during the read of 1,
    so the source takes each read's own shift.
    """
    text = SLICE.read_text()
    assert text.count(SENSE_AMPLIFIER) == 1, "the sense amplifier instance has changed in the slice"
    shift = f"({shift_zero_mv}*q_start + {shift_one_mv}*(1 - q_start))*1e-3"
    return text.replace(SENSE_AMPLIFIER, f"vshift bl_shifted BL DC {{{shift}}}\n"
                                         "xsense bl_shifted BLB SAE Q VDD_SENSE VSS sense_amplifier")


def shifted_deck(name):
    """The sense deck at typical with no mismatch, the kit's models and the shifted schematic slice."""
    shift_zero_mv, shift_one_mv, dead_enable = CASES[name]
    title, body = DECK.read_text().split("\n", 1)
    assert "q_start" in body and "alterparam q_start" in body, "the deck no longer sets q_start for each read"
    body = body.replace("$ROOT", str(ROOT))
    if dead_enable:
        lines = body.splitlines()
        enable = [index for index, line in enumerate(lines) if line.startswith(SENSE_ENABLE)]
        assert len(enable) == 1, "the sense enable source has changed in the deck"
        lines[enable[0]] = "vs_sae s_sae 0 DC 0"
        body = "\n".join(lines) + "\n"
    header = [title, f".lib {SPICE / 'models' / 'cornerMOSlv.lib'} mos_tt",
              f".lib {SPICE / 'models' / 'cornerMOShv.lib'} mos_tt",
              ".temp 25", ".param vdd=1.2", f".include {STDCELLS}", ".include slice.spice"]
    return "\n".join(header) + "\n" + body, shifted_slice(shift_zero_mv, shift_one_mv)


def run_case(folder, name):
    folder.mkdir()
    deck, slice_netlist = shifted_deck(name)
    (folder / "sense.sp").write_text(deck)
    (folder / "slice.spice").write_text(slice_netlist)
    shutil.copy(SPICE / ".spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    print(f"running the sense deck, case {name}")
    result = subprocess.run(["ngspice", "-b", "sense.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=600)
    return result.returncode, result.stdout + result.stderr


@pytest.fixture(scope="module")
def logs(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    for path in [SPICE / ".spiceinit", STDCELLS, SLICE, LOAD_ROW]:
        assert path.is_file(), f"{path} is missing (the kit, or make cells layout)"
    work = tmp_path_factory.mktemp("sense_search")

    # Run the cases two at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {name: pool.submit(run_case, work / name, name) for name in CASES}
        return {name: run.result() for name, run in runs.items()}


def figures_of(logs, name):
    status, log = logs[name]
    assert status == 0, log[-2000:]
    assert not re.search(r"^Error", log, re.M | re.I), log[-2000:]
    found = FIGURE.findall(log)
    names = [figure for figure, _ in found]
    assert sorted(names) == sorted(set(names)), log[-2000:]
    assert set(names) == {"offset_read0_mv", "offset_read1_mv", "offset_high_mv", "offset_low_mv",
                          "offset_mean_mv", "resolve_ns"}, log[-2000:]
    return {figure: float(value) for figure, value in found}


def test_matched_amplifier_has_no_offset(logs):
    figures = figures_of(logs, "none")
    assert figures["offset_mean_mv"] == pytest.approx(0.0, abs=2.0)
    # The latch's pull-ups load OUT_BL and OUT_BLB by the state that Q holds
    # (a pull-up whose drain sits at VDD adds more gate charge as its output
    # falls than one whose drain sits at VSS), so each read turns a little
    # toward the other state: +1.7 and -2.7 mV on the schematic slice, about
    # 1 mV each way on the drawn one.
    for figure in ["offset_read0_mv", "offset_read1_mv"]:
        assert figures[figure] == pytest.approx(0.0, abs=3.5)
    assert 0.0 <= figures["offset_read0_mv"] - figures["offset_read1_mv"] < 5.0
    assert 0.1 < figures["resolve_ns"] < 2.0


@pytest.mark.parametrize("name", ["plus", "minus"])
def test_shift_on_bl_moves_both_reads_by_its_negative(logs, name):
    # BL raised by the shift lets a differential that much smaller read 1
    shift_mv = CASES[name][0]
    base, figures = figures_of(logs, "none"), figures_of(logs, name)
    for figure in ["offset_read0_mv", "offset_read1_mv", "offset_high_mv", "offset_low_mv", "offset_mean_mv"]:
        assert figures[figure] == pytest.approx(base[figure] - shift_mv, abs=1.0)


@pytest.mark.parametrize("name", ["zero_only", "one_only"])
def test_the_worse_read_is_taken_either_way(logs, name):
    shift_zero_mv, shift_one_mv, _ = CASES[name]
    base, figures = figures_of(logs, "none"), figures_of(logs, name)
    zero = base["offset_read0_mv"] - shift_zero_mv
    one = base["offset_read1_mv"] - shift_one_mv
    assert figures["offset_read0_mv"] == pytest.approx(zero, abs=1.0)
    assert figures["offset_read1_mv"] == pytest.approx(one, abs=1.0)
    assert figures["offset_high_mv"] == pytest.approx(max(zero, one), abs=1.0)
    assert figures["offset_low_mv"] == pytest.approx(min(zero, one), abs=1.0)
    assert figures["offset_mean_mv"] == pytest.approx((zero + one) / 2, abs=1.0)

    # The read of 1 starts beside the read of 0's turn, 20 mV off here
    assert WIDENED.search(logs[name][1])


def test_close_reads_keep_the_narrow_window(logs):
    assert not WIDENED.search(logs["none"][1])


@pytest.mark.parametrize("name, message", [("beyond", NO_TURN), ("dead_enable", READ_WRONG)])
def test_failed_search_prints_the_error_and_no_figure(logs, name, message):
    _, log = logs[name]
    assert message in log
    assert not FIGURE.search(log)
