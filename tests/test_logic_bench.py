"""Logic bench figures"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "rtl" / "walspar_ctrl.sv"


def run_bench(netlist, build):
    environment = dict(os.environ, RTL_NETLIST=str(netlist), LOGIC_BUILD=str(build))
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    result = subprocess.run(["bash", str(ROOT / "scripts" / "logic_bench.sh")], env=environment,
                            capture_output=True, text=True, timeout=300)
    figures = dict(re.findall(r"^(failures|unknown_outputs) = (\d+)$", result.stdout, re.M))
    return result.returncode, {name: int(value) for name, value in figures.items()}


def variant(tmp_path, old, new):
    text = DESIGN.read_text()
    assert old in text
    path = tmp_path / "walspar_ctrl_variant.sv"
    path.write_text(text.replace(old, new))
    return path


def test_design_passes(tmp_path):
    status, figures = run_bench(DESIGN, tmp_path)
    assert status == 0
    assert figures == {"failures": 0, "unknown_outputs": 0}


def test_swapped_drivers_fail(tmp_path):
    # The output pins that drive sae and wle, whatever cells drive them
    sae = re.search(r"\.\w+\(sae\)", DESIGN.read_text()).group(0)
    wle = re.search(r"\.\w+\(wle\)", DESIGN.read_text()).group(0)
    netlist = variant(tmp_path, sae, sae.replace("(sae)", "(sae_swapped)"))
    netlist.write_text(netlist.read_text()
                       .replace(wle, wle.replace("(wle)", "(sae)")).replace("(sae_swapped)", "(wle)"))
    status, figures = run_bench(netlist, tmp_path)
    assert status == 0
    assert figures["failures"] > 0
    assert figures["unknown_outputs"] == 0


def test_unreset_data_is_unknown(tmp_path):
    netlist = variant(tmp_path, "if (!reset_released) data <= '0;\n    else                 data <= din;",
                      "data <= din;")
    status, figures = run_bench(netlist, tmp_path)
    assert status == 0
    assert figures["unknown_outputs"] > 0


def test_short_reset_synchroniser_fails(tmp_path):
    # With one stage, a request on the second edge after release is taken
    netlist = variant(tmp_path, "{reset_released, reset_meta} <= {reset_meta, 1'b1};",
                      "{reset_released, reset_meta} <= 2'b11;")
    status, figures = run_bench(netlist, tmp_path)
    assert status == 0
    assert figures["failures"] > 0


def test_missing_netlist_fails(tmp_path):
    status, figures = run_bench(CASES / "logic_absent.v", tmp_path)
    assert status != 0
    assert figures == {}


def test_garbled_netlist_fails(tmp_path):
    status, figures = run_bench(CASES / "logic_garbled.v", tmp_path)
    assert status != 0
    assert figures == {}
