# ==============================================================================
# test_centroid.py    common-centroid check on small extractions
# ==============================================================================
import subprocess
import sys

from conftest import CASES, ROOT

CHECK = ROOT / "layout" / "centroid.py"


def run_check(*arguments):
    return subprocess.run([sys.executable, str(CHECK), *[str(item) for item in arguments]],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def verdicts(stdout):
    return {line.split(":")[0].split(None, 1)[1]: line.split()[0] for line in stdout.splitlines()}


def test_balanced_groups_pass():
    result = run_check("--ext", CASES / "centroid_balanced.ext")
    assert result.returncode == 0, result.stdout
    assert verdicts(result.stdout) == {
        "input pair": "PASS", "folded sinks": "PASS", "branch sources": "PASS"}


def test_aabb_pair_fails():
    result = run_check("--ext", CASES / "centroid_aabb.ext")
    assert result.returncode == 1
    assert verdicts(result.stdout)["input pair"] == "FAIL"
    assert "6.000 um apart" in result.stdout


def test_missing_group_fails():
    result = run_check("--ext", CASES / "centroid_no_sinks.ext")
    assert result.returncode == 1
    assert "FAIL  folded sinks: 0 sides found" in result.stdout


def test_tolerance_is_applied():
    result = run_check("--ext", CASES / "centroid_aabb.ext", "--tolerance", "7")
    assert result.returncode == 0, result.stdout


def test_unreadable_input_fails(tmp_path):
    empty = tmp_path / "empty.ext"
    empty.write_text("")
    result = run_check("--ext", empty)
    assert result.returncode == 1
    assert "could not run" in result.stdout


def test_missing_gds_fails(tmp_path):
    result = run_check("--gds", tmp_path / "none.gds", "--work", tmp_path / "work")
    assert result.returncode == 1
    assert "could not run" in result.stdout
