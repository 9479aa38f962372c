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


def test_supply_ports(tmp_path):
    output = tmp_path / "out.spice"
    status = netlist_to_spice.main([
        str(CASES / "logic_tiny.v"), "--cells", str(KIT_CELLS), "--top", "tiny",
        "-o", str(output), "--ports", *PORTS,
        "--supply", "VDD_DRIVE=drive", "VDD_LOGIC=fl*", "VDD_DRIVE=comb*"])
    assert status == 0
    lines = output.read_text().splitlines()
    assert lines[1] == ".subckt tiny CLK ENABLE DATA0 DATA1 GATED Q0 Q1 VDD VDD_DRIVE VDD_LOGIC VSS"
    assert "Xdrive Q0 GATED VDD_DRIVE VSS sg13g2_buf_4" in lines
    assert "Xcombine Q1 DATA1 n_select_n ENABLE VDD_DRIVE VSS sg13g2_a21oi_1" in lines
    assert "Xflop_0 n_held_0 GATED DATA1 n_high VDD_LOGIC VSS sg13g2_dfrbpq_1" in lines
    assert "Xgate GATED CLK ENABLE VDD VSS sg13g2_lgcp_1" in lines
    assert "Xtie n_high VDD VSS sg13g2_tiehi" in lines


@pytest.mark.parametrize("supplies, reason", [
    (["VDD_DRIVE=nothing*"], "supply VDD_DRIVE=nothing* matches no instance"),
    (["VDD_DRIVE=drive", "VDD_OTHER=dr*"], "instance drive matches supplies VDD_DRIVE and VDD_OTHER"),
    (["VSS=drive"], "supply port VSS is not a valid name"),
    (["drive"], "supply 'drive' is not PORT=PATTERN"),
])
def test_bad_supply_fails(supplies, reason, tmp_path, capsys):
    output = tmp_path / "out.spice"
    status = netlist_to_spice.main([
        str(CASES / "logic_tiny.v"), "--cells", str(KIT_CELLS), "--top", "tiny",
        "-o", str(output), "--ports", *PORTS, "--supply", *supplies])
    assert status != 0
    assert reason in capsys.readouterr().err
    assert not output.exists()


# Wire load of logic_tiny.v, typed out as SPEF at test time
SPEF_HEADER = [
    '*SPEF "ieee 1481-1999"', '*DESIGN "tiny"', '*DATE "typed out by the SPICE writer test"', '*VENDOR "none"',
    '*PROGRAM "none"', '*VERSION "1"', '*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"', "*DIVIDER /",
    "*DELIMITER :", "*BUS_DELIMITER []", "*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY"]
SPEF_NAMES = ["clk", "enable", "data[0]", "data[1]", "q[0]", "q[1]", "gated", r"held\[0\]", "high", "select_n",
              "gate", r"flop\[0\]", "drive"]
SPEF_PORTS = [("clk", "I"), ("enable", "I"), ("data[0]", "I"), ("data[1]", "I"), ("q[0]", "O"), ("q[1]", "O"),
              ("gated", "O")]

# Net map index, total and its capacitances (node, or node pair for coupling, and value in pF)
SPEF_NETS = [
    (1, "0.0012", ["*P clk I", "*I *11:CLK I *D sg13g2_lgcp_1"],
     [("clk", "0.0005"), ("*11:CLK", "0.0007")], ["1 clk *11:CLK 12.5"]),
    (2, "0.0009", ["*P enable I", "*I *11:GATE I *D sg13g2_lgcp_1"],
     [("enable", "0.0004"), ("*11:GATE", "0.0003"), ("*11:GATE *7:1", "0.0002")], []),
    (3, "0.0003", [], [("data[0]", "0.0003")], []),
    (4, "0.0021", [], [("data[1]", "0.001"), ("*12:D", "0.0011")], []),
    (5, "0.0045", [], [("q[0]", "0.0045")], []),
    (6, "0.0006", [], [("q[1]", "0.0006")], []),
    (7, "0.0081", [], [("gated", "0.004"), ("*13:A", "0.004"), ("*7:1 *2:1", "0.0001")], []),
    (8, "0.0002", [], [("*12:Q", "0.0002")], []),
    (9, "0.00015", [], [("high", "0.00015")], []),
    (10, "0.0007", [], [("select_n", "0.0007")], []),
]


def tiny_spef(names=SPEF_NAMES, nets=SPEF_NETS):
    lines = SPEF_HEADER + ["", "*NAME_MAP"] + [f"*{index} {name}" for index, name in enumerate(names, start=1)]
    lines += ["", "*PORTS"] + [f"{name} {direction}" for name, direction in SPEF_PORTS]
    for index, total, connections, capacitances, resistances in nets:
        lines += ["", f"*D_NET *{index} {total}"]
        if connections:
            lines += ["*CONN"] + connections
        lines += ["*CAP"] + [f"{number} {node} {value}" for number, (node, value) in enumerate(capacitances, start=1)]
        if resistances:
            lines += ["*RES"] + resistances
        lines.append("*END")
    return "\n".join(lines) + "\n"


def spef_variant(name):
    """The tiny SPEF with one fault, by name."""
    if name == "missing_net":
        return tiny_spef(nets=SPEF_NETS[:-1])
    if name == "extra_net":
        return tiny_spef(SPEF_NAMES + ["spare"], SPEF_NETS + [(14, "0.0001", [], [("spare", "0.0001")], [])])
    if name == "garbled":
        return tiny_spef(nets=[(5, "0.0054", *net[2:]) if net[0] == 5 else net for net in SPEF_NETS])
    if name == "cut":
        text = tiny_spef()
        return text[:text.index("3 *7:1 *2:") + len("3 *7:1 *2:")]
    raise ValueError(name)


def write_routed(case, tmp_path, spef=None, load_cells=()):
    output = tmp_path / "out.spice"
    arguments = [str(CASES / case), "--cells", str(KIT_CELLS), "--top", "tiny",
                 "-o", str(output), "--ports", *PORTS]
    if spef is not None:
        arguments += ["--spef", str(spef)]
    if load_cells:
        arguments += ["--load-cells", *load_cells]
    return netlist_to_spice.main(arguments), output


def tiny_spef_file(tmp_path, text=None):
    path = tmp_path / "logic_tiny.spef"
    path.write_text(tiny_spef() if text is None else text)
    return path


def test_spef_known_capacitance():
    totals = netlist_to_spice.read_spef(tiny_spef())
    assert totals[("q", 0)] == pytest.approx(4.5e-15)
    assert totals[("held[0]", None)] == pytest.approx(0.2e-15)
    assert totals[("gated", None)] == pytest.approx(8.1e-15)
    assert len(totals) == 10


def test_spef_unit():
    text = tiny_spef().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    assert netlist_to_spice.read_spef(text)[("q", 0)] == pytest.approx(4.5e-18)


def test_wire_load_known_answer(tmp_path):
    status, output = write_routed("logic_tiny.v", tmp_path, spef=tiny_spef_file(tmp_path))
    assert status == 0
    assert output.read_text() == (CASES / "logic_tiny_wired.spice").read_text()


def test_wire_load_joins_assigned_nets(tmp_path):
    status, output = write_routed("logic_tiny.v", tmp_path, spef=tiny_spef_file(tmp_path))
    assert status == 0
    lines = output.read_text().splitlines()
    assert "Cwire_GATED GATED VSS 8.1f" in lines
    assert sum(line.startswith("Cwire_") for line in lines) == 10


@pytest.mark.parametrize("variant, reason", [
    ("missing_net", "net n_select_n is not in the SPEF"),
    ("extra_net", "SPEF net spare is not in the netlist"),
    ("garbled", "net q[0] totals 0.0054 but its capacitances sum to 0.0045"),
    ("cut", "SPEF: cannot read"),
])
def test_bad_spef_fails(variant, reason, tmp_path, capsys):
    status, output = write_routed("logic_tiny.v", tmp_path, spef=tiny_spef_file(tmp_path, spef_variant(variant)))
    assert status != 0
    assert reason in capsys.readouterr().err
    assert not output.exists()


@pytest.mark.parametrize("spef, reason", [("absent.spef", "No such file"), ("logic_tiny.v", "no *SPEF header")])
def test_missing_or_foreign_spef_fails(spef, reason, tmp_path, capsys):
    path = CASES / spef if spef == "logic_tiny.v" else tmp_path / spef
    status, output = write_routed("logic_tiny.v", tmp_path, spef=path)
    assert status != 0
    assert reason in capsys.readouterr().err
    assert not output.exists()


def test_clock_load_cell_may_leave_its_output_open(tmp_path):
    status, output = write_routed("logic_clock_load.v", tmp_path, load_cells=["clkload*"])
    assert status == 0
    assert "Xclkload0 nc_clkload0_Y GATED VDD VSS sg13g2_inv_2" in output.read_text().splitlines()


@pytest.mark.parametrize("case, load_cells, reason", [
    ("logic_clock_load.v", [], "pin Y of clkload0 (sg13g2_inv_2) is not connected"),
    ("logic_clock_load.v", ["load*"], "pin Y of clkload0 (sg13g2_inv_2) is not connected"),
    ("logic_clock_load_open_input.v", ["clkload*"], "pin A of clkload0 (sg13g2_inv_2) is not connected"),
    ("logic_open_pin.v", ["drive"], "pin A of drive (sg13g2_buf_4) is not connected"),
])
def test_other_open_pins_fail(case, load_cells, reason, tmp_path, capsys):
    status, output = write_routed(case, tmp_path, load_cells=load_cells)
    assert status != 0
    assert reason in capsys.readouterr().err
    assert not output.exists()
