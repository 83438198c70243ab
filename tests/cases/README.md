# Test cases

The decks here are run by ngspice 45 each time the tests run (the `ngspice_samples` fixture in
`tests/conftest.py`), into a temporary folder, so no simulation record is kept in the project.

| deck | what it writes |
| --- | --- |
| `wrdata_sample.sp` | `tran_sample.dat` and `tran_sample.raw` (an RC transient as wrdata text and as a binary raw file) and `ac_sample.dat` (an RC .ac sweep) |
| `listing_sample.sp` | `listing.txt` (ngspice `listing expand` of two inverters and an nmos with the kit's MOS models) and `stress.raw` (their node voltages) |

The small layouts that test `layout/check_rules.py` are not kept here either. `draw_rule_cases.py`
draws them with the kit's Python into a temporary folder each time `tests/test_layout_rules.py`
runs: each rule just met and just missed, runs too short to count, narrow lines, N+ inside a
well and N+ with no substrate tie.
