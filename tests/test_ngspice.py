import pytest

from measure import MeasureError
from measure.ngspice import OP_ERRORS, operating_point_problems, read_values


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
