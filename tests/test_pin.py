"""Tests of the pin capacitance sweep's reading"""

import pytest

from seaquad import pin
from seaquad.measure import MeasureError


def values_file(path, rows):
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},dB,schematic" for row, where, value in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def sweep_rows(table):
    return [("s11", f"{corner} cpin={capacitance}", value)
            for capacitance, corners in table.items() for corner, value in corners.items()]


TABLE = {"0": {"tt": -9.8, "slow_hot": -9.1}, "100e-15": {"tt": -8.4, "slow_hot": -7.9},
         "150e-15": {"tt": -7.4, "slow_hot": -6.9}, "200e-15": {"tt": -6.5, "slow_hot": -6.0}}


def test_largest_capacitance_of_a_known_sweep(tmp_path):
    sweep = pin.read_sweep(values_file(tmp_path / "values.csv", sweep_rows(TABLE)))
    capacitance, worst = pin.largest_capacitance(sweep, -7.0)
    print(f"{capacitance * 1e15:.1f} fF, {worst}")

    # slow_hot crosses -7 dB between -7.9 dB at 100 fF and -6.9 dB at 150 fF
    assert capacitance == pytest.approx(145e-15, rel=1e-6)
    assert worst[100e-15] == ("slow_hot", -7.9)


def test_worst_corner_in_both_orders(tmp_path):
    swapped = {capacitance: {"tt": corners["slow_hot"], "slow_hot": corners["tt"]}
               for capacitance, corners in TABLE.items()}
    for table in (TABLE, swapped, dict(reversed(list(TABLE.items())))):
        sweep = pin.read_sweep(values_file(tmp_path / "values.csv", sweep_rows(table)))
        assert pin.largest_capacitance(sweep, -7.0)[0] == pytest.approx(145e-15, rel=1e-6)


def test_suffixed_capacitance_and_other_rows(tmp_path):
    rows = sweep_rows({"0": {"tt": -9.0}, "120f": {"tt": -6.0}}) + [("gain", "tt", 5.0)]
    sweep = pin.read_sweep(values_file(tmp_path / "values.csv", rows))
    assert pin.largest_capacitance(sweep, -7.0)[0] == pytest.approx(80e-15, rel=1e-6)


@pytest.mark.parametrize("table", [
    {"0": {"tt": -9.0}, "100e-15": {"tt": -8.0}},
    {"0": {"tt": -6.5}, "100e-15": {"tt": -6.0}},
    {"0": {"tt": -9.0, "slow_hot": -8.0}, "100e-15": {"tt": -6.0}},
    {"0": {"tt": -9.0}},
])
def test_undecided_sweeps_fail(tmp_path, table):
    sweep = pin.read_sweep(values_file(tmp_path / "values.csv", sweep_rows(table)))
    with pytest.raises(MeasureError):
        pin.largest_capacitance(sweep, -7.0)


@pytest.mark.parametrize("rows", [
    [("s11", "tt cpin=0", "garbled")],
    [("s11", "tt cpin=minus", -9.0)],
    [("s11", "tt", -9.0)],
    [("s11", "tt cpin=0 coil_scale=0.95", -9.0)],
    [("s11", "tt cpin=0", -9.0), ("s11", "tt cpin=0", -8.0)],
    [("s11", "tt cpin=0", "nan")],
])
def test_garbled_values_fail(tmp_path, rows):
    with pytest.raises(MeasureError):
        pin.read_sweep(values_file(tmp_path / "values.csv", rows))


def test_missing_or_foreign_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        pin.read_sweep(tmp_path / "missing.csv")
    (tmp_path / "other.csv").write_text("name,value\ns11,-9\n")
    with pytest.raises(MeasureError):
        pin.read_sweep(tmp_path / "other.csv")
