import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import sweep_points  # noqa: E402


def test_deck_takes_the_point_frequency_and_amplitude():
    text = sweep_points.deck("/h", "/n", 31, -20.0)
    assert ".param tclk=200n iref_dc=10u fin={31/128/tclk}" in text
    assert "vinp sinp 0 sin({vdd/2} 0.03 {fin})" in text
    assert "vinn sinn 0 sin({vdd/2} -0.03 {fin})" in text
    assert "{61/128/tclk}" not in text and " 0.3 {fin}" not in text


def test_point_names_show_the_sign():
    assert sweep_points.name(61, -6.0) == "bin61_minus6dbfs"
    assert sweep_points.name(5, 0.0) == "bin5_0dbfs"
