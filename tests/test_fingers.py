"""Per-finger agreement bench tests"""

from pathlib import Path

import pytest

from seaquad import fingers
from seaquad.extracted import merge_fingers, schematic_instances
from seaquad.measure import MeasureError

CASES = Path(__file__).parent / "cases"
PER_FINGER = (CASES / "extracted_units.spice").read_text()
INSTANCES = schematic_instances(CASES / "schematic_units.spice", "top")
OTHERS = ".subckt bias A B\nX1 A B VSS VSS sg13_lv_nmos w=1u l=1u\n.ends bias\n"


def netlist(cell_text):
    return "* cells\n" + OTHERS + cell_text + "\n.subckt tail C\nR1 C 0 1k\n.ends tail\n"


def test_the_merge_of_the_same_fingers_passes():
    merged, _ = merge_fingers(PER_FINGER, INSTANCES)
    fingers.check_merge(netlist(merged).replace("top", "rf_core"), PER_FINGER.replace("top", "rf_core"),
                        INSTANCES)


def test_a_stale_merge_fails():
    merged, _ = merge_fingers(PER_FINGER, INSTANCES)
    stale = merged.replace("w=8e-06", "w=7e-06", 1)
    assert stale != merged
    with pytest.raises(MeasureError):
        fingers.check_merge(netlist(stale).replace("top", "rf_core"), PER_FINGER.replace("top", "rf_core"),
                            INSTANCES)


def test_swap_replaces_only_the_cell():
    merged, _ = merge_fingers(PER_FINGER, INSTANCES)
    text = fingers.swapped(netlist(merged), PER_FINGER, cell="top")
    assert text.count(".subckt top") == 1 and ".subckt bias" in text and ".subckt tail" in text
    assert "X3 Y A VSS VSS sg13_lv_nmos ad=1p pd=5u as=3p ps=7u w=4u l=0.13u pre_layout=0" in text
    assert "ng=2" not in text and "Cfringe" not in text
    assert text.index(".subckt bias") < text.index(".subckt top") < text.index(".subckt tail")


@pytest.mark.parametrize("netlist_text, per_finger_text", [
    ("* none\n" + OTHERS, PER_FINGER),
    (netlist(PER_FINGER) + PER_FINGER, PER_FINGER),
    (netlist(PER_FINGER), OTHERS),
    (netlist(PER_FINGER), PER_FINGER.replace(".ends top", "")),
])
def test_missing_or_doubled_cells_fail(netlist_text, per_finger_text):
    with pytest.raises(MeasureError):
        fingers.swapped(netlist_text, per_finger_text, cell="top")
