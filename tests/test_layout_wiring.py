import pytest

from layout import wiring

NETLIST = """* bbpd, extracted by Magic
.subckt bbpd ref div lead vdd vss
X0 sn clk vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
+ mult=1
Cw0 sn rn 1.5e-15
Cw1 rn vss 4f
Cw2 vss sn 2.0fF
C3 clk vdd 0.5e-15
.ends bbpd
"""


def write(tmp_path, text):
    path = tmp_path / "bbpd.spice"
    path.write_text(text)
    return path


def test_coupling_counts_on_both_nets(tmp_path):
    nets = wiring.capacitance(write(tmp_path, NETLIST))
    assert nets["sn"] == pytest.approx(3.5e-15)
    assert nets["rn"] == pytest.approx(5.5e-15)
    assert nets["clk"] == pytest.approx(0.5e-15)
    assert nets["vss"] == pytest.approx(6.0e-15)


def test_scale_letters():
    assert wiring.farads("2.1e-15") == pytest.approx(2.1e-15)
    assert wiring.farads("2.1f") == pytest.approx(2.1e-15)
    assert wiring.farads("2.1fF") == pytest.approx(2.1e-15)
    assert wiring.farads("3p") == pytest.approx(3e-12)


def test_printed_in_femtofarads(tmp_path, capsys):
    assert wiring.main([str(write(tmp_path, NETLIST)), "rn", "sn"]) == 0
    assert capsys.readouterr().out.split("\n")[:2] == ["rn = 5.50 fF", "sn = 3.50 fF"]


def test_garbled_value_fails(tmp_path):
    with pytest.raises(wiring.WiringError):
        wiring.capacitance(write(tmp_path, NETLIST.replace("4f", "four")))
    with pytest.raises(wiring.WiringError):
        wiring.capacitance(write(tmp_path, NETLIST.replace("Cw1 rn vss 4f", "Cw1 rn vss")))


def test_missing_or_empty_netlist_fails(tmp_path):
    with pytest.raises(wiring.WiringError):
        wiring.capacitance(tmp_path / "absent.spice")
    with pytest.raises(wiring.WiringError):
        wiring.capacitance(write(tmp_path, ".subckt bbpd a\n.ends\n"))


def test_unknown_net_fails(tmp_path, capsys):
    assert wiring.main([str(write(tmp_path, NETLIST)), "sn", "nosuchnet"]) == 1
    assert "nosuchnet" in capsys.readouterr().err
