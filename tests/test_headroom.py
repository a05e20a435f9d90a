# ==============================================================================
# test_headroom.py    saturation margin and output common mode
# ==============================================================================
import numpy as np

from conftest import fails, passes

TIME = [0.0, 1e-6, 2e-6]


def device(path, kind, vds, vdss):
    """Columns of one device, settling to vds and vdss in the last row."""
    return [(f"@n.{path}.nsg13_hv_{kind}[vds]", [0.0, vds / 2, vds]),
            (f"@n.{path}.nsg13_hv_{kind}[vdss]", [0.1, vdss, vdss])]


def outputs(vdd, outp, outn):
    return [("v(vdd)", [vdd] * 3), ("v(outp)", [0.0, outp, outp]),
            ("v(outn)", [0.0, outn, outn])]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_least_margin_and_common_mode(table):
    path = table("fast_idle.txt", "time", TIME,
                 outputs(3.3, 1.70, 1.62)
                 + device("xdut.xcore.xm1", "pmos", 0.50, 0.20)
                 + device("xdut.xcore.xmncn", "nmos", 0.35, 0.22))
    figures = passes("headroom", path)
    assert abs(figures["margin_mv"] - 130.0) < 1e-6
    assert abs(figures["vocm_err_mv"] - 10.0) < 1e-6


def test_sign_of_vds_and_common_mode(table):
    """A negative Vds counts by its size; a common mode below VDD/2 counts too."""
    path = table("slow_idle.txt", "time", TIME,
                 outputs(3.0, 1.40, 1.50)
                 + device("xdut.xcore.xmbn", "pmos", -0.40, 0.15))
    figures = passes("headroom", path)
    assert abs(figures["margin_mv"] - 250.0) < 1e-6
    assert abs(figures["vocm_err_mv"] - 50.0) < 1e-6


def test_worst_over_files_in_both_orders(table):
    first = table("a.txt", "time", TIME,
                  outputs(3.3, 1.65, 1.65) + device("x.m1", "nmos", 0.30, 0.10))
    second = table("b.txt", "time", TIME,
                   outputs(3.3, 1.66, 1.66) + device("x.m1", "nmos", 0.25, 0.20))
    for order in ((first, second), (second, first)):
        figures = passes("headroom", *order)
        assert abs(figures["margin_mv"] - 50.0) < 1e-6
        assert abs(figures["vocm_err_mv"] - 10.0) < 1e-6


def test_note_names_the_device(table):
    from conftest import run_measure
    path = table("fast_pos.txt", "time", TIME,
                 outputs(3.3, 1.65, 1.65)
                 + device("xdut.xcore.xmt", "pmos", 0.9, 0.2)
                 + device("xdut.xcore.xmncp", "nmos", 0.2, 0.25))
    result = run_measure("headroom", path)
    assert result.returncode == 0
    assert "xdut.xcore.xmncp" in result.stdout
    assert abs(result.figures["margin_mv"] + 50.0) < 1e-6


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_saturation_voltage_fails(table):
    columns = outputs(3.3, 1.65, 1.65) + device("x.m1", "nmos", 0.3, 0.1)[:1]
    assert "vdss" in fails("headroom", table("t.txt", "time", TIME, columns))


def test_no_device_fails(table):
    assert "no device" in fails("headroom",
                                table("t.txt", "time", TIME, outputs(3.3, 1.6, 1.6)))


def test_missing_output_fails(table):
    columns = [("v(vdd)", [3.3] * 3)] + device("x.m1", "nmos", 0.3, 0.1)
    assert "v(outp)" in fails("headroom", table("t.txt", "time", TIME, columns))


def test_garbled_and_missing_files_fail(tmp_path):
    garbled = tmp_path / "g.txt"
    garbled.write_text(" time v(outp)\n 0 1.6\n 1e-6 abc\n")
    assert fails("headroom", garbled)
    assert fails("headroom", tmp_path / "absent.txt")


def test_ac_table_is_refused(table):
    columns = outputs(3.3, 1.65, 1.65) + device("x.m1", "nmos", 0.3, 0.1)
    path = table("ac.txt", "frequency", [1.0, 10.0, 100.0], columns)
    assert "transient" in fails("headroom", path)
