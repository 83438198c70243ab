import math

import numpy as np
import pytest

from measure import MeasureError
from measure.noise import combine, integrate, ota_groups


def test_white_density():
    freq = np.logspace(0, 9, 91)
    density = np.full(freq.size, 10e-9)
    rms = integrate(freq, density, 1e3, 10e6)
    assert rms == pytest.approx(10e-9 * math.sqrt(10e6 - 1e3), rel=1e-9)


def test_band_edges_between_points():
    freq = np.logspace(0, 9, 10)
    density = np.full(freq.size, 4e-9)
    rms = integrate(freq, density, 3.3e3, 7.7e6)
    assert rms == pytest.approx(4e-9 * math.sqrt(7.7e6 - 3.3e3), rel=1e-9)


def test_flicker_density():
    # Power density K/f integrates to K ln(f_hi/f_lo).
    freq = np.logspace(0, 9, 901)
    density = np.sqrt(1e-12 / freq)
    rms = integrate(freq, density, 10, 1e6)
    assert rms == pytest.approx(math.sqrt(1e-12 * math.log(1e5)), rel=1e-3)


def test_band_outside_record():
    freq = np.logspace(3, 6, 31)
    with pytest.raises(MeasureError, match="outside the record"):
        integrate(freq, np.full(freq.size, 1e-8), 100, 1e5)
    with pytest.raises(MeasureError, match="outside the record"):
        integrate(freq, np.full(freq.size, 1e-8), 1e4, 1e7)


def test_empty_band():
    freq = np.logspace(3, 6, 31)
    with pytest.raises(MeasureError, match="empty"):
        integrate(freq, np.full(freq.size, 1e-8), 1e5, 1e4)


def test_nan_density():
    freq = np.logspace(3, 6, 31)
    density = np.full(freq.size, 1e-8)
    density[4] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        integrate(freq, density, 1e4, 1e5)


def test_grid_not_increasing():
    freq = np.logspace(3, 6, 31)
    freq[[3, 4]] = freq[[4, 3]]
    with pytest.raises(MeasureError, match="increasing"):
        integrate(freq, np.full(freq.size, 1e-8), 1e4, 1e5)


def test_combine():
    assert combine(3e-6, 4e-6) == pytest.approx(5e-6)
    assert combine(2e-6) == pytest.approx(2e-6)


def test_combine_rejects_bad_values():
    with pytest.raises(MeasureError):
        combine()
    with pytest.raises(MeasureError):
        combine(1e-6, math.nan)


OTA_SCHEMATIC = """* a cut-down OTA with one device of every kind
.subckt ota vdd vss inp inn outp outn cmc vbp vbn track
XM0 tail vbp vdd vdd sg13_lv_pmos w=144u l=0.5u ng=36
XM1 d1 inp tail tail sg13_lv_pmos w=91u l=0.5u ng=13
XM3 s3 lcm vss vss sg13_lv_nmos w=36u l=1u ng=8
XM3C d1 vbn s3 vss sg13_lv_nmos w=36u l=0.5u ng=8
XRL1 d1 lcm vss rhigh w=0.5u l=170u
XMR d1 track d2 vss sg13_lv_nmos w=2u l=0.13u
XM6 outp d1 vss vss sg13_lv_nmos w=112u l=1u ng=28
XM7 outp cmc vdd vdd sg13_lv_pmos w=128u l=0.5u ng=32
XRZ1 outp z1 vss rppd w=1u l=1.5u
XCC1 z1 d1 cap_cmim w=61.1u l=61.1u
.ends ota
"""


def test_ota_groups_by_nets():
    groups = ota_groups(OTA_SCHEMATIC)
    assert groups == {"xm1": "input pair", "xm3": "first-stage loads",
                      "xm3c": "first-stage loads", "xrl1": "first-stage loads",
                      "xmr": "second stage", "xm6": "second stage", "xm7": "second stage",
                      "xrz1": "second stage"}


def test_ota_groups_of_renumbered_devices():
    # an extraction renumbers the devices and splits the fingers
    extracted = OTA_SCHEMATIC.replace("XM1 ", "X7 ").replace("XM6 ", "X0 ").replace("XM3C ", "X12 ")
    extracted = extracted.replace(".ends ota", "X13 d2 inn tail tail sg13_lv_pmos w=7u l=0.5u\n.ends ota")
    groups = ota_groups(extracted)
    assert groups["x7"] == groups["x13"] == "input pair"
    assert groups["x12"] == "first-stage loads"
    assert groups["x0"] == "second stage"


def test_ota_groups_fail_on_a_missing_or_garbled_cell():
    with pytest.raises(MeasureError, match="no subcircuit ota"):
        ota_groups(OTA_SCHEMATIC.replace(".subckt ota", ".subckt amp"))
    with pytest.raises(MeasureError, match="not four"):
        ota_groups(OTA_SCHEMATIC.replace("XM1 d1 inp tail tail", "XM1 d1 inp tail"))
