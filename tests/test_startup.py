import numpy as np
import pytest

from measure import MeasureError
from measure.startup import ready_time

PERIOD = 200e-9


def settling(count, start_mv, ratio):
    """Held values that approach 0.6 V by a fixed ratio each period."""
    return 0.6 + start_mv * 1e-3 * ratio ** np.arange(count)


def test_ready_time_of_a_known_decay():
    times = PERIOD * (np.arange(60) + 1)
    held = {"v(outp)": settling(60, 100.0, 0.5), "v(outn)": settling(60, 0.0, 0.5)}
    # 100 mV halves to below 1 mV after 7 periods, so hold index 7 is the first inside
    assert ready_time(times, held, 0.0) == pytest.approx(times[7])


@pytest.mark.parametrize("order", [0, 1])
def test_ready_time_waits_for_the_slower_output(order):
    times = PERIOD * (np.arange(60) + 1)
    slow, fast = settling(60, 100.0, 0.7), settling(60, 100.0, 0.3)
    names = ["v(outp)", "v(outn)"]
    held = dict(zip(names, [slow, fast] if order == 0 else [fast, slow]))
    first = np.flatnonzero(np.abs(slow - slow[-1]) > 1e-3)[-1] + 1
    assert ready_time(times, held, 0.0) == pytest.approx(times[first])


def test_ready_time_counts_from_the_ramp_end():
    times = PERIOD * (np.arange(60) + 1)
    held = {"v(outp)": settling(60, 100.0, 0.5)}
    assert ready_time(times, held, 0.5e-6) == pytest.approx(times[7] - 0.5e-6)


def test_unsettled_record_fails():
    times = PERIOD * (np.arange(20) + 1)
    held = {"v(outp)": 0.6 + 1e-3 * np.arange(20)}
    with pytest.raises(MeasureError, match="not settled"):
        ready_time(times, held, 0.0)


def test_too_few_holds_fail():
    times = PERIOD * (np.arange(3) + 1)
    with pytest.raises(MeasureError, match="too few"):
        ready_time(times, {"v(outp)": np.full(3, 0.6)}, 0.0)
