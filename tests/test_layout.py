import pytest

from whalock import layout
from whalock.layout import LayoutError

LOG = """Loading "layout/ring.tcl" from command line.
DRC style is now "drc(full)"
DRC csinv 0
SIZE csinv 8.60 x 22.47 um
DRC cap_bank 3
{Metal3 minimum area < 9600 (met3.6)} {{587 2321 653 2322}}
DRC total 3
"""

MATCH = """Subcircuit summary:
Netlists match uniquely.
Cell pin lists are equivalent.

Final result: Circuits match uniquely.
.
"""

TOP = """* NGSPICE file created from whalock_ring.ext - technology: sky130A

.subckt csinv in out vbp vbn vdd vss
C0 in out 9f
.ends

.subckt whalock_ring vdd r0 r1 vbp
Xs1 r0 r1 vbp vbp vdd vdd csinv
C0 r0 vdd 1.5f
C1 r0 r1 0.25f
C2 r1 xs1/top 2e-16
C3 vbp vdd 3.0p
.ends
"""


def test_drc_counts_reads_each_cell():
    assert layout.drc_counts(LOG, ["csinv", "cap_bank"]) == {"csinv": 0, "cap_bank": 3}


def test_drc_count_of_a_cell_never_checked_fails():
    with pytest.raises(LayoutError, match="ring_mux"):
        layout.drc_counts(LOG, ["csinv", "ring_mux"])


def test_drc_count_that_is_not_a_number_fails():
    with pytest.raises(LayoutError, match="not a number"):
        layout.drc_counts("DRC csinv none\n", ["csinv"])


def test_lvs_match_and_mismatch():
    assert layout.lvs_matched(MATCH)
    assert not layout.lvs_matched(MATCH.replace("Circuits match uniquely.", "Netlists do not match."))
    assert not layout.lvs_matched(MATCH + "Property errors were found.\n")


def test_lvs_report_without_a_result_fails():
    with pytest.raises(LayoutError, match="final result"):
        layout.lvs_matched("Netlists match uniquely.\n")


def test_wire_caps_sums_the_top_cell_only():
    caps = layout.wire_caps(TOP, "whalock_ring", ("r0", "r1", "vbp"))
    assert caps["r0"] == pytest.approx(1.75e-15)
    assert caps["r1"] == pytest.approx(0.45e-15)
    assert caps["vbp"] == pytest.approx(3.0e-12)


def test_wire_caps_missing_net_or_cell_fails():
    with pytest.raises(LayoutError, match="r4"):
        layout.wire_caps(TOP, "whalock_ring", ("r0", "r4"))
    with pytest.raises(LayoutError, match="no subcircuit"):
        layout.wire_caps(TOP, "ring", ("r0",))


def test_wire_caps_garbled_value_fails():
    with pytest.raises(LayoutError, match="not a capacitance"):
        layout.wire_caps(TOP.replace("1.5f", "1,5f"), "whalock_ring", ("r0",))
