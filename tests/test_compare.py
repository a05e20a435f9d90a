# ==============================================================================
# test_compare.py    schematic against extracted table of the layout note
# ==============================================================================
import pytest

from conftest import ROOT  # noqa: F401  (puts the project on the path)
from layout import compare


def write_values(path, offset, skip=None):
    lines = ["row,where,value,unit,netlist"]
    for number, corner in enumerate(compare.CORNERS):
        for row in compare.LOOP_ROWS:
            if (row, corner) != skip:
                lines.append(f"{row},{corner},{60 + number + offset},deg,x")
    for row in compare.WORST_ROWS:
        for sample, value in ((1, 70.0), (2, 52.5 + offset), (3, 80.0)):
            lines.append(f"{row},tt sample {sample},{value},dB,x")
    path.write_text("\n".join(lines) + "\n")


def doc(path):
    path.write_text(f"before\n{compare.BEGIN}\nold\n{compare.END}\nafter\n")


def test_table_reads_schematic_then_extracted(tmp_path):
    write_values(tmp_path / "s.csv", 0)
    write_values(tmp_path / "e.csv", -2)
    doc(tmp_path / "note.rst")
    assert compare.main([str(tmp_path / "s.csv"), str(tmp_path / "e.csv"), "--schematic-run", "a",
                         "--extracted-run", "b", "--doc", str(tmp_path / "note.rst")]) == 0
    text = (tmp_path / "note.rst").read_text()
    assert text.startswith("before\n") and text.endswith("after\n") and "\nold\n" not in text
    row = [line for line in text.splitlines() if line.startswith("pm_cm_slow (deg)")][0]
    assert row.endswith("63.0 / 61.0 64.0 / 62.0")
    assert "60.0 / 58.0" in row
    vdd = [line for line in text.splitlines() if line.startswith("psrr_vdd (dB)")][0]
    assert vdd.split()[-3:] == ["52.5", "/", "50.5"]


def test_missing_corner_fails(tmp_path):
    write_values(tmp_path / "s.csv", 0)
    write_values(tmp_path / "e.csv", 0, skip=("pm_dm_slow", "ff_hot"))
    doc(tmp_path / "note.rst")
    assert compare.main([str(tmp_path / "s.csv"), str(tmp_path / "e.csv"), "--schematic-run", "a",
                         "--extracted-run", "b", "--doc", str(tmp_path / "note.rst")]) == 1
    assert "\nold\n" in (tmp_path / "note.rst").read_text()


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "v.csv"
    path.write_text("row,where,value\npm_dm_fast,tt,n/a\n")
    with pytest.raises(compare.TableError):
        compare.read_values(path)
