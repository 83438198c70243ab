import math

import numpy as np
import pytest

from measure import MeasureError
from measure.waveform import crossings, read_raw, read_wrdata, value_at



# ngspice output

def test_reads_ngspice_transient(ngspice_samples):
    t, vectors = read_wrdata(ngspice_samples / "tran_sample.dat", ["v(in)", "v(out)", "x1.n1"])
    assert t.size == 59 and t[0] == 0 and math.isclose(t[-1], 1e-6)
    assert np.allclose(vectors["v(in)"], np.sin(2 * np.pi * 1e6 * t), atol=1e-7)
    assert np.allclose(vectors["x1.n1"], vectors["v(out)"], atol=2e-3)
    assert vectors["x1.n1"][1] == 6.89701964e-07


def test_reads_ngspice_ac_as_complex(ngspice_samples):
    freq, vectors = read_wrdata(ngspice_samples / "ac_sample.dat", ["v(out)", "v(in)"])
    corner = 1 / (2 * np.pi * 1002 * 1e-9)
    assert np.iscomplexobj(vectors["v(out)"])
    assert np.allclose(vectors["v(out)"], 1 / (1 + 1j * freq / corner), atol=1e-6)
    assert np.allclose(vectors["v(in)"], 1)


def test_names_match_without_case(ngspice_samples):
    _, vectors = read_wrdata(ngspice_samples / "tran_sample.dat", ["V(IN)"])
    assert list(vectors) == ["V(IN)"]


def test_all_vectors_when_no_names(ngspice_samples):
    _, vectors = read_wrdata(ngspice_samples / "tran_sample.dat")
    assert list(vectors) == ["v(in)", "v(out)", "x1.n1"]


# broken files

@pytest.fixture
def sample_lines(ngspice_samples):
    return (ngspice_samples / "tran_sample.dat").read_text().splitlines()


def write_lines(tmp_path, lines):
    path = tmp_path / "broken.dat"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="nothing.dat"):
        read_wrdata(tmp_path / "nothing.dat", ["v(in)"])


def test_empty_file(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("")
    with pytest.raises(MeasureError, match="empty.dat: empty file"):
        read_wrdata(path, ["v(in)"])


def test_header_only(tmp_path, sample_lines):
    path = write_lines(tmp_path, sample_lines[:1])
    with pytest.raises(MeasureError, match="no data rows"):
        read_wrdata(path, ["v(in)"])


def test_garbled_line(tmp_path, sample_lines):
    lines = sample_lines
    lines[20] = lines[20][:20] + "#?x" + lines[20][23:]
    path = write_lines(tmp_path, lines)
    with pytest.raises(MeasureError, match="broken.dat: line 21 is not a row of numbers"):
        read_wrdata(path, ["v(in)"])


def test_truncated_last_row(tmp_path, sample_lines):
    lines = sample_lines
    lines[-1] = lines[-1][:40]
    path = write_lines(tmp_path, lines)
    with pytest.raises(MeasureError, match="line 60 has 3 columns, the header has 4"):
        read_wrdata(path, ["v(in)"])


def test_nan_value(tmp_path, sample_lines):
    lines = sample_lines
    fields = lines[10].split()
    fields[2] = "nan"
    lines[10] = " ".join(fields)
    path = write_lines(tmp_path, lines)
    with pytest.raises(MeasureError, match="line 11: v\\(out\\) is nan"):
        read_wrdata(path, ["v(in)"])


def test_scale_not_increasing(tmp_path, sample_lines):
    lines = sample_lines
    lines[5], lines[6] = lines[6], lines[5]
    path = write_lines(tmp_path, lines)
    with pytest.raises(MeasureError, match="line 7: time does not increase"):
        read_wrdata(path, ["v(in)"])


def test_repeated_time_keeps_the_later_point(tmp_path, sample_lines):
    lines = sample_lines
    fields = lines[6].split()
    repeat = " ".join([fields[0]] + ["0.123"] * (len(fields) - 1))
    lines.insert(7, repeat)
    path = write_lines(tmp_path, lines)
    scale, vectors = read_wrdata(path, ["v(in)"])
    assert len(scale) == len(lines) - 2
    assert vectors["v(in)"][5] == pytest.approx(0.123)


def test_absent_vector(ngspice_samples):
    with pytest.raises(MeasureError, match="no vector v\\(clk\\)"):
        read_wrdata(ngspice_samples / "tran_sample.dat", ["v(in)", "v(clk)"])


def test_missing_header(tmp_path, sample_lines):
    path = write_lines(tmp_path, sample_lines[1:])
    with pytest.raises(MeasureError, match="wr_vecnames"):
        read_wrdata(path, ["v(in)"])


def test_without_single_scale(write_wrdata):
    t = np.linspace(0, 1e-9, 5)
    path = write_wrdata("double.dat", ["time", "v(a)", "time", "v(b)"], [t, t, t, t])
    with pytest.raises(MeasureError, match="wr_singlescale"):
        read_wrdata(path, ["v(a)"])


# timing

# binary raw files

def test_raw_of_ngspice_matches_its_wrdata(ngspice_samples):
    t_text, text = read_wrdata(ngspice_samples / "tran_sample.dat")
    t_raw, raw = read_raw(ngspice_samples / "tran_sample.raw")
    # raw names every node v(...), where wrdata writes a subcircuit node bare
    assert list(raw) == ["v(in)", "v(out)", "v(x1.n1)"]
    assert t_raw.size == 59 and math.isclose(t_raw[-1], 1e-6)
    assert np.allclose(t_raw, t_text, rtol=1e-9, atol=0)
    assert np.allclose(raw["v(in)"], np.sin(2 * np.pi * 1e6 * t_raw), atol=1e-7)
    for name, values in text.items():
        name = name if name.startswith("v(") else f"v({name})"
        assert np.allclose(raw[name], values, rtol=1e-8, atol=1e-15)


def test_raw_round_trip(write_raw):
    time = np.linspace(0, 1e-9, 11)
    path = write_raw("r.raw", ["time", "v(a)", "v(B)"], [time, time * 2, -time])
    t, vectors = read_raw(path)
    assert np.array_equal(t, time)
    assert list(vectors) == ["v(a)", "v(b)"]
    assert np.array_equal(vectors["v(b)"], -time)


@pytest.fixture
def raw_bytes(write_raw):
    time = np.linspace(0, 1e-9, 5)
    return write_raw("sample.raw", ["time", "v(a)"], [time, time]).read_bytes()


def test_raw_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="none.raw"):
        read_raw(tmp_path / "none.raw")


def test_raw_without_binary_line(tmp_path, raw_bytes):
    path = tmp_path / "r.raw"
    path.write_bytes(raw_bytes.replace(b"Binary:", b"Values:"))
    with pytest.raises(MeasureError, match="no 'Binary:' line"):
        read_raw(path)


def test_raw_cut_short(tmp_path, raw_bytes):
    path = tmp_path / "r.raw"
    path.write_bytes(raw_bytes[:-8])
    with pytest.raises(MeasureError, match="72 bytes of data, 5 points of 2 variables need 80"):
        read_raw(path)


def test_raw_complex(tmp_path, raw_bytes):
    path = tmp_path / "r.raw"
    path.write_bytes(raw_bytes.replace(b"Flags: real", b"Flags: complex"))
    with pytest.raises(MeasureError, match="only real data"):
        read_raw(path)


def test_raw_variable_count_disagrees(tmp_path, raw_bytes):
    path = tmp_path / "r.raw"
    path.write_bytes(raw_bytes.replace(b"No. Variables: 2", b"No. Variables: 3"))
    with pytest.raises(MeasureError, match="lists 2 variables, it says 3"):
        read_raw(path)


def test_raw_garbled_variable_line(tmp_path, raw_bytes):
    path = tmp_path / "r.raw"
    path.write_bytes(raw_bytes.replace(b"\t1\tv(a)", b"\tx\tv(a)"))
    with pytest.raises(MeasureError, match="is not variable 1"):
        read_raw(path)


def test_raw_nan(write_raw):
    time = np.linspace(0, 1e-9, 5)
    values = time.copy()
    values[3] = np.nan
    path = write_raw("r.raw", ["time", "v(a)"], [time, values])
    with pytest.raises(MeasureError, match="point 3: v\\(a\\) is nan"):
        read_raw(path)


def test_raw_time_not_increasing(write_raw):
    time = np.array([0, 1e-9, 0.5e-9, 2e-9])
    path = write_raw("r.raw", ["time", "v(a)"], [time, time])
    with pytest.raises(MeasureError, match="point 2: time does not increase"):
        read_raw(path)


def test_crossings_interpolate():
    t = np.linspace(0, 2e-6, 2001)
    v = 0.6 + 0.5 * np.sin(2 * np.pi * 1e6 * t)
    rises = crossings(t, v, 0.6, "rise")
    falls = crossings(t, v, 0.6, "fall")
    assert np.allclose(rises, [1e-6], atol=1e-15)
    assert np.allclose(falls, [0.5e-6, 1.5e-6], atol=1e-12)
    assert np.allclose(crossings(t, v, 0.6), [0.5e-6, 1e-6, 1.5e-6], atol=1e-12)


def test_crossing_between_samples():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 0.0, 1.0])
    assert np.allclose(crossings(t, v, 0.25, "rise"), [1.25])
    assert crossings(t, v, 0.25, "fall").size == 0


def test_value_at_interpolates():
    t = np.array([0.0, 1e-9, 2e-9])
    v = np.array([0.0, 1.0, 0.0])
    assert np.allclose(value_at(t, v, [0.5e-9, 1.5e-9]), [0.5, 0.5])


def test_value_at_outside_record():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError, match="v\\(outp\\): time 1.2e-06 s lies outside .* truncated"):
        value_at(t, t, [0.5e-6, 1.2e-6], name="v(outp)")


def test_timing_rejects_nan():
    t = np.linspace(0, 1, 5)
    v = np.array([0, 1, np.nan, 1, 0])
    with pytest.raises(MeasureError, match="not finite"):
        crossings(t, v, 0.5, "rise", name="v(clk)")
