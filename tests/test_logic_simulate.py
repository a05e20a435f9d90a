# ==============================================================================
# test_logic_simulate.py    controller figure lines and count checks
# ==============================================================================
import importlib.util
import subprocess

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("logic_simulate", ROOT / "logic" / "simulate.py")
simulate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(simulate)

LOG = """changes: 2515, samples: 10261, valid: 7017 (default counts)
miss: ready rose outside a track start at 7296.0 ns
checks = 2064798
failures = 3
logic/tests/mode_control_tb.sv:463: $finish called at 3309635100 (1ps)
"""


def test_known_figures():
    assert simulate.parse_figures(LOG, ["checks", "failures"]) == {"checks": 2064798, "failures": 3}


def test_figure_order_does_not_matter():
    swapped = LOG.replace("checks = 2064798\nfailures = 3", "failures = 3\nchecks = 2064798")
    assert simulate.parse_figures(swapped, ["checks", "failures"]) == {"checks": 2064798, "failures": 3}


@pytest.mark.parametrize("text", [
    LOG.replace("failures = 3\n", ""),
    LOG.replace("failures = 3", "failures = three"),
    LOG.replace("failures = 3", "failures: 3"),
    LOG + "failures = 0\n",
    "",
])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(ValueError):
        simulate.parse_figures(text, ["checks", "failures"])


# ------------------------------------------------------------------------------
# Count parameter checks
# ------------------------------------------------------------------------------

RTL = ROOT / "logic" / "mode_control.sv"


def elaborate(tool, tmp_path, change, startup):
    if tool == "iverilog":
        top = tmp_path / "top.sv"
        top.write_text(
            "module top;\n"
            "    logic clk, rst_n, speed_req, speed, track, ready;\n"
            f"    mode_control #(.CHANGE_CYCLES({change}), .STARTUP_CYCLES({startup})) dut (.*);\n"
            "endmodule\n")
        command = ["iverilog", "-g2012", "-s", "top", "-o", str(tmp_path / "top.vvp"), str(top), str(RTL)]
    else:
        command = ["yosys", "-p", f"read_slang {RTL} --top mode_control "
                   f"-G CHANGE_CYCLES={change} -G STARTUP_CYCLES={startup}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


@pytest.mark.parametrize("tool", ["iverilog", "yosys"])
@pytest.mark.parametrize("change, startup, message", [
    (11, 1200, "CHANGE_CYCLES must be at least"),
    (5, 1200, "CHANGE_CYCLES must be at least"),
    (30, 0, "STARTUP_CYCLES must be at least 1"),
])
def test_count_out_of_range_is_refused(tool, tmp_path, change, startup, message):
    returncode, text = elaborate(tool, tmp_path, change, startup)
    assert returncode != 0
    assert message in text


@pytest.mark.parametrize("tool", ["iverilog", "yosys"])
@pytest.mark.parametrize("change, startup", [(12, 1), (30, 1200)])
def test_smallest_and_default_counts_build(tool, tmp_path, change, startup):
    returncode, text = elaborate(tool, tmp_path, change, startup)
    assert returncode == 0, text
    assert "must be" not in text
