# ==============================================================================
# test_note_tables.py    model note tables from a run folder
# ==============================================================================
import pytest

from conftest import ROOT  # noqa: F401  (puts the project on the path)
from model import note_tables


def write_run(spec, skip=None):
    for number, corner in enumerate(note_tables.CORNERS):
        lines = []
        for mode in ("fast", "slow"):
            for _, _, _, figure, _ in note_tables.PARAMETERS:
                lines.append(f"{figure.format(m=mode)} = {number + 1}.5")
        for _, _, source, figure, _ in note_tables.AGREEMENT:
            if source == "model":
                lines.append(f"{figure} = {-10 * (number + 1)}")
        folder = spec / "model" / corner
        folder.mkdir(parents=True)
        if corner != skip:
            (folder / "command.log").write_text("note: a line that is no figure\n"
                                                + "\n".join(lines) + "\n")
        folder = spec / "thd_fast" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"thd_dbc = {-80 - number}\n")


def note(path):
    marks = [m for pair in note_tables.MARKS.values() for m in pair]
    path.write_text("intro\n" + "\n".join(marks[:2]) + "\nmiddle\n" + "\n".join(marks[2:])
                    + "\nend\n")


def test_tables_in_corner_order(tmp_path):
    write_run(tmp_path / "spec")
    note(tmp_path / "model.rst")
    assert note_tables.main(["--spec", str(tmp_path / "spec"), "--note", str(tmp_path / "model.rst"),
                             "--run", "signoff run x", "--commit", "abc1234"]) == 0
    text = (tmp_path / "model.rst").read_text()
    assert text.startswith("intro\n") and "\nmiddle\n" in text and text.endswith("end\n")
    gbw = [line for line in text.splitlines() if line.split()[:2] == ["gbw", "fast"]][0]
    assert gbw.split()[4:] == ["1.5", "2.5", "3.5", "4.5", "5.5"]
    thd = [line for line in text.splitlines() if line.startswith("thd_fast, transistors")][0]
    assert thd.split()[-5:] == ["-80.0", "-81.0", "-82.0", "-83.0", "-84.0"]
    diff = [line for line in text.splitlines() if line.startswith("settle_diff_pct")][0]
    assert diff.split()[2] == "-10.00"
    assert "at commit abc1234" in text


def test_missing_corner_fails_and_leaves_note(tmp_path):
    write_run(tmp_path / "spec", skip="ss_cold")
    note(tmp_path / "model.rst")
    before = (tmp_path / "model.rst").read_text()
    assert note_tables.main(["--spec", str(tmp_path / "spec"), "--note", str(tmp_path / "model.rst"),
                             "--run", "r", "--commit", "c"]) == 1
    assert (tmp_path / "model.rst").read_text() == before


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("a0_fast = 12x\n")
    with pytest.raises(note_tables.NoteError):
        note_tables.figures(path)
