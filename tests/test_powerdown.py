import numpy as np
import pytest

from measure import MeasureError, powerdown

PERIOD = 200e-9
VDD = 1.2
NAMES = ["time", "v(clk)", "v(pd)", "v(outp)", "v(outn)", "i(vdd)"]
PD_FALL = 1.65e-6


def record(periods=40, current_ua=0.5, start_mv=50.0, ratio=0.5, pd_fall=PD_FALL,
           pd_again=None, cm_mv=0.0):
    if pd_fall is None:
        columns = record(periods, current_ua, start_mv, ratio)
        columns[2][:] = VDD
        return columns
    """Clock, pd, held outputs and supply current as breakpoints.

    The held difference is 0.3 V plus an error that starts at start_mv in the first hold after
    pd falls and shrinks by ratio every period, and the common mode is 0.6 V less an error
    that starts at cm_mv and shrinks alike. The supply draws current_ua while pd is high and
    1 mA after.
    """
    rows = []
    first = None
    for k in range(periods):
        start = k * PERIOD
        if start > pd_fall and first is None:
            first = k
        error = 0.0 if first is None else start_mv * 1e-3 * ratio ** (k - first)
        low = 0.0 if first is None else cm_mv * 1e-3 * ratio ** (k - first)
        difference = 0.3 + error
        for time, clk in ((start, 0.0), (start + 1e-9, VDD), (start + PERIOD / 2, VDD),
                          (start + PERIOD / 2 + 1e-9, 0.0), (start + PERIOD - 1e-9, 0.0)):
            high = time < pd_fall or (pd_again is not None and time > pd_again)
            supply = -current_ua * 1e-6 if time < pd_fall else -1e-3
            rows.append((time, clk, VDD if high else 0.0, 0.6 - low + difference / 2,
                         0.6 - low - difference / 2, supply))
    rows.append((periods * PERIOD, VDD, rows[-1][2], rows[-1][3], rows[-1][4], rows[-1][5]))
    # pd falls over 0.2 ns
    rows.append((pd_fall - 0.1e-9, 0.0, VDD, 0.9, 0.6, -current_ua * 1e-6))
    rows.append((pd_fall + 0.1e-9, 0.0, 0.0, 0.9, 0.6, -1e-3))
    rows.sort()
    return np.array(rows).T


def figures(columns):
    t, *vectors = columns
    return powerdown.measure(t, dict(zip(NAMES[1:], vectors)), VDD)


def test_known_current_and_wake_up():
    result = figures(record())
    assert result["pd_current_ua"] == pytest.approx(0.5, rel=1e-6)
    # 50 mV halves to 0.3 mV or less in eight periods, and clk crosses mid-rail 0.5 ns into
    # each 1 ns edge, so the held instant is 2 ns before that
    first_hold = 9 * PERIOD
    held = first_hold + 8 * PERIOD + PERIOD + 0.5e-9 - 2e-9
    assert result["wake_us"] == pytest.approx((held - PD_FALL) * 1e6, abs=1e-6)


def test_common_mode_settles_after_the_difference():
    result = figures(record(start_mv=10.0, cm_mv=300.0))
    # 300 mV halves to 1 mV or less in nine periods, the difference 10 mV to 0.3 mV in six
    held = 9 * PERIOD + 9 * PERIOD + PERIOD + 0.5e-9 - 2e-9
    assert result["outputs_wake_us"] == pytest.approx((held - PD_FALL) * 1e6, abs=1e-6)
    assert result["wake_us"] < result["outputs_wake_us"]


@pytest.mark.parametrize("current_ua", [0.2, 3.0])
def test_current_scales(current_ua):
    assert figures(record(current_ua=current_ua))["pd_current_ua"] == \
        pytest.approx(current_ua, rel=1e-6)


def test_slower_settling_wakes_later():
    assert figures(record(ratio=0.7))["wake_us"] > figures(record(ratio=0.5))["wake_us"]


def test_pd_that_never_falls_fails():
    with pytest.raises(MeasureError, match="exactly once"):
        figures(record(pd_fall=None))


def test_pd_that_rises_again_fails():
    with pytest.raises(MeasureError, match="rises again"):
        figures(record(pd_again=5e-6))


def test_current_window_before_the_record_fails():
    with pytest.raises(MeasureError, match="not inside the record|not high"):
        figures(record(pd_fall=0.3e-6))


def test_unsettled_record_fails():
    with pytest.raises(MeasureError, match="not settled"):
        figures(record(periods=20, ratio=0.9))


def test_post_without_record_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert powerdown.main() == 1
    assert "no such file" in capsys.readouterr().err


def test_post_of_known_record(tmp_path, monkeypatch, capsys, write_wrdata):
    write_wrdata("powerdown.dat", NAMES, record())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert powerdown.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pd_current_ua"]) == pytest.approx(0.5, rel=1e-4)


def test_post_of_truncated_record_fails(tmp_path, monkeypatch, capsys, write_wrdata):
    path = write_wrdata("powerdown.dat", NAMES, record())
    text = path.read_text()
    path.write_text(text[: len(text) - 25])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert powerdown.main() == 1
