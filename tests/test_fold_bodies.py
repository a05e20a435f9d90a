# ==============================================================================
# test_fold_bodies.py    rppd bodies folded into their resistors
# ==============================================================================
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

SCRIPT = ROOT / "layout" / "fold_bodies.py"


def run(netlist, bodies, target):
    return subprocess.run([sys.executable, str(SCRIPT), str(netlist), str(bodies), str(target)],
                          capture_output=True, text=True, timeout=60)


def capacitors(path):
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("C"):
            found[tuple(sorted(fields[1:3]))] = float(fields[3])
    return found


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_body_capacitors_split_between_their_nets(tmp_path):
    target = tmp_path / "folded.spice"
    result = run(CASES / "fold_bodies.spice", CASES / "fold_bodies.txt", target)
    assert result.returncode == 0, result.stderr
    assert "5 capacitors on 2 bodies folded, 2 ties dropped" in result.stdout
    found = capacitors(target)
    assert found == pytest.approx({
        ("A", "B"): 3.9e-15, ("A", "VSS"): 1.0e-15, ("A", "r_1"): 0.4e-15,
        ("B", "r_1"): 3.2e-15, ("VSS", "r_1"): 1.0e-15})
    text = target.read_text()
    assert "Rfloat" not in text and "r_body" not in text
    assert text.rstrip().endswith(".ends core")


def test_total_capacitance_kept_but_for_self_couplings(tmp_path):
    target = tmp_path / "folded.spice"
    run(CASES / "fold_bodies.spice", CASES / "fold_bodies.txt", target)
    # 12.2 fF in, of which 0.2 fF (body to body across r_1) and 2.5 fF
    # (body to its own net r_1) join a net to itself
    assert sum(capacitors(target).values()) == pytest.approx(9.5e-15)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_floating_node_that_is_no_body_fails(tmp_path):
    netlist = tmp_path / "floating.spice"
    netlist.write_text((CASES / "fold_bodies.spice").read_text().replace(
        "Cw4 A B 3e-15", "Cw4 A stray 3e-15"))
    result = run(netlist, CASES / "fold_bodies.txt", tmp_path / "out.spice")
    assert result.returncode == 1
    assert "nodes touch no device: stray" in result.stderr


def test_tie_of_a_node_that_is_no_body_fails(tmp_path):
    netlist = tmp_path / "tie.spice"
    netlist.write_text((CASES / "fold_bodies.spice").read_text().replace(
        "Rfloat1 r_body1", "Rfloat1 stray"))
    result = run(netlist, CASES / "fold_bodies.txt", tmp_path / "out.spice")
    assert result.returncode == 1
    assert "stray touches no device" in result.stderr


def test_body_net_on_no_device_fails(tmp_path):
    bodies = tmp_path / "bodies.txt"
    bodies.write_text((CASES / "fold_bodies.txt").read_text().replace("r_1 B", "r_1 C"))
    result = run(CASES / "fold_bodies.spice", bodies, tmp_path / "out.spice")
    assert result.returncode == 1
    assert "net C of body r_body1 is on no device" in result.stderr


def test_garbled_bodies_line_fails(tmp_path):
    bodies = tmp_path / "bodies.txt"
    bodies.write_text("r_body0 A\n")
    result = run(CASES / "fold_bodies.spice", bodies, tmp_path / "out.spice")
    assert result.returncode == 1
    assert "expected 'body net net x y'" in result.stderr


def test_missing_bodies_file_fails(tmp_path):
    result = run(CASES / "fold_bodies.spice", tmp_path / "none.txt", tmp_path / "out.spice")
    assert result.returncode == 1
    assert result.stderr.startswith("fold_bodies:")
