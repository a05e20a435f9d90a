# ==============================================================================
# test_current_density.py    drawn widths against current on small GDS files
# ==============================================================================
import os
import subprocess
import sys

from conftest import ROOT

SCRIPT = ROOT / "layout" / "current_density.py"
TABLE = ROOT / "layout" / "currents.toml"
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable

# A Metal4 trunk labelled NET, a via stack down to a Metal2 stub 0.26 um wide
WRITER = """
import sys
import klayout.db as db
path, net, width = sys.argv[1], sys.argv[2], float(sys.argv[3])
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("probe")
um = lambda value: int(round(value * 1000))
def box(layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(layer, 0)).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
box(50, 0, 0, 20, width)
box(49, 1, width / 2 - 0.095, 1.19, width / 2 + 0.095)
box(30, 0.5, width / 2 - 0.3, 1.7, width / 2 + 0.3)
box(29, 1, width / 2 - 0.095, 1.19, width / 2 + 0.095)
box(10, 0.965, -8, 1.225, width / 2 + 0.3)
cell.shapes(layout.layer(50, 2)).insert(db.Text(net, db.Trans(db.Point(um(10), um(width / 2)))))
layout.write(path)
"""


def make_gds(folder, net="VDD", width=1.2):
    path = folder / f"{net}_{width}.gds"
    subprocess.run([PYTHON, "-c", WRITER, str(path), net, str(width)], check=True, timeout=60)
    return path


def make_table(folder, current, unit=0.09, trunk=("Metal4",), unit_layers=("Metal2",)):
    limits = TABLE.read_text().split("[[net]]")[0]
    listed = lambda layers: "[" + ", ".join(f'"{layer}"' for layer in layers) + "]"
    path = folder / "table.toml"
    path.write_text(limits + f"""
[[net]]
name       = "VDD"
current_ma = {current}
unit_ma    = {unit}
trunk      = {listed(trunk)}
unit       = {listed(unit_layers)}
reason     = "test"
""")
    return path


def run(gds, table):
    return subprocess.run([PYTHON, str(SCRIPT), str(gds), "--table", str(table)],
                          capture_output=True, text=True, timeout=60)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_wide_enough_passes(tmp_path):
    result = run(make_gds(tmp_path, width=1.2), make_table(tmp_path, 2.2))
    assert result.returncode == 0, result.stdout
    assert "PASS  VDD Metal4 trunk: 2.2 mA needs 1.100 um, 0 narrower places" in result.stdout
    assert "PASS  VDD Metal2 unit: 0.09 mA needs 0.200 um" in result.stdout


def test_half_the_width_fails(tmp_path):
    result = run(make_gds(tmp_path, width=0.55), make_table(tmp_path, 2.2))
    assert result.returncode == 1
    assert "FAIL  VDD Metal4 trunk: 2.2 mA needs 1.100 um" in result.stdout


def test_twice_the_current_fails(tmp_path):
    result = run(make_gds(tmp_path, width=1.2), make_table(tmp_path, 4.4))
    assert result.returncode == 1
    assert "FAIL  VDD Metal4 trunk: 4.4 mA needs 2.200 um" in result.stdout


def test_narrow_line_carries_its_own_current(tmp_path):
    gds = make_gds(tmp_path, width=1.2)
    within = run(gds, make_table(tmp_path, 2.2, unit=0.5))
    assert within.returncode == 0, within.stdout
    beyond = run(gds, make_table(tmp_path, 2.2, unit=0.7))
    assert beyond.returncode == 1
    assert "FAIL  VDD Metal2 unit: 0.7 mA needs 0.350 um" in beyond.stdout


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_net_fails(tmp_path):
    result = run(make_gds(tmp_path, net="VSS"), make_table(tmp_path, 2.2))
    assert result.returncode == 1
    assert "could not run: net VDD not found" in result.stdout


def test_missing_layer_fails(tmp_path):
    result = run(make_gds(tmp_path), make_table(tmp_path, 2.2, trunk=("Metal4", "Metal5")))
    assert result.returncode == 1
    assert "could not run: net VDD has no Metal5" in result.stdout


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "none.gds", make_table(tmp_path, 2.2))
    assert result.returncode == 1
    assert "could not run: no GDS" in result.stdout


def test_layer_without_limit_fails(tmp_path):
    result = run(make_gds(tmp_path), make_table(tmp_path, 2.2, trunk=("TopMetal2",)))
    assert result.returncode == 1
    assert "no limit for TopMetal2" in result.stdout
