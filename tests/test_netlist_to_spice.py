"""SPICE writer for the synthesised sequencer"""

import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KIT_CELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
             / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice")
PORTS = ["clk", "enable", "data", "gated", "q"]

specification = importlib.util.spec_from_file_location(
    "netlist_to_spice", ROOT / "scripts" / "netlist_to_spice.py")
netlist_to_spice = importlib.util.module_from_spec(specification)
specification.loader.exec_module(netlist_to_spice)


def write(case, tmp_path, ports=PORTS, cells=KIT_CELLS):
    output = tmp_path / "out.spice"
    arguments = [str(CASES / case), "--cells", str(cells), "--top", "tiny",
                 "-o", str(output), "--ports", *ports]
    return netlist_to_spice.main(arguments), output


def test_kit_pin_order():
    cells = netlist_to_spice.read_subcircuits(KIT_CELLS)
    assert cells["sg13g2_lgcp_1"] == ["GCLK", "CLK", "GATE", "VDD", "VSS"]
    assert cells["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert cells["sg13g2_a21oi_1"] == ["Y", "A1", "A2", "B1", "VDD", "VSS"]


def test_known_answer(tmp_path):
    status, output = write("logic_tiny.v", tmp_path)
    assert status == 0
    assert output.read_text() == (CASES / "logic_tiny.spice").read_text()


@pytest.mark.parametrize("case, reason", [
    ("logic_missing_cell.v", "sg13g2_nand2b_7 of instance select is not in the kit"),
    ("logic_garbled.v", "line 35: expected ','"),
    ("logic_constant.v", "constant 1'b0 must come from a tie cell"),
    ("logic_open_pin.v", "pin A of drive (sg13g2_buf_4) is not connected"),
    ("logic_shorted_ports.v", "ports DATA0 and Q0 are the same net"),
    ("logic_absent.v", "No such file"),
])
def test_bad_netlist_fails(case, reason, tmp_path, capsys):
    status, output = write(case, tmp_path)
    assert status != 0
    assert reason in capsys.readouterr().err
    assert not output.exists()


def test_port_list_must_match(tmp_path):
    status, _ = write("logic_tiny.v", tmp_path, ports=["clk", "enable", "data", "q"])
    assert status != 0
    status, _ = write("logic_tiny.v", tmp_path, ports=PORTS + ["spare"])
    assert status != 0


def test_missing_cell_file_fails(tmp_path):
    status, _ = write("logic_tiny.v", tmp_path, cells=tmp_path / "absent.spice")
    assert status != 0
