# ==============================================================================
# test_results.py    README results table from a report
# ==============================================================================
import importlib.util
import json

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("results", ROOT / "doc" / "results.py")
results = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results)


def test_parse_corner_row():
    fields = results.parse("56.9808 ns (at most 80) at ss_cold; 5 values from 31.15 to 56.981")
    assert fields["value"] == pytest.approx(56.9808)
    assert fields["unit"] == "ns"
    assert fields["limit"] == "at most 80"
    assert fields["where"] == "ss_cold"
    assert (fields["least"], fields["greatest"], fields["count"]) == (31.15, 56.981, 5)


def test_parse_negative_and_sample():
    fields = results.parse("-78.8618 dBc (at most -60) at ss_cold; 5 values from -109.1 to -78.862")
    assert fields["value"] == pytest.approx(-78.8618)
    assert fields["least"] == pytest.approx(-109.1)
    fields = results.parse("60.9048 dB (at least 50) at tt sample 8; 30 values from 60.905 to 84.138")
    assert fields["where"] == "tt sample 8"
    assert fields["count"] == 30


def test_parse_single_and_open_rows():
    fields = results.parse("1.48661 mA (at most 2) at tt")
    assert fields["value"] == pytest.approx(1.48661)
    assert fields["least"] is None
    fields = results.parse("0 (at most 0) at tt")
    assert fields["unit"] == ""
    fields = results.parse("104.096 mV (at most 1) at ss_cold; 5 values from 0.030271 to 104.1, "
                           "2 outside [open: slewing at ss_cold]")
    assert fields["value"] == pytest.approx(104.096)
    assert fields["greatest"] == pytest.approx(104.1)
    fields = results.parse("4.396633 mV (at most 2) at tt, sigma of 30 samples")
    assert fields["where"] == "tt, sigma of 30 samples"


def test_garbled_text_fails():
    with pytest.raises(results.ResultsError):
        results.parse("5 of 5 runs gave no value: at tt, the command of bench model exited with 1")


def report(items, notes=()):
    return {"checks": {"spec": {"items": items, "notes": list(notes)}}}


def test_table_in_config_order_and_stretch_notes():
    found = results.report_rows(report(
        [{"name": "b", "status": "fail", "text": "3 mV (at most 1) at tt"},
         {"name": "a", "status": "pass", "text": "0.5 mV (at most 1) at ss_cold; "
                                                 "5 values from 0.1 to 0.5"}],
        ["stretch row c, met on the schematic: 42 dB (at least 30) at tt sample 15; "
         "30 values from 42 to 66"]))
    lines = results.table([{"name": "a"}, {"name": "b"}, {"name": "c"}], found, {"a": 0.25})
    assert lines[2].startswith("| a | at most 1 | 0.25 | 0.5 | mV | ss_cold | 0.1 to 0.5 (5 runs) | met |")
    assert lines[3].startswith("| b | at most 1 |  | 3 | mV | tt |  | missed |")
    assert lines[4].endswith("| met (stretch) |")


def test_open_row_named_as_listed():
    found = results.report_rows(report(
        [{"name": "a", "status": "fail", "text": "3 mV (at most 1) at tt [open: slewing]"}]))
    assert results.table([{"name": "a"}], found, {})[2].endswith("| missed, listed in signoff/pending |")


def test_missing_row_fails():
    found = results.report_rows(report([{"name": "a", "status": "pass", "text": "1 (at most 2) at tt"}]))
    with pytest.raises(results.ResultsError):
        results.table([{"name": "a"}, {"name": "z"}], found, {})


def test_readme_written_between_markers(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"head\n{results.BEGIN}\nold\n{results.END}\ntail\n")
    config = tmp_path / "c.toml"
    config.write_text('[[spec]]\nname = "a"\n')
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report([{"name": "a", "status": "pass",
                                        "text": "1.5 ns (at most 2) at tt"}])))
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\na,ss_cold,1.5,ns,x\na,tt,1.25,ns,x\n"
                      "b,tt_sample_1,9,ns,x\n")
    assert results.main(["--report", str(path), "--config", str(config), "--readme", str(readme),
                         "--values", str(values), "--run", "signoff run x",
                         "--commit", "abc1234"]) == 0
    text = readme.read_text()
    assert text.startswith("head\n") and text.endswith("tail\n")
    assert "old" not in text
    assert "| a | at most 2 | 1.25 | 1.5 | ns | tt |  | met |" in text
    assert "at commit abc1234" in text


def test_readme_without_markers_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("no markers\n")
    config = tmp_path / "c.toml"
    config.write_text('[[spec]]\nname = "a"\n')
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report([{"name": "a", "status": "pass",
                                        "text": "1.5 ns (at most 2) at tt"}])))
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n")
    assert results.main(["--report", str(path), "--config", str(config), "--readme", str(readme),
                         "--values", str(values), "--run", "r", "--commit", "c"]) == 1
    assert readme.read_text() == "no markers\n"


def test_values_without_columns_fail(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("name,corner\na,tt\n")
    with pytest.raises(results.TableError):
        results.typical(values)


def test_named_region_leaves_the_other_alone(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"{results.BEGIN}\nkeep\n{results.END}\n"
                      "<!-- refbuf-results: begin -->\nstale-row\n<!-- refbuf-results: end -->\n")
    config = tmp_path / "c.toml"
    config.write_text('[[spec]]\nname = "a"\n')
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report([{"name": "a", "status": "fail",
                                        "text": "3 mV (at most 2) at ss_cold"}])))
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\na,tt,2.5,mV,x\n")
    assert results.main(["--report", str(path), "--config", str(config), "--readme", str(readme),
                         "--values", str(values), "--run", "signoff run y", "--commit", "abc1234",
                         "--marker", "refbuf-results"]) == 0
    text = readme.read_text()
    assert "\nkeep\n" in text and "stale-row" not in text
    assert "| a | at most 2 | 2.5 | 3 | mV | ss_cold |  | missed |" in text
