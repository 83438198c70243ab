import numpy as np
import pytest

from measure import MeasureError
from measure.clkgen import nearer_limit, phase_timing
from measure.clock import paired_skews, worst

EDGE = 0.2e-9
PERIOD = 200e-9
VDD = 1.2


def waveform(grid, edges, start_high):
    """A 0 to VDD trapezoid that toggles at each edge time (the mid-rail crossing)."""
    times, values = [grid[0]], [VDD if start_high else 0.0]
    level = start_high
    for edge in edges:
        times += [edge - EDGE / 2, edge + EDGE / 2]
        values += [VDD if level else 0.0, 0.0 if level else VDD]
        level = not level
    times.append(grid[-1])
    values.append(values[-1])
    return np.interp(grid, times, values)


def grid_for(*edge_lists, end):
    corners = [0.0, end]
    for edges in edge_lists:
        for edge in edges:
            corners += [edge - EDGE / 2, edge + EDGE / 2]
    return np.unique(np.array(corners))


def test_skews_of_known_edges():
    rises = np.array([10e-9, 210e-9])
    falls = np.array([110e-9, 310e-9])
    phase_edges = np.sort(np.concatenate([rises, falls]))
    # the complement falls 12 ps late at each rise and rises 30 ps early at each fall
    complement_edges = np.sort(np.concatenate([rises + 12e-12, falls - 30e-12]))
    grid = grid_for(phase_edges, complement_edges, end=400e-9)
    phase = waveform(grid, phase_edges, False)
    complement = waveform(grid, complement_edges, True)
    rising, falling = paired_skews(grid, phase, complement, VDD / 2)
    assert rising == pytest.approx([12e-12] * 2, abs=1e-15)
    assert falling == pytest.approx([-30e-12] * 2, abs=1e-15)


def test_skews_after_start_only():
    edges = np.array([10e-9, 110e-9, 210e-9, 310e-9])
    late = edges + np.array([80e-12, 0, 5e-12, 0])
    grid = grid_for(edges, late, end=400e-9)
    rising, _ = paired_skews(grid, waveform(grid, edges, False), waveform(grid, late, True),
                             VDD / 2, start=150e-9)
    assert rising == pytest.approx([5e-12], abs=1e-15)


def test_missing_complement_edge_fails():
    edges = np.array([10e-9, 110e-9, 210e-9])
    grid = grid_for(edges, end=300e-9)
    phase = waveform(grid, edges, False)
    stuck = np.full_like(grid, VDD)
    with pytest.raises(MeasureError):
        paired_skews(grid, phase, stuck, VDD / 2)


def test_complement_too_far_fails():
    edges = np.array([10e-9, 110e-9])
    other = edges + 3e-9
    grid = grid_for(edges, other, end=200e-9)
    with pytest.raises(MeasureError, match="within"):
        paired_skews(grid, waveform(grid, edges, False), waveform(grid, other, True), VDD / 2)


@pytest.mark.parametrize("skews, expected", [([3e-12, -20e-12, 7e-12], -20e-12),
                                             ([-20e-12, 3e-12, 25e-12], 25e-12)])
def test_worst_keeps_sign(skews, expected):
    assert worst(skews) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        worst([])


@pytest.mark.parametrize("values, expected", [([2.4, 3.0, 4.1], 2.4), ([4.9, 3.0, 2.9], 4.9)])
def test_nearer_limit_both_orders(values, expected):
    assert nearer_limit(values, 2.0, 5.0) == expected


# one clock period of a known phase sequence, clk rising at t0 (ns offsets)
TIMING = {"p2 fall": 0.4, "p1e rise": 2.0, "p1 rise": 3.4,
          "p1e fall": 100.2, "p1 fall": 102.0, "p2 rise": 105.0}


def phase_record(periods, wait_ns=None):
    clk, p1, p1e, p2 = [], [], [], []
    for k in range(periods):
        t0 = 50e-9 + k * PERIOD
        wait = TIMING["p2 rise"] - TIMING["p1 fall"] if wait_ns is None else wait_ns[k]
        clk += [t0, t0 + 100e-9]
        p2 += [t0 + TIMING["p2 fall"] * 1e-9]
        p1e += [t0 + TIMING["p1e rise"] * 1e-9, t0 + TIMING["p1e fall"] * 1e-9]
        p1 += [t0 + TIMING["p1 rise"] * 1e-9, t0 + TIMING["p1 fall"] * 1e-9]
        p2 += [t0 + (TIMING["p1 fall"] + wait) * 1e-9]
    end = 50e-9 + periods * PERIOD + 20e-9
    p1b = np.array(p1) + 15e-12
    p1eb = np.array(p1e) - 40e-12
    p2b = np.array(p2) + 60e-12
    edges = [np.array(e) for e in (clk, p1, p1b, p1e, p1eb, p2, p2b)]
    grid = grid_for(*edges, end=end)
    clk_wave = waveform(grid, edges[0], False)
    phases = {"p1": waveform(grid, edges[1], False), "p1b": waveform(grid, edges[2], True),
              "p1e": waveform(grid, edges[3], False), "p1eb": waveform(grid, edges[4], True),
              "p2": waveform(grid, edges[5], True), "p2b": waveform(grid, edges[6], False)}
    return grid, clk_wave, phases


def test_phase_timing_of_a_known_sequence():
    grid, clk, phases = phase_record(8)
    figures = phase_timing(grid, clk, phases, VDD / 2, periods=6)
    assert figures["p1e_lead_ns"] == pytest.approx(1.8, abs=1e-6)
    assert figures["p2_wait_ns"] == pytest.approx(3.0, abs=1e-6)
    assert figures["p2_lead_ns"] == pytest.approx(1.6, abs=1e-6)
    assert figures["p1e_early_rise_ns"] == pytest.approx(1.4, abs=1e-6)
    assert figures["clk_to_p1e_ns"] == pytest.approx(0.2, abs=1e-6)
    assert figures["p1_skew_ps"] == pytest.approx(15.0, abs=1e-3)
    assert figures["p1_skew_track_ps"] == pytest.approx(15.0, abs=1e-3)
    assert figures["p1e_skew_ps"] == pytest.approx(40.0, abs=1e-3)


@pytest.mark.parametrize("waits, expected", [([3.0] * 6 + [2.2, 3.0], 2.2), ([3.0] * 6 + [4.9, 3.0], 4.9)])
def test_phase_timing_keeps_the_wait_nearest_a_limit(waits, expected):
    grid, clk, phases = phase_record(8, wait_ns=waits)
    assert phase_timing(grid, clk, phases, VDD / 2, periods=6)["p2_wait_ns"] == \
        pytest.approx(expected, abs=1e-6)


def test_phase_timing_of_a_short_record_fails():
    grid, clk, phases = phase_record(4)
    with pytest.raises(MeasureError, match="periods"):
        phase_timing(grid, clk, phases, VDD / 2, periods=6)


def test_clkgen_post_without_record_fails(tmp_path, monkeypatch, capsys):
    from measure import clkgen
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert clkgen.main() == 1
    assert "no such file" in capsys.readouterr().err


def test_clkgen_post_with_garbled_record_fails(tmp_path, monkeypatch, capsys):
    from measure import clkgen
    (tmp_path / "clkgen.dat").write_text(" time v(clk)\n 0 0\n 1e-9 zero\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert clkgen.main() == 1
