# ==============================================================================
# test_logic_simulate.py    figure lines of the controller testbenches
# ==============================================================================
import importlib.util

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
