import shutil

import numpy as np
import pytest

from measure import MeasureError, stress
from measure.stress import read_devices, scan

SAMPLE_DEVICES = [
    ("xa.xm1", "xa.mid", "a", "0", "0"),
    ("xa.xm2", "xa.mid", "a", "vdd", "vdd"),
    ("xb.xm1", "xb.mid", "b", "0", "0"),
    ("xb.xm2", "xb.mid", "b", "vdd", "vdd"),
    ("xm3", "c", "c", "0", "0"),
]


def fine_time():
    return np.arange(10001) * 1e-12


def spike(time, start, peak):
    """Triangle that rises for 15 ps and falls for 15 ps."""
    return np.clip(peak * (1 - np.abs(time - start - 15e-12) / 15e-12), 0, None)


def sample_nodes(time):
    """The two inverters of the listing sample, with a low input: a = 0, b = 1.2 V."""
    high = np.full(time.size, 1.2)
    low = np.zeros(time.size)
    return {"a": low, "b": high, "c": low, "vdd": high, "xa.mid": high, "xb.mid": low.copy()}


# listing

def test_devices_of_listing_sample(ngspice_samples):
    assert read_devices(ngspice_samples / "listing.txt") == SAMPLE_DEVICES


def test_listing_without_kit_devices(tmp_path):
    path = tmp_path / "listing.txt"
    path.write_text("   581 : vdd vdd 0 1.2\n"
                    "   212 : n.xa.xm1.nnokit_lv_nmos xa.mid a 0 0 xa.xm1:nokit_lv_nmos w=1e-06\n")
    with pytest.raises(MeasureError, match="no sg13_lv_nmos or sg13_lv_pmos device"):
        read_devices(path)


def test_listing_with_cut_device_line(tmp_path):
    path = tmp_path / "listing.txt"
    path.write_text("   212 : n.xa.xm1.nsg13_lv_nmos xa.mid a\n")
    with pytest.raises(MeasureError, match="line 1: n.xa.xm1.nsg13_lv_nmos lists fewer than four"):
        read_devices(path)


def test_missing_listing(tmp_path):
    with pytest.raises(FileNotFoundError, match="listing.txt"):
        read_devices(tmp_path / "listing.txt")


# scan

def test_spike_found():
    time = fine_time()
    nodes = sample_nodes(time)
    nodes["xb.mid"] = nodes["xb.mid"] + spike(time, 4.2e-9, 1.6)
    worst = scan(time, nodes, SAMPLE_DEVICES)
    assert worst.device == "xb.xm1"
    assert worst.pair == "ds"
    assert worst.value == pytest.approx(1.6, abs=1e-9)
    assert worst.time == pytest.approx(4.215e-9, abs=0.5e-12)


def test_without_spike():
    time = fine_time()
    worst = scan(time, sample_nodes(time), SAMPLE_DEVICES)
    assert worst.value == pytest.approx(1.2)


@pytest.mark.parametrize("first_peak, second_peak", [(1.5, 1.7), (1.7, 1.5)])
def test_larger_of_two_spikes(first_peak, second_peak):
    time = fine_time()
    devices = [("m1", "x1", "gate", "0", "0"), ("m2", "x2", "gate", "0", "0")]
    nodes = {
        "gate": np.full(time.size, 0.9),
        "x1": 0.1 + spike(time, 2e-9, first_peak - 0.1),
        "x2": 0.1 + spike(time, 6e-9, second_peak - 0.1),
    }
    worst = scan(time, nodes, devices)
    expected = ("m1", 2.015e-9) if first_peak > second_peak else ("m2", 6.015e-9)
    assert (worst.device, worst.pair) == (expected[0], "ds")
    assert worst.value == pytest.approx(1.7, abs=1e-9)
    assert worst.time == pytest.approx(expected[1], abs=0.5e-12)


def test_missing_node():
    time = fine_time()
    nodes = sample_nodes(time)
    del nodes["vdd"]
    with pytest.raises(MeasureError, match="node vdd of device xa.xm2"):
        scan(time, nodes, SAMPLE_DEVICES)


def test_node_with_nan():
    time = fine_time()
    nodes = sample_nodes(time)
    nodes["b"] = nodes["b"].copy()
    nodes["b"][30] = np.nan
    with pytest.raises(MeasureError, match="node b"):
        scan(time, nodes, SAMPLE_DEVICES)


# post

def test_post(tmp_path, monkeypatch, capsys, write_raw, ngspice_samples):
    shutil.copy(ngspice_samples / "listing.txt", tmp_path / "listing.txt")
    time = fine_time()
    nodes = sample_nodes(time)
    nodes["xb.mid"] = nodes["xb.mid"] + spike(time, 4.2e-9, 1.6)
    names = ["v(a)", "v(b)", "v(c)", "v(vdd)", "xa.mid", "v(xb.mid)"]
    columns = [time] + [nodes[node] for node in ["a", "b", "c", "vdd", "xa.mid", "xb.mid"]]
    write_raw("stress.raw", ["time"] + names, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stress.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["vmax_v = 1.6", "stress worst: xb.xm1 ds 1.600 V at 4.215 ns",
                     "stress in stress.raw: xb.xm1 ds 1.600 V at 4.215 ns"]


@pytest.mark.parametrize("peaks", [(1.5, 1.45), (1.45, 1.5)])
def test_post_picks_worst_record(tmp_path, monkeypatch, capsys, write_raw, peaks, ngspice_samples):
    shutil.copy(ngspice_samples / "listing.txt", tmp_path / "listing.txt")
    time = fine_time()
    names = ["v(a)", "v(b)", "v(c)", "v(vdd)", "xa.mid", "v(xb.mid)"]
    for index, peak in enumerate(peaks):
        nodes = sample_nodes(time)
        nodes["xb.mid"] = nodes["xb.mid"] + spike(time, 4.2e-9, peak)
        columns = [time] + [nodes[node] for node in ["a", "b", "c", "vdd", "xa.mid", "xb.mid"]]
        write_raw(f"stress_{index}.raw", ["time"] + names, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stress.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "vmax_v = 1.5"
    assert lines[2:] == [f"stress in stress_{index}.raw: xb.xm1 ds {peak:.3f} V at 4.215 ns"
                         for index, peak in enumerate(peaks)]


def test_post_on_ngspice_output(tmp_path, monkeypatch, capsys, ngspice_samples):
    shutil.copy(ngspice_samples / "listing.txt", tmp_path / "listing.txt")
    shutil.copy(ngspice_samples / "stress.raw", tmp_path / "stress.raw")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stress.main() == 0
    first, second, _ = capsys.readouterr().out.splitlines()
    name, value = first.split(" = ")
    assert name == "vmax_v" and 1.1 < float(value) < 1.5
    assert second.split()[2] in [device[0] for device in SAMPLE_DEVICES]


def test_post_missing_node(tmp_path, monkeypatch, capsys, write_raw, ngspice_samples):
    shutil.copy(ngspice_samples / "listing.txt", tmp_path / "listing.txt")
    time = fine_time()[:100]
    write_raw("stress.raw", ["time", "v(a)", "v(b)"], [time, time * 0, time * 0])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stress.main() != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert "stress.raw: node" in output.err


def test_post_missing_listing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stress.main() != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert "listing.txt: no such file" in output.err
