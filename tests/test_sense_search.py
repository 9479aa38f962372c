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
CELLS = ["precharge", "write_driver", "sense_amplifier", "shift_mux"]
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
SPICE = KIT / "libs.tech" / "ngspice"
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

SENSE_AMPLIFIER = "xsense bl blb sae q vdd 0 sense_amplifier"
SENSE_ENABLE = "vs_sae s_sae 0 PWL("
OFFSET = re.compile(r"^offset_mv = (\S+)$", re.M)

# Input shift in mV, and whether sense enable is held low
CASES = {
    "none": (0.0, False),
    "plus": (20.0, False),
    "minus": (-20.0, False),
    "beyond": (150.0, False),
    "dead_enable": (0.0, True),
}


def shifted_deck(shift_mv, dead_enable):
    """The sense deck at typical with no mismatch, a DC source in series with BL and the kit's models."""
    title, body = DECK.read_text().split("\n", 1)
    assert body.count(SENSE_AMPLIFIER) == 1, "the sense amplifier instance has changed in the deck"
    body = body.replace(SENSE_AMPLIFIER, f"vshift bl_shifted bl DC {shift_mv}m\n"
                                         "xsense bl_shifted blb sae q vdd 0 sense_amplifier")
    if dead_enable:
        lines = body.splitlines()
        enable = [index for index, line in enumerate(lines) if line.startswith(SENSE_ENABLE)]
        assert len(enable) == 1, "the sense enable source has changed in the deck"
        lines[enable[0]] = "vs_sae s_sae 0 DC 0"
        body = "\n".join(lines) + "\n"
    header = [title, f".lib {SPICE / 'models' / 'cornerMOSlv.lib'} mos_tt",
              f".lib {SPICE / 'models' / 'cornerMOShv.lib'} mos_tt",
              ".temp 25", ".param vdd=1.2"]
    header += [f".include {ROOT / 'build' / 'cells' / f'{cell}.spice'}" for cell in CELLS]
    header.append(f".include {STDCELLS}")
    return "\n".join(header) + "\n" + body


def run_case(folder, name):
    shift_mv, dead_enable = CASES[name]
    folder.mkdir()
    (folder / "sense.sp").write_text(shifted_deck(shift_mv, dead_enable))
    shutil.copy(SPICE / ".spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    print(f"running the sense deck, case {name}")
    result = subprocess.run(["ngspice", "-b", "sense.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


@pytest.fixture(scope="module")
def logs(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    for path in [SPICE / ".spiceinit", STDCELLS] + [ROOT / "build" / "cells" / f"{cell}.spice" for cell in CELLS]:
        assert path.is_file(), f"{path} is missing (the kit, or make cells)"
    work = tmp_path_factory.mktemp("sense_search")

    # Run the cases two at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {name: pool.submit(run_case, work / name, name) for name in CASES}
        return {name: run.result() for name, run in runs.items()}


def offset_of(logs, name):
    status, log = logs[name]
    assert status == 0, log[-2000:]
    assert not re.search(r"^Error", log, re.M | re.I), log[-2000:]
    offsets = OFFSET.findall(log)
    assert len(offsets) == 1, log[-2000:]
    return float(offsets[0])


def test_matched_amplifier_has_no_offset(logs):
    assert offset_of(logs, "none") == pytest.approx(0.0, abs=2.0)


@pytest.mark.parametrize("name", ["plus", "minus"])
def test_shift_on_bl_moves_the_offset_by_its_negative(logs, name):
    # BL raised by the shift lets a differential that much smaller flip Q high
    shift_mv = CASES[name][0]
    expected = offset_of(logs, "none") - shift_mv
    assert offset_of(logs, name) == pytest.approx(expected, abs=2.0)
    assert offset_of(logs, name) == pytest.approx(-shift_mv, abs=2.0)


@pytest.mark.parametrize("name", ["beyond", "dead_enable"])
def test_failed_check_prints_the_error_and_no_offset(logs, name):
    _, log = logs[name]
    assert "Error: the sense amplifier did not resolve 100 mV both ways" in log
    assert not OFFSET.search(log)
    assert "bisection step" not in log
