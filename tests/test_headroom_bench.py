# ==============================================================================
# test_headroom_bench.py    device map of the headroom bench
# ==============================================================================
import importlib.util

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("headroom_bench", ROOT / "benches" / "headroom.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def netlist(lines):
    return "\n".join([".subckt core VDD VSS A B"] + lines + [".ends core"]) + "\n"


def test_instances_found_by_nets_with_source_and_drain_either_way():
    text = netlist(["X7 VDD gpp OUTP VDD sg13_hv_pmos w=96u l=0.5u",
                    "X9 OUTP gnp VSS VSS sg13_hv_nmos w=64u l=0.6u"])
    devices = bench.subckt_devices(text, "core")
    assert devices[("sg13_hv_pmos", "outp", "gpp", "vdd", "vdd")] == "x7"
    assert devices[("sg13_hv_nmos", "outp", "gnp", "vss", "vss")] == "x9"


def test_every_schematic_device_maps_to_itself():
    text = (ROOT / "cells" / "core.spice").read_text()
    mapping = bench.device_map(text)
    assert mapping["xm1"] == "xm1" and mapping["xmncp"] == "xmncp"
    assert len(mapping) == len(set(mapping.values()))


def test_missing_device_fails():
    text = netlist(["X7 VDD gpp OUTP VDD sg13_hv_pmos w=96u l=0.5u"])
    with pytest.raises(bench.BenchError, match="not in the core netlist"):
        bench.device_map(text)


def test_two_devices_on_the_same_nets_fail():
    text = netlist(["X1 A B VSS VSS sg13_hv_nmos w=1u l=1u",
                    "X2 VSS B A VSS sg13_hv_nmos w=1u l=1u"])
    with pytest.raises(bench.BenchError, match="share the nets"):
        bench.subckt_devices(text, "core")


def test_deck_lists_are_renamed():
    mapping = {name: f"x{index}" for index, name in enumerate(
        bench.subckt_devices((ROOT / "cells" / "core.spice").read_text(), "core").values())}
    deck = bench.mapped_deck(mapping)
    assert not any(line.startswith(".include cells/core.spice") for line in deck)
    core_p = next(line for line in deck if line.strip().startswith("set core_p"))
    assert "xmt" not in core_p.split() and mapping["xmt"] in core_p.split()
