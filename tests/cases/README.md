# Test cases

The data files here were written by ngspice 45 from the decks beside them. To change one, we edit its deck and run the generator again rather than touching the data.

| file | generator |
| --- | --- |
| `listing_sample.txt`, `stress_sample.dat` | `listing_sample.sh`, which runs `listing_sample.sp` with the IHP SG13G2 models and cuts the `.model` lines of the listing short |
| `tran_sample.dat`, `ac_sample.dat` | `ngspice -b wrdata_sample.sp`, run in this folder |

The small layouts that test `layout/check_rules.py` are not kept here. `draw_rule_cases.py`
draws them with the kit's Python into a temporary folder each time `tests/test_layout_rules.py`
runs: each rule just met and just missed, runs too short to count, narrow lines, N+ inside a
well and N+ with no substrate tie.
