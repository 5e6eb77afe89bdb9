"""Trim search tests"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from seaquad import benches, trim
from seaquad.measure import MeasureError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
GAINS = [1.0 + 0.8 * code for code in range(16)]


def counting_probe(gains):
    """A probe into a table that fails on a second call for one code."""
    asked = []

    def probe(code):
        assert code not in asked, f"code {code} probed twice"
        asked.append(code)
        return gains[code]

    return probe


@pytest.mark.parametrize("target, expected", [(5.0, 5), (5.3, 5), (5.5, 6), (4.5, 4), (9.0, 10), (1.3, 0),
                                              (12.9, 15), (0.2, 0), (-3.0, 0), (20.0, 15), (13.0, 15)])
def test_search_known_answers(target, expected):
    code, gain, probes = trim.search(counting_probe(GAINS), target)
    assert code == expected and gain == GAINS[expected]
    assert probes[0] == (8, GAINS[8]) and len(probes) <= 5


def test_every_code_reachable_with_five_probes_at_most():
    for expected in range(16):
        code, _, probes = trim.search(counting_probe(GAINS), GAINS[expected] + 0.1)
        assert code == expected and len(probes) <= 5


def test_nearer_code_kept_on_uneven_steps():
    gains = GAINS[:6] + [GAINS[6] + 0.5] + GAINS[7:]
    assert trim.search(counting_probe(gains), 5.95)[0] == 6
    assert trim.search(counting_probe(gains), 5.6)[0] == 5


def test_nan_probe_fails():
    with pytest.raises(MeasureError):
        trim.search(lambda code: math.nan if code == 4 else GAINS[code], 3.0)


def test_falling_gain_fails():
    falling = list(GAINS)
    falling[12] = falling[8] - 1.0
    with pytest.raises(MeasureError):
        trim.search(counting_probe(falling), 11.0)


def run_command(*arguments):
    print("running python3 -m seaquad.trim", *arguments)
    return subprocess.run([sys.executable, "-m", "seaquad.trim", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_command_finds_the_code():
    done = run_command("--table", str(CASES / "gain_table.csv"), "--target", "5.0")
    assert done.returncode == 0 and "code 5 at 5.000 dB" in done.stdout


@pytest.mark.parametrize("table", ["missing.csv", "gain_table_garbled.csv", "gain_table_dip.csv"])
def test_command_fails_on_a_bad_table(table):
    done = run_command("--table", str(CASES / table), "--target", "10.0")
    assert done.returncode != 0 and "trim failed" in done.stderr


def test_trimmed_code_from_the_corner_parameter(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TRIMMED", "5")
    assert benches.trimmed_code(None) == 5


@pytest.mark.parametrize("value", ["five", "4.5", "16", "-1", ""])
def test_trimmed_code_refuses_a_garbled_parameter(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_TRIMMED", value)
    with pytest.raises(MeasureError):
        benches.trimmed_code(None)
