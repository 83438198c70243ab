import pytest

from measure import MeasureError
from measure.ngspice import (OP_ERRORS, bench_deck, bench_environment, operating_point_problems,
                             rate_values, with_parameters,
                             read_values)


def test_op_check_reads_both_errors(tmp_path):
    path = tmp_path / "op_check.txt"
    path.write_text("op_cm_error_mv = 2.1e+00\nop_dm_error_mv = 2.4e-07\n")
    assert read_values(path, OP_ERRORS) == {"op_cm_error_mv": 2.1, "op_dm_error_mv": 2.4e-07}


def test_op_check_garbled_fails(tmp_path):
    path = tmp_path / "op_check.txt"
    path.write_text("op_cm_error_mv = 2.1e+00\nop_dm_error_mv = nan?\n")
    with pytest.raises(MeasureError, match="cannot read"):
        read_values(path, OP_ERRORS)


def test_op_check_missing_error_fails(tmp_path):
    path = tmp_path / "op_check.txt"
    path.write_text("op_cm_error_mv = 2.1e+00\n")
    with pytest.raises(MeasureError, match="op_dm_error_mv missing"):
        read_values(path, OP_ERRORS)


def test_op_check_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_values(tmp_path / "op_check.txt", OP_ERRORS)


def test_op_check_nan_fails(tmp_path):
    path = tmp_path / "op_check.txt"
    path.write_text("op_cm_error_mv = nan\nop_dm_error_mv = 2.4e-07\n")
    with pytest.raises(MeasureError, match="cannot read"):
        read_values(path, OP_ERRORS)


def test_line_without_value_fails(tmp_path):
    path = tmp_path / "op_check.txt"
    path.write_text("op_cm_error_mv = 2.1e+00\nop_dm_error_mv\n")
    with pytest.raises(MeasureError, match="cannot read"):
        read_values(path, OP_ERRORS)


@pytest.mark.parametrize("values", [(10.5, 0.1), (0.1, 10.5)])
def test_operating_point_limit_in_both_orders(values):
    problems = operating_point_problems(dict(zip(OP_ERRORS, values)))
    assert len(problems) == 1
    assert "10.5 mV" in problems[0]


def test_operating_point_within_limit():
    assert operating_point_problems(dict(zip(OP_ERRORS, (9.9, 0.0)))) == []


def test_bench_deck_swaps_circuits_and_anchors_includes(tmp_path):
    source = tmp_path / "bench.sp"
    source.write_text("bench title\n.include circuits/azohold.sp\n.include benches/hold.inc\n"
                      "xdut a b azohold\n.end\n")
    text = bench_deck(source, "/h.spice", "/n.spice", "new title", ["azohold_tg"], "/root")
    assert text.splitlines() == [
        "new title", ".include /h.spice", ".include /n.spice",
        ".include /root/circuits/azohold_tg.sp", ".include /root/benches/hold.inc",
        "xdut a b azohold", ".end"]


BENCH_ENVIRONMENT = {"SIGNOFF_DIR": "/run", "SIGNOFF_HEADER": "/h.spice",
                     "SIGNOFF_NETLIST": "/n.spice", "SIGNOFF_VDD": "1.08"}


def test_bench_environment_reads_signoff_variables(monkeypatch):
    for name, value in BENCH_ENVIRONMENT.items():
        monkeypatch.setenv(name, value)
    run_dir, header, netlist, vdd = bench_environment()
    assert (str(run_dir), header, netlist, vdd) == ("/run", "/h.spice", "/n.spice", 1.08)


@pytest.mark.parametrize("name, value, message", [
    ("SIGNOFF_VDD", "1.2V", "not a number"),
    ("SIGNOFF_HEADER", "", "SIGNOFF_HEADER is not set"),
])
def test_bench_environment_refuses_gaps(monkeypatch, name, value, message):
    for key, text in BENCH_ENVIRONMENT.items():
        monkeypatch.setenv(key, text)
    monkeypatch.setenv(name, value)
    with pytest.raises(MeasureError, match=message):
        bench_environment()


def test_rate_values_of_a_slow_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TCLK", "8e-07")
    monkeypatch.setenv("SIGNOFF_IREF_DC", "2.5e-06")
    assert rate_values() == {"tclk": 8e-07, "iref_dc": 2.5e-06}


def test_rate_values_absent_at_the_specification_corners(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TCLK", raising=False)
    monkeypatch.delenv("SIGNOFF_IREF_DC", raising=False)
    assert rate_values() == {}


@pytest.mark.parametrize("value, message", [("fast", "not a number"), ("-2e-7", "must be positive"),
                                            ("nan", "must be positive")])
def test_rate_values_refuse_garbled_values(monkeypatch, value, message):
    monkeypatch.setenv("SIGNOFF_TCLK", value)
    with pytest.raises(MeasureError, match=message):
        rate_values()


def test_parameters_go_in_before_end():
    text = with_parameters("title\n.param tclk=200n\nr1 a 0 1k\n.end\n", {"tclk": "8e-07"})
    assert text.splitlines()[-2:] == [".param tclk=8e-07", ".end"]


def test_no_parameters_leave_the_deck():
    deck = "title\nr1 a 0 1k\n.end\n"
    assert with_parameters(deck, {}) == deck


def test_parameters_need_the_end_line():
    with pytest.raises(MeasureError, match="does not end in .end"):
        with_parameters("title\nr1 a 0 1k\n", {"tclk": "8e-07"})
