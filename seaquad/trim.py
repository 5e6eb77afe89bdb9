"""Production gain trim"""

import argparse
import csv
import math
import sys

from seaquad.measure import MeasureError

# Measured gain may dip this far below a lower code's before the search calls it non-monotonic
MONOTONIC_SLACK_DB = 0.3


def search(probe, target_db, start=8, codes=16):
    """Binary search of the trim code whose gain is nearest target_db.

    probe(code) returns the gain in dB at that code, and gain rises with code. Returns
    (code, gain_db, probes) with probes the ordered list of (code, gain_db) measured.
    """
    target_db = float(target_db)
    if not math.isfinite(target_db):
        raise MeasureError(f"trim: the target {target_db} dB is not finite")
    if not (isinstance(codes, int) and codes >= 2 and codes & (codes - 1) == 0):
        raise MeasureError(f"trim: {codes!r} codes is not a power of two")
    if not (isinstance(start, int) and 0 <= start < codes):
        raise MeasureError(f"trim: start {start!r} does not lie in {codes} codes")
    gains = {}
    probes = []

    def measure(code):
        if code not in gains:
            print(f"trim: probing code {code}", flush=True)
            try:
                gain = float(probe(code))
            except (TypeError, ValueError) as error:
                raise MeasureError(f"trim: the probe of code {code} gave no gain ({error})") from None
            if not math.isfinite(gain):
                raise MeasureError(f"trim: the probe of code {code} gave {gain} dB")
            print(f"trim: code {code} gives {gain:.3f} dB", flush=True)
            gains[code] = gain
            probes.append((code, gain))
            _check_monotonic(gains)
        return gains[code]

    # Halve the step towards the target
    code = start
    step = codes // 4
    while step >= 1:
        code = min(max(code + (step if measure(code) < target_db else -step), 0), codes - 1)
        step //= 2

    # Keep the nearer of the two codes around the target
    gain = measure(code)
    if gain == target_db:
        return code, gain, probes
    other = code + 1 if gain < target_db else code - 1
    if not 0 <= other < codes:
        print(f"trim: the target lies beyond code {code}, which is kept", flush=True)
        return code, gain, probes
    low, high = sorted((code, other))
    if abs(measure(low) - target_db) <= abs(measure(high) - target_db):
        return low, gains[low], probes
    return high, gains[high], probes


def _check_monotonic(gains):
    ordered = sorted(gains.items())
    for index, (low, low_gain) in enumerate(ordered):
        for high, high_gain in ordered[index + 1:]:
            if high_gain < low_gain - MONOTONIC_SLACK_DB:
                raise MeasureError(f"trim: code {high} gives {high_gain:.3f} dB, under code {low} at "
                                   f"{low_gain:.3f} dB, so gain does not rise with code")


def read_table(path):
    """{code: gain_db} from a CSV file of rows code,gain_db, with an optional header."""
    try:
        with open(path, newline="") as handle:
            rows = [row for row in csv.reader(handle) if any(field.strip() for field in row)]
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise MeasureError(f"{path}: can't be read ({error})") from None
    if rows and [field.strip() for field in rows[0]] == ["code", "gain_db"]:
        rows = rows[1:]
    if not rows:
        raise MeasureError(f"{path}: no rows")

    # Convert each row and check that the codes run from 0 without a gap
    table = {}
    for line, row in enumerate(rows, 1):
        if len(row) != 2:
            raise MeasureError(f"{path}: row {line} has {len(row)} fields, not 2")
        try:
            code, gain = int(row[0]), float(row[1])
        except ValueError:
            raise MeasureError(f"{path}: row {line} is not a code and a gain: {','.join(row)}") from None
        if not math.isfinite(gain) or code in table:
            raise MeasureError(f"{path}: row {line} repeats a code or holds a non-finite gain")
        table[code] = gain
    if sorted(table) != list(range(len(table))):
        raise MeasureError(f"{path}: the codes are not 0 to {len(table) - 1}")
    return table


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m seaquad.trim",
                                     description="Trim search against a table of gain by code.")
    parser.add_argument("--table", required=True, help="CSV file of rows code,gain_db")
    parser.add_argument("--target", required=True, type=float, help="target gain in dB")
    options = parser.parse_args(arguments)
    try:
        table = read_table(options.table)
        code, gain, probes = search(table.__getitem__, options.target, start=len(table) // 2, codes=len(table))
    except MeasureError as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    print(f"trim: code {code} at {gain:.3f} dB after {len(probes)} probes", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
