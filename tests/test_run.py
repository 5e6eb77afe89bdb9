"""Tests of the stimulus reader"""
from pathlib import Path

import pytest

from seaquad import run
from seaquad.measure import MeasureError

CASES = Path(__file__).parent / "cases"
NAMES = ("flo_test", "ftone", "prf", "code_untrimmed")


def test_known_values():
    values = run.read_params(CASES / "params_stimulus.inc", NAMES)
    assert values == {"flo_test": 3.96e9, "ftone": 100e6, "prf": -30.0, "code_untrimmed": 8.0}


def test_project_stimulus_is_read():
    assert run.TRIM_LO_HZ == pytest.approx(3.96e9)
    assert run.TONE_HZ == pytest.approx(100e6)
    assert run.RF_DBM == pytest.approx(-30.0)
    assert run.UNTRIMMED_CODE == 8


def test_missing_parameter_fails():
    with pytest.raises(MeasureError, match="no .param"):
        run.read_params(CASES / "params_stimulus.inc", NAMES + ("fnone",))


def test_garbled_value_fails():
    with pytest.raises(MeasureError, match="not a number"):
        run.read_params(CASES / "params_garbled.inc", NAMES)


def test_value_set_twice_fails():
    with pytest.raises(MeasureError, match="twice"):
        run.read_params(CASES / "params_twice.inc", NAMES)


def test_missing_file_fails():
    with pytest.raises(MeasureError, match="can't be read"):
        run.read_params(CASES / "no_such.inc", NAMES)
