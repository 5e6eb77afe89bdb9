"""LO to output coupling tests"""

from pathlib import Path

import pytest

from seaquad import coupling
from seaquad.measure import MeasureError

CASES = Path(__file__).parent / "cases"
CORE = CASES / "coupling_core.spice"


def figures(output):
    found = {}
    for line in output.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            found[name] = float(value.split()[0])
    return found


def with_lines(text, lines):
    """The case netlist with its capacitors among IP, IN, LOIP and LOIN replaced by lines."""
    i_nets = {"ip", "in", "loip", "loin"}
    kept = [line for line in text.splitlines()
            if not (line.startswith("Cw") and {word.lower() for word in line.split()[1:3]} <= i_nets)]
    end = kept.index(".ends rf_core")
    return "\n".join(kept[:end] + lines + kept[end:]) + "\n"


def test_known_coupling_leaves_out_the_fringe(capsys):
    print("coupling: sums of Magic's capacitors of the case core")
    pairs = coupling.wiring(CORE.read_text())

    # two lines in either order sum, and the restored fringe (4 fF) stays out
    assert pairs[frozenset(("ip", "loip"))] == pytest.approx(1.0e-15)
    assert pairs[frozenset(("in", "loin"))] == pytest.approx(1.05e-15)
    assert pairs[frozenset(("ip", "loin"))] == pytest.approx(0.3e-15)
    assert coupling.main([str(CORE)]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["ip_loip_ff"] == pytest.approx(1.0)
    assert printed["in_loip_ff"] == pytest.approx(0.36)
    assert printed["qn_loqp_ff"] == pytest.approx(0.51)

    # I core: 5 % on the same side, 20 % on the opposite side; Q core: 2 %
    assert printed["mismatch_pct"] == pytest.approx(20.0)


def test_mismatch_is_of_the_smaller_and_symmetric():
    print("coupling: mismatch of known pairs in both orders")
    assert coupling.mismatch_pct(1.0, 1.1) == pytest.approx(10.0)
    assert coupling.mismatch_pct(1.1, 1.0) == pytest.approx(10.0)
    assert coupling.mismatch_pct(2.0, 2.0) == 0.0
    for bad in ((0.0, 1.0), (1.0, -1.0)):
        with pytest.raises(MeasureError):
            coupling.mismatch_pct(*bad)


@pytest.mark.parametrize("same, opposite, expected", [
    ((1.0, 1.5), (0.3, 0.33), 50.0),
    ((1.0, 1.05), (0.3, 0.45), 50.0),
    ((1.5, 1.0), (0.33, 0.3), 50.0),
])
def test_core_picks_the_worse_side_in_either_order(same, opposite, expected):
    print(f"coupling: same side {same}, opposite side {opposite}")
    nets = coupling.CORES["i"]
    found = {("ip", "loip"): same[0], ("in", "loin"): same[1], ("ip", "loin"): opposite[0],
             ("in", "loip"): opposite[1]}
    assert coupling.core_mismatch(found, nets) == pytest.approx(expected)


@pytest.mark.parametrize("i_lines, expected", [
    (["Cw0 IP loip 1f", "Cw1 IN loin 1f", "Cw2 IP loin 0.3f", "Cw3 IN loip 0.3f"], 2.0),
    (["Cw0 IP loip 1f", "Cw1 IN loin 1.3f", "Cw2 IP loin 0.3f", "Cw3 IN loip 0.3f"], 30.0),
])
def test_command_prints_the_worse_core(tmp_path, capsys, i_lines, expected):
    print(f"coupling: worst of the I and Q cores, expecting {expected} %")
    netlist = tmp_path / "core.spice"
    netlist.write_text(with_lines(CORE.read_text(), i_lines))
    assert coupling.main([str(netlist)]) == 0
    assert figures(capsys.readouterr().out)["mismatch_pct"] == pytest.approx(expected)


def test_netlist_from_the_environment(monkeypatch, capsys):
    print("coupling: netlist named by SIGNOFF_NETLIST")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CORE))
    assert coupling.main([]) == 0
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert coupling.main([]) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


@pytest.mark.parametrize("change", [
    ("Cw3 IP loin 0.3f", ""),
    ("Cw3 IP loin 0.3f", "Cw3 IP loin 0.3x"),
    ("Cw3 IP loin 0.3f", "Cw3 IP loin"),
    ("Cw3 IP loin 0.3f", "Cw3 IP loin -0.3f"),
    (".subckt rf_core", ".subckt mixer_core"),
])
def test_garbled_netlists_fail(tmp_path, change):
    print(f"coupling: garbled case {change}")
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(CORE.read_text().replace(*change))
    assert coupling.main([str(netlist)]) == 1


def test_missing_netlist_and_schematic_fail(tmp_path):
    print("coupling: a missing file and a netlist without wiring capacitors")
    assert coupling.main([str(tmp_path / "missing.spice")]) == 1
    schematic = "\n".join(line for line in CORE.read_text().splitlines() if not line.startswith("C")) + "\n"
    (tmp_path / "schematic.spice").write_text(schematic)
    assert coupling.main([str(tmp_path / "schematic.spice")]) == 1
    with pytest.raises(MeasureError):
        coupling.wiring(schematic)
