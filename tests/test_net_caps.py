"""Known-answer tests of the wiring capacitance sums."""
import pytest

from layout.net_caps import NetlistError, main, net_total, value, wiring

NETLIST = """* extracted cell
X1 a b vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 a vss 1.5f
C1 b a 0.25f
C2 a b 2.5e-16
C3 b vss 3f
C4 c vss 0
"""


def test_values_and_units():
    assert value("1.5f") == pytest.approx(1.5e-15)
    assert value("2.5e-16") == pytest.approx(2.5e-16)
    assert value("0.3p") == pytest.approx(3e-13)
    assert value("0") == 0.0
    with pytest.raises(NetlistError):
        value("1.5q")


def test_net_totals_in_both_orders():
    pairs = wiring(NETLIST.splitlines())
    # a: 1.5 to vss plus 0.25 and 0.25 to b, written with either net first
    assert net_total(pairs, "a") == pytest.approx(2.0e-15)
    assert net_total(pairs, "b") == pytest.approx(3.5e-15)
    assert net_total(pairs, "A", without=["b"]) == pytest.approx(1.5e-15)
    # the MIM device on a and b is not wiring
    assert net_total(pairs, "b", without=["vss"]) == pytest.approx(0.5e-15)


def test_missing_net_and_garbled_lines_fail():
    pairs = wiring(NETLIST.splitlines())
    with pytest.raises(NetlistError):
        net_total(pairs, "nonet")
    with pytest.raises(NetlistError):
        wiring(["C0 a 1f"])
    with pytest.raises(NetlistError):
        wiring(["* no capacitor", "X1 a b sky130_fd_pr__cap_mim_m3_1 l=1 w=1"])
    with pytest.raises(NetlistError):
        wiring(["C0 a b many"])


def test_command_line(tmp_path, capsys):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(NETLIST)
    assert main([str(netlist), "a", "b"]) == 0
    assert capsys.readouterr().out == "a: 2.0 fF\nb: 3.5 fF\n"
    assert main([str(tmp_path / "missing.spice"), "a"]) == 1
