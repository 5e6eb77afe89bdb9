"""Largest RF pin capacitance that meets the S11 limit"""
import argparse
import csv
import math
import sys
from pathlib import Path

from seaquad.extracted import spice_number
from seaquad.measure import MeasureError

HEADER = ["row", "where", "value", "unit", "netlist"]


def read_values(path):
    """[(line number, fields)] of the rows of a signoff values.csv, after its header."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise MeasureError(f"{path}: can't be read ({error})") from None
    if not lines or lines[0] != HEADER:
        raise MeasureError(f"{path}: the header is not {','.join(HEADER)}")
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(HEADER):
            raise MeasureError(f"{path}: line {number} has {len(line)} fields, not {len(HEADER)}")
    return list(enumerate(lines[1:], 2))


def read_sweep(path, row="s11", key="cpin"):
    """{capacitance in F: {corner: S11 in dB}} from the values.csv of a signoff sweep of key."""
    sweep = {}
    for number, line in read_values(path):
        if line[0] != row:
            continue
        words = line[1].split()
        settings = dict(word.partition("=")[::2] for word in words[1:])
        if len(words) != 2 or key not in settings:
            raise MeasureError(f"{path}: line {number} is not at one corner and one {key} ({line[1]!r})")
        try:
            capacitance = spice_number(settings[key])
            value = float(line[2])
        except (MeasureError, ValueError):
            raise MeasureError(f"{path}: line {number} holds {line[1]!r} and {line[2]!r}") from None
        if not (math.isfinite(capacitance) and math.isfinite(value)) or capacitance < 0:
            raise MeasureError(f"{path}: line {number} holds {capacitance} F and {value} dB")
        corners = sweep.setdefault(capacitance, {})
        if words[0] in corners:
            raise MeasureError(f"{path}: {words[0]} at {key}={settings[key]} twice")
        corners[words[0]] = value
    return sweep


def largest_capacitance(sweep, limit):
    """The capacitance at which the worst corner's S11 reaches limit, interpolated between the
    swept values that bracket it, and the worst (corner, S11) at each swept value."""
    if len(sweep) < 2:
        raise MeasureError(f"{len(sweep)} swept capacitance(s), fewer than 2")
    corners = {frozenset(values) for values in sweep.values()}
    if len(corners) != 1:
        raise MeasureError("the swept capacitances were not all run at the same corners")
    worst = {capacitance: max(values.items(), key=lambda item: item[1])
             for capacitance, values in sorted(sweep.items())}
    order = list(worst)
    if worst[order[0]][1] > limit:
        raise MeasureError(f"S11 misses {limit:g} dB already at {order[0] * 1e15:g} fF")

    # Interpolate the first miss against the last value that met the limit
    for low, high in zip(order, order[1:]):
        if worst[high][1] > limit:
            fraction = (limit - worst[low][1]) / (worst[high][1] - worst[low][1])
            return low + fraction * (high - low), worst
    raise MeasureError(f"S11 meets {limit:g} dB up to the largest swept value, {order[-1] * 1e15:g} fF")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, help="values.csv of the sweep")
    parser.add_argument("--limit", type=float, default=-7.0, help="S11 limit in dB")
    arguments = parser.parse_args()
    try:
        capacitance, worst = largest_capacitance(read_sweep(arguments.values), arguments.limit)
    except MeasureError as error:
        sys.exit(f"pin: {error}")
    for swept, (corner, value) in worst.items():
        print(f"pin: {swept * 1e15:g} fF, worst S11 {value:.2f} dB at {corner}")
    print(f"pin_ff = {capacitance * 1e15:.0f}")


if __name__ == "__main__":
    main()
