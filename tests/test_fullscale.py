import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import fullscale

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 200e-9
VDD = 1.2
AMPLITUDE = 0.9
LEAD_IN = 25
NAMES = ["time", "v(clk)", "v(outp)", "v(outn)", "v(xdut.xloop.p1)", "v(xdut.xloop.p1b)"]
# Harmonic 3 of bin 61 aliases to bin 55 of 128.
THIRD_DBC = -70.0


def held_values(periods):
    k = np.arange(periods)
    fundamental = AMPLITUDE * np.sin(2 * np.pi * 61 * k / 128 + 0.4)
    third = AMPLITUDE * 10 ** (THIRD_DBC / 20) * np.sin(2 * np.pi * 183 * k / 128 + 1.3)
    return fundamental + third


def hold_columns(periods=LEAD_IN + 128, held=None, common=None, early=None, period=PERIOD,
                 early_at=None):
    """Clock and ideal held outputs as breakpoints, one hold a period.

    clk rises at the start of each period (track) and falls at its middle (hold). The
    differential output carries the held value over the whole period, plus the given early
    error at early_at after the fall, 0.3 of the period unless given (60 ns at 5 MS/s).
    """
    early_at = 0.3 * period if early_at is None else early_at
    held = held_values(periods) if held is None else held
    common = np.full(periods, 0.6) if common is None else common
    early = np.zeros(periods) if early is None else early
    rows = []
    for k in range(periods):
        start = k * period
        fall = start + period / 2 + 0.5e-9
        points = [
            (start, 0.0, 0.0),
            (start + 1e-9, VDD, 0.0),
            (start + period / 2, VDD, 0.0),
            (start + period / 2 + 1e-9, 0.0, 0.0),
            (fall + early_at - 10e-9, 0.0, 0.0),
            (fall + early_at, 0.0, early[k]),
            (fall + early_at + 10e-9, 0.0, 0.0),
            (start + period - 1e-9, 0.0, 0.0),
        ]
        for time, clk, extra in points:
            difference = held[k] + extra
            # p1 follows clk and p1b crosses with it
            rows.append((time, clk, common[k] + difference / 2, common[k] - difference / 2,
                         clk, VDD - clk))
    end = periods * period
    last = held[-1]
    rows += [(end, 0.0, common[-1] + last / 2, common[-1] - last / 2, 0.0, VDD),
             (end + 1e-9, VDD, common[-1] + last / 2, common[-1] - last / 2, VDD, 0.0)]
    return np.array(rows).T


def run_post(tmp_path, monkeypatch, capsys, plot=None):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    if plot:
        monkeypatch.setenv("AZOHOLD_PLOT", str(plot))
    else:
        monkeypatch.delenv("AZOHOLD_PLOT", raising=False)
    status = fullscale.main()
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, output.err


def test_known_spectrum(tmp_path, monkeypatch, capsys, write_wrdata):
    write_wrdata("fullscale.dat", NAMES, hold_columns())
    status, figures, errors = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0, errors
    assert list(figures) == ["sfdr_db", "sndr_db", "amplitude_v", "spur_bin", "spur_harmonic",
                             "cm_drift_mv", "early_error_mv", "p1_skew_ps", "p1_skew_track_ps",
                             "p1_skew_hold_ps"]
    assert figures["p1_skew_ps"] == pytest.approx(0.0, abs=1e-3)
    assert figures["spur_bin"] == 55 and figures["spur_harmonic"] == 3
    assert figures["sfdr_db"] == pytest.approx(70.0, abs=0.1)
    assert figures["sndr_db"] == pytest.approx(70.0, abs=0.1)
    assert figures["amplitude_v"] == pytest.approx(AMPLITUDE, rel=0.01)
    assert figures["cm_drift_mv"] == pytest.approx(0.0, abs=1e-4)
    assert figures["early_error_mv"] == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("drift_mv, failing", [(0.25, False), (-0.25, False),
                                                (0.4, True), (-0.4, True)])
def test_common_mode_drift(tmp_path, monkeypatch, capsys, write_wrdata, drift_mv, failing):
    periods = LEAD_IN + 128
    # a ramp of drift_mv over the 128 measured holds
    common = 0.6 + drift_mv * 1e-3 / 128 * np.arange(periods)
    write_wrdata("fullscale.dat", NAMES, hold_columns(common=common))
    status, figures, errors = run_post(tmp_path, monkeypatch, capsys)
    assert (status != 0) == failing, errors
    assert figures["cm_drift_mv"] == pytest.approx(abs(drift_mv), abs=0.001)
    assert set(figures) == {"sfdr_db", "sndr_db", "amplitude_v", "spur_bin", "spur_harmonic",
                            "cm_drift_mv", "early_error_mv", "p1_skew_ps", "p1_skew_track_ps",
                            "p1_skew_hold_ps"}
    assert ("common-mode drift" in errors) == failing


@pytest.mark.parametrize("drift_mv, failing", [(0.0, False), (0.4, True), (-0.4, True)])
def test_common_mode_even_in_difference(tmp_path, monkeypatch, capsys, write_wrdata,
                                        drift_mv, failing):
    # The held common mode follows the square of the held difference, 5 mV/V2, far more than
    # the drift limit across the record, and only a drift on top of that may fail.
    periods = LEAD_IN + 128
    held = held_values(periods)
    common = 0.6 + 5e-3 * held ** 2 + drift_mv * 1e-3 / 128 * np.arange(periods)
    write_wrdata("fullscale.dat", NAMES, hold_columns(held=held, common=common))
    status, figures, errors = run_post(tmp_path, monkeypatch, capsys)
    assert (status != 0) == failing, errors
    assert figures["cm_drift_mv"] == pytest.approx(abs(drift_mv), abs=0.02)


@pytest.mark.parametrize("spur_bin, harmonic", [(55, 3), (6, 2), (49, 5), (20, 0)])
def test_harmonic_at(spur_bin, harmonic):
    # bin 61 of 128: harmonic 2 folds to 6, 3 to 55, 5 to 49; bin 20 is no harmonic up to 9
    assert fullscale.harmonic_at(spur_bin) == harmonic


def test_early_error(tmp_path, monkeypatch, capsys, write_wrdata):
    early = np.zeros(LEAD_IN + 128)
    early[LEAD_IN + 40] = -4e-3
    early[LEAD_IN + 90] = 2.5e-3
    write_wrdata("fullscale.dat", NAMES, hold_columns(early=early))
    status, figures, errors = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0, errors
    assert figures["early_error_mv"] == pytest.approx(4.0, abs=0.01)
    assert figures["sfdr_db"] == pytest.approx(70.0, abs=0.1)


@pytest.mark.parametrize("period", [400e-9, 800e-9])
def test_early_instant_scales_with_the_period(tmp_path, monkeypatch, capsys, write_wrdata, period):
    early = np.zeros(LEAD_IN + 128)
    early[LEAD_IN + 40] = -4e-3
    write_wrdata("fullscale.dat", NAMES, hold_columns(early=early, period=period))
    status, figures, errors = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0, errors
    assert figures["early_error_mv"] == pytest.approx(4.0, abs=0.01)


def test_early_instant_at_a_slow_rate_is_not_60_ns(tmp_path, monkeypatch, capsys, write_wrdata):
    # at 1.25 MS/s an error that has gone 60 ns after the fall is not the early figure's
    early = np.zeros(LEAD_IN + 128)
    early[LEAD_IN + 40] = -4e-3
    write_wrdata("fullscale.dat", NAMES, hold_columns(early=early, period=800e-9, early_at=60e-9))
    status, figures, errors = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0, errors
    assert figures["early_error_mv"] == pytest.approx(0.0, abs=1e-4)


def test_early_error_in_lead_in_is_ignored(tmp_path, monkeypatch, capsys, write_wrdata):
    early = np.zeros(LEAD_IN + 128)
    early[LEAD_IN - 1] = 10e-3
    write_wrdata("fullscale.dat", NAMES, hold_columns(early=early))
    status, figures, errors = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0, errors
    assert figures["early_error_mv"] == pytest.approx(0.0, abs=1e-4)


def test_too_few_holds(tmp_path, monkeypatch, capsys, write_wrdata):
    write_wrdata("fullscale.dat", NAMES, hold_columns(periods=128))
    status, figures, errors = run_post(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert figures == {}
    assert "128 complete holds, at least 129" in errors


def test_record_without_phases_fails(tmp_path, monkeypatch, capsys, write_wrdata):
    columns = hold_columns()
    write_wrdata("fullscale.dat", NAMES[:4], columns[:4])
    status, figures, errors = run_post(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert figures == {}
    assert "no vector v(xdut.xloop.p1)" in errors


def test_truncated_record(tmp_path, monkeypatch, capsys, write_wrdata):
    path = write_wrdata("fullscale.dat", NAMES, hold_columns())
    text = path.read_text()
    path.write_text(text[: len(text) - 30])
    status, figures, errors = run_post(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert figures == {}
    assert "fullscale.dat: line" in errors


def test_missing_record(tmp_path, monkeypatch, capsys):
    status, figures, errors = run_post(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert figures == {}
    assert "fullscale.dat: no such file" in errors


def test_non_coherent_held_samples(tmp_path, monkeypatch, capsys, write_wrdata):
    periods = LEAD_IN + 128
    held = AMPLITUDE * np.sin(2 * np.pi * 61.3 * np.arange(periods) / 128)
    write_wrdata("fullscale.dat", NAMES, hold_columns(held=held))
    status, figures, errors = run_post(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert set(figures) == {"cm_drift_mv", "early_error_mv", "p1_skew_ps", "p1_skew_track_ps",
                            "p1_skew_hold_ps"}
    assert "not coherent" in errors


def test_spectrum_plot(tmp_path, monkeypatch, capsys, write_wrdata):
    pytest.importorskip("matplotlib")
    write_wrdata("fullscale.dat", NAMES, hold_columns())
    plot = tmp_path / "spectrum.png"
    status, _, errors = run_post(tmp_path, monkeypatch, capsys, plot=plot)
    assert status == 0, errors
    assert plot.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_module_entry(tmp_path, write_wrdata):
    write_wrdata("fullscale.dat", NAMES, hold_columns())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    environment.pop("AZOHOLD_PLOT", None)
    result = subprocess.run([sys.executable, "-m", "measure.fullscale"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.splitlines()[0].split(" = ")
    assert name == "sfdr_db" and float(value) == pytest.approx(70.0, abs=0.1)
