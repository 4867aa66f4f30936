import os
import subprocess
import sys

import pytest

from conftest import DECKS, ROOT

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")


def wrap(top, output, *views):
    views = views or ("top_logic",)
    command = [
        sys.executable, str(ROOT / "tests" / "logic" / "logic_wrapper.py"),
        str(DECKS / "logic_wrapper_top.spice"), top, str(output),
        "--cells", os.path.join(KIT, "spice", "sg13g2_stdcell.spice"),
        "--cells", str(DECKS / "logic_wrapper_block.spice"),
        "--verilog", os.path.join(KIT, "verilog", "sg13g2_stdcell.v"),
        "--verilog", str(DECKS / "logic_wrapper_block.v"),
    ]
    for view in views:
        command += ["--view", view]
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


def test_logic_written_and_analog_left_out(tmp_path):
    output = tmp_path / "top.v"
    result = wrap("top", output)
    assert result.returncode == 0, result.stderr
    assert "left out as analog: xbias (analog_cell)" in result.stdout
    text = output.read_text()
    assert "xbias" not in text and "RAIL" not in text
    assert "sg13g2_inv_1 xinvert (.Y(CLK_B), .A(CLK));" in text
    assert "sg13g2_dlhq_1 xhold (.Q(HELD), .D(D0), .GATE(1'b1));" in text
    assert "block xblock (.clk(CLK_B), .d({HELD, D1}), .q({Q0, Q1}), .en(EN));" in text


def test_ports_follow_the_top_and_the_analog_nets(tmp_path):
    output = tmp_path / "top.v"
    assert wrap("top", output).returncode == 0
    ports = [line.split()[-1].rstrip(",") for line in output.read_text().splitlines()
             if line.lstrip().startswith(("input ", "output "))]
    assert ports == ["CLK", "D0", "D1", "Q1", "OUT", "EN"]
    assert "  wire Q0;" in output.read_text()


def test_views_rename_the_block(tmp_path):
    output = tmp_path / "top.v"
    assert wrap("top", output, "top_logic", "top_logic_gates:block=block_gates").returncode == 0
    text = output.read_text()
    assert "module top_logic (" in text and "module top_logic_gates (" in text
    assert text.count("  block xblock") == 1 and text.count("  block_gates xblock") == 1


@pytest.mark.parametrize("top, message", [
    ("bad_switched", "net RAIL is a switched supply and reaches a logic pin"),
    ("bad_analog_driver", "net FROM_ANALOG is read by the logic but driven outside it"),
    ("bad_pin_count", "xinvert has 3 nodes for the 4 pins of sg13g2_inv_1"),
    ("missing", "no subcircuit missing"),
])
def test_refused(tmp_path, top, message):
    output = tmp_path / "top.v"
    result = wrap(top, output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()
