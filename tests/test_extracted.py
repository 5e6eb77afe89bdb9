"""Finger merge tests"""

from pathlib import Path

import pytest

from seaquad import extracted
from seaquad.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and len(words) > 5 and words[5].startswith("sg13_lv"):
            params = dict(word.split("=") for word in words[6:])
            found[words[0]] = (words[1:5], {key: extracted.spice_number(value) if key != "pre_layout" else value
                                            for key, value in params.items()})
    return found


def test_numbers_with_suffixes():
    assert extracted.spice_number("1.36p") == pytest.approx(1.36e-12)
    assert extracted.spice_number("4u") == pytest.approx(4e-6)
    assert extracted.spice_number("2meg") == pytest.approx(2e6)
    assert extracted.spice_number("3.2e-05") == pytest.approx(3.2e-5)
    for garbled in ("", "u4", "1.2.3u", "4x"):
        with pytest.raises(MeasureError):
            extracted.spice_number(garbled)


def test_fingers_merge_with_turned_drains():
    text, count = extracted.merge_fingers((CASES / "extracted_fingers.spice").read_text())
    found = devices(text)
    assert count == 3 and set(found) == {"X0", "X3", "X4"}

    # X0, X1 (turned round) and X2 share A, G, OUT: 10 um in 3 fingers
    nodes, params = found["X0"]
    assert nodes == ["A", "G", "OUT", "VSS"]
    assert params["w"] == pytest.approx(10e-6) and params["ng"] == 3
    assert params["ad"] == pytest.approx((1.36 + 0.4 + 2.0) * 1e-12)
    assert params["as"] == pytest.approx((0.76 + 0.76 + 0.5) * 1e-12)
    assert params["pd"] == pytest.approx((8.68 + 2.5 + 9.0) * 1e-6)
    assert params["ps"] == pytest.approx((4.38 + 4.38 + 3.0) * 1e-6)
    assert params["pre_layout"] == "0"

    # another gate or another length stays apart
    assert found["X3"][1]["w"] == pytest.approx(4e-6) and found["X3"][1]["ng"] == 1
    assert found["X4"][1]["l"] == pytest.approx(0.5e-6)


def test_other_lines_are_kept_in_place():
    text, _ = extracted.merge_fingers((CASES / "extracted_fingers.spice").read_text())
    lines = text.splitlines()
    assert lines[1].startswith(".subckt core") and lines[-1] == ".ends core"
    assert "X5 A VSS cap_cmim l=8u w=8u" in lines and "Cw0 A OUT 1.5e-15" in lines
    assert lines.index("X5 A VSS cap_cmim l=8u w=8u") > lines.index(next(line for line in lines if line.startswith("X4")))


@pytest.mark.parametrize("bad", [
    "X0 A G OUT VSS sg13_lv_nmos w=4u l=0.13u\n",
    ".subckt core A\nX0 A G OUT VSS sg13_lv_nmos l=0.13u\n.ends\n",
    ".subckt core A\nX0 A G OUT VSS sg13_lv_nmos w=4u l=0.13u ad\n.ends\n",
    ".subckt core A\nX0 A G OUT VSS sg13_lv_nmos w=4x l=0.13u\n.ends\n",
])
def test_garbled_netlists_fail(bad):
    with pytest.raises(MeasureError):
        extracted.merge_fingers(bad)


def test_command_fails_on_a_missing_file(tmp_path):
    assert extracted.main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1
    assert extracted.main([str(CASES / "extracted_fingers.spice"), str(tmp_path / "out.spice")]) == 0
    assert "ng=3" in (tmp_path / "out.spice").read_text()
