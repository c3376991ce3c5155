# ---------------------------------------------------------------------------
# test_lsb_load.py    lsb budgets read from an extracted cap_dac
# ---------------------------------------------------------------------------
import pytest

from lsb_load import NetlistError, lsb_load, main, subcircuit

UNITS = ["X1 lsb plate2 sky130_fd_pr__cap_mim_m3_1 l=4 w=4"] * 4 + \
        ["X2 lsb plate1 sky130_fd_pr__cap_mim_m3_1 l=4 w=4"] * 2 + \
        ["X3 lsb plate0 sky130_fd_pr__cap_mim_m3_1 l=4 w=4",
         "X4 lsb top sky130_fd_pr__cap_mim_m3_1 l=4 w=4"]


def netlist(tmp_path, lines):
    path = tmp_path / "cells.spice"
    path.write_text("\n".join(["* cap_dac, extracted by Magic", ".subckt cap_dac top lsb vss",
                               *lines, ".ends cap_dac", ""]))
    return path


def test_budgets_from_known_netlist(tmp_path):
    path = netlist(tmp_path, UNITS + ["C1 lsb plate2 8e-15", "C2 plate1 lsb 4f", "C3 lsb plate0 2e-15",
                                      "C4 lsb top 2.5e-15", "C5 lsb vss 3e-15", "C6 vdd lsb 0.5f",
                                      "C7 top vss 9e-15"])
    to_top, to_fixed, fringe = lsb_load(subcircuit(path))
    assert to_top == pytest.approx(2.5e-15)
    assert to_fixed == pytest.approx(3.5e-15)
    assert fringe == pytest.approx(2e-15)


def test_continuation_lines_are_joined(tmp_path):
    path = netlist(tmp_path, UNITS + ["C1 lsb", "+ plate2 14e-15", "C2 lsb top 2e-15"])
    assert lsb_load(subcircuit(path))[0] == pytest.approx(2e-15)


def test_schematic_without_parasitics_fails(tmp_path):
    with pytest.raises(NetlistError):
        lsb_load(subcircuit(netlist(tmp_path, UNITS)))


def test_unknown_line_fails(tmp_path):
    with pytest.raises(NetlistError):
        lsb_load(subcircuit(netlist(tmp_path, UNITS + ["R1 lsb top 10", "C1 lsb top 1f"])))


def test_missing_netlist_exits_non_zero(tmp_path, capsys):
    assert main(["--netlist", str(tmp_path / "none.spice")]) == 1
    assert capsys.readouterr().out == ""
