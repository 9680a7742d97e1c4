# ----------------------------------------------------------------------------
# test_ctrl_netlist.py  SPICE netlist of the routed control block
# ----------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def convert(tmp_path, verilog, spef):
    out = tmp_path / "dsa_ctrl.sp"
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "ctrl_netlist.py"), "--verilog", str(verilog),
                           "--spef", str(spef), "--out", str(out)], capture_output=True, text=True)
    return done, out


def test_cells_take_the_kits_pin_order_and_the_nets_their_wire_load(tmp_path):
    done, out = convert(tmp_path, CASES / "ctrl_tiny.v", CASES / "ctrl_tiny.spef")
    assert done.returncode == 0, done.stderr
    text = out.read_text()

    # sg13g2_dlhrq_1 is Q D GATE RESET_B VDD VSS, named after the net it drives
    assert re.search(r"(?m)^xcode_0\s+code_0 D0 LE RSTB VDD VSS\s+sg13g2_dlhrq_1$", text)
    assert re.search(r"(?m)^xB0\s+B0 net1 VDD VSS\s+sg13g2_buf_1$", text)

    # an unconnected output gets a node of its own
    assert re.search(r"(?m)^xclkload0\s+xclkload0_y_open LE VDD VSS\s+sg13g2_inv_1$", text)

    # pF in the SPEF, fF in the netlist
    assert re.search(r"(?m)^xw_code_0\s+code_0\s+VSS\s+cparasitic\s+c=1\.500f$", text)
    assert re.search(r"(?m)^xw_B0\s+B0\s+VSS\s+cparasitic\s+c=4\.000f$", text)

    # the latch starts from its reset state
    assert ".nodeset v(xcode_0.qint)=0" in text


def test_a_cell_that_the_kit_lacks_fails(tmp_path):
    verilog = tmp_path / "bad.v"
    verilog.write_text((CASES / "ctrl_tiny.v").read_text().replace("sg13g2_buf_1 output1", "sg13g2_buf_99 output1"))
    done, out = convert(tmp_path, verilog, CASES / "ctrl_tiny.spef")
    assert done.returncode != 0 and "sg13g2_buf_99" in done.stderr
    assert not out.exists()


def test_a_garbled_netlist_fails(tmp_path):
    verilog = tmp_path / "bad.v"
    verilog.write_text((CASES / "ctrl_tiny.v").read_text().replace(".A(net1),", ".A(net1),,"))
    done, out = convert(tmp_path, verilog, CASES / "ctrl_tiny.spef")
    assert done.returncode != 0
    assert not out.exists()


def test_a_spef_net_missing_from_the_netlist_fails(tmp_path):
    spef = tmp_path / "bad.spef"
    spef.write_text((CASES / "ctrl_tiny.spef").read_text().replace("*1 net1", "*1 net7"))
    done, _ = convert(tmp_path, CASES / "ctrl_tiny.v", spef)
    assert done.returncode != 0 and "net7" in done.stderr


@pytest.mark.parametrize("missing", ["verilog", "spef"])
def test_a_missing_input_fails(tmp_path, missing):
    files = {"verilog": CASES / "ctrl_tiny.v", "spef": CASES / "ctrl_tiny.spef"}
    files[missing] = tmp_path / "absent"
    done, _ = convert(tmp_path, files["verilog"], files["spef"])
    assert done.returncode != 0 and "missing" in done.stderr


@pytest.mark.parametrize("config", ["signoff/skydsa.toml", "tools/crossings.toml"])
def test_every_cell_of_the_control_block_is_taken_from_the_kits_layout(config):
    import tomllib
    used = set(re.findall(r"(?m)^x\S+\s.*\s(sg13g2_\w+)$", (ROOT / "spice" / "dsa_ctrl.sp").read_text()))
    settings = tomllib.loads((ROOT / config).read_text())
    extracted = {cell["name"] for cell in settings["cell"] if cell.get("parasitics") == "c"}
    model = next(bench for bench in settings["bench"] if bench["name"] == "model")
    assert used and used <= extracted
    assert used <= set(model["cell"])
