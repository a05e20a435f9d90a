# ==============================================================================
# test_merge_units.py    joining parallel units of an extracted netlist
# ==============================================================================
import subprocess
import sys

from conftest import CASES, ROOT

SCRIPT = ROOT / "layout" / "merge_units.py"


def run(source, target):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                          capture_output=True, text=True, timeout=60)


def instances(path):
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            found[fields[0]] = fields
    return found


def parameters(fields):
    return dict(item.split("=", 1) for item in fields if "=" in item)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_units_join_across_swapped_terminals(tmp_path):
    target = tmp_path / "merged.spice"
    result = run(CASES / "merge_units.spice", target)
    assert result.returncode == 0, result.stderr
    assert "4 units into 3 devices, 1 idle" in result.stdout
    devices = instances(target)

    # X0 and X1 are one device: X1 has drain and source the other way round
    joined = devices["X0"]
    assert joined[1:6] == ["OUT", "A", "VSS", "VSS", "sg13_hv_nmos"]
    values = parameters(joined)
    assert float(values["w"]) == 4e-6 and values["ng"] == "2"
    assert abs(float(values["ad"]) - 5e-12) < 1e-18
    assert abs(float(values["as"]) - 5e-12) < 1e-18
    assert abs(float(values["pd"]) - 14e-6) < 1e-12
    assert abs(float(values["ps"]) - 14e-6) < 1e-12
    assert "X1" not in devices


def test_other_gates_lengths_and_elements_stay(tmp_path):
    target = tmp_path / "merged.spice"
    assert run(CASES / "merge_units.spice", target).returncode == 0
    devices = instances(target)
    assert parameters(devices["X2"])["ng"] == "1"
    assert parameters(devices["X4"])["l"] == "1u"
    assert "X3" not in devices
    assert devices["X5"][3] == "rppd"
    assert "Cw0 OUT A 1.5e-15" in target.read_text()


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_and_garbled_inputs_fail(tmp_path):
    assert run(tmp_path / "absent.spice", tmp_path / "out.spice").returncode != 0
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("X0 D G S B sg13_hv_nmos w=2u l=0.5u ad=1p pd=4u as=abc ps=4u\n")
    result = run(garbled, tmp_path / "out.spice")
    assert result.returncode != 0 and "not a number" in result.stderr
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert run(empty, tmp_path / "out.spice").returncode != 0
