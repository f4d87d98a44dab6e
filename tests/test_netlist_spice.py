"""Tests of the Yosys-to-SPICE writer of rom_ctrl."""
import io
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import netlist_spice  # noqa: E402

KIT = """* three cells in the kit's order
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_buf_8 X A VDD VSS
.ends
"""
SPEF = os.path.join(os.path.dirname(__file__), "cases", "routed_spef.txt")


def netlist(flop_pins=None):
    flop = {"CLK": [2], "D": [3], "RESET_B": [4], "Q": [5], "Q_N": [6]}
    if flop_pins is not None:
        flop = flop_pins
    return {"modules": {"top": {
        "ports": {"CLK": {"direction": "input", "bits": [2]}, "D": {"direction": "input", "bits": [3]},
                  "R": {"direction": "input", "bits": [4]}, "Q": {"direction": "output", "bits": [5, 6]},
                  "Y": {"direction": "output", "bits": [7]}},
        "netnames": {"q_n": {"bits": [6]}},
        "cells": {"u_flop": {"type": "sg13g2_dfrbp_1", "connections": flop},
                  "u_inv": {"type": "sg13g2_inv_1", "connections": {"A": [5], "Y": [7]}}}}}}


@pytest.fixture
def orders(tmp_path):
    path = tmp_path / "kit.spice"
    path.write_text(KIT)
    return netlist_spice.kit_pin_orders(path)


def test_pins_follow_the_kit_order(orders):
    out = io.StringIO()
    netlist_spice.write(netlist(), "top", orders, ["VDD", "VSS"], out)
    lines = out.getvalue().splitlines()
    assert lines[1] == ".subckt top CLK D R Q0 Q1 Y VDD VSS"
    assert "X0 Q0 Q1 CLK D R VDD VSS sg13g2_dfrbp_1" in lines
    assert "X1 Y Q0 VDD VSS sg13g2_inv_1" in lines


def test_port_order_can_be_given(orders):
    out = io.StringIO()
    netlist_spice.write(netlist(), "top", orders, ["VDD", "VSS"], out, ["D", "CLK", "R", "Y", "Q1", "Q0"])
    assert out.getvalue().splitlines()[1] == ".subckt top D CLK R Y Q1 Q0 VDD VSS"


def test_wrong_port_list_fails(orders):
    with pytest.raises(SystemExit):
        netlist_spice.write(netlist(), "top", orders, ["VDD", "VSS"], io.StringIO(), ["D", "CLK"])


def test_unconnected_pin_fails(orders):
    with pytest.raises(SystemExit):
        netlist_spice.write(netlist({"CLK": [2], "D": [3], "Q": [5], "Q_N": [6]}), "top", orders,
                            ["VDD", "VSS"], io.StringIO())


def test_cell_missing_from_kit_fails(orders):
    design = netlist()
    design["modules"]["top"]["cells"]["u_inv"]["type"] = "sg13g2_nokit_1"
    with pytest.raises(SystemExit):
        netlist_spice.write(design, "top", orders, ["VDD", "VSS"], io.StringIO())


def test_spef_caps_in_femtofarads():
    caps = netlist_spice.spef_caps(SPEF)
    assert caps == pytest.approx({"CLK": 2.50663, "Q[0]": 1.0, "Y": 0.5})


def test_wire_loads_follow_the_spef(orders):
    out = io.StringIO()
    netlist_spice.write(netlist(), "top", orders, ["VDD", "VSS"], out, caps=netlist_spice.spef_caps(SPEF))
    lines = out.getvalue().splitlines()
    assert "Xw_CLK CLK VSS cparasitic C=2.507f" in lines
    assert "Xw_Q0 Q0 VSS cparasitic C=1f" in lines
    assert "Xw_Y Y VSS cparasitic C=0.5f" in lines
    assert lines[-1] == ".ends top"


def test_escaped_spef_name_finds_its_net(orders):
    out = io.StringIO()
    netlist_spice.write(netlist(), "top", orders, ["VDD", "VSS"], out, caps={"q_n": 2.0})
    assert "Xw_Q1 Q1 VSS cparasitic C=2f" in out.getvalue().splitlines()


def test_spef_net_missing_from_netlist_fails(orders):
    with pytest.raises(SystemExit):
        netlist_spice.write(netlist(), "top", orders, ["VDD", "VSS"], io.StringIO(), caps={"nokit_net": 1.0})


def test_spef_without_unit_fails(tmp_path):
    path = tmp_path / "bad.spef"
    path.write_text(open(SPEF).read().replace("*C_UNIT 1 PF\n", ""))
    with pytest.raises(SystemExit):
        netlist_spice.spef_caps(path)


def test_garbled_spef_cap_fails(tmp_path):
    path = tmp_path / "bad.spef"
    path.write_text(open(SPEF).read().replace("*D_NET *2 0.001", "*D_NET *2 1e-3x"))
    with pytest.raises(SystemExit):
        netlist_spice.spef_caps(path)


def test_open_output_gets_its_own_node(orders):
    design = netlist()
    design["modules"]["top"]["cells"]["u_load"] = {"type": "sg13g2_buf_8", "connections": {"A": [2]}}
    design["modules"]["sg13g2_buf_8"] = {"ports": {"A": {"direction": "input", "bits": [2]},
                                                   "X": {"direction": "output", "bits": [3]}}}
    out = io.StringIO()
    netlist_spice.write(design, "top", orders, ["VDD", "VSS"], out)
    assert "X2 open2_X CLK VDD VSS sg13g2_buf_8" in out.getvalue().splitlines()


def test_open_input_fails(orders):
    design = netlist()
    design["modules"]["top"]["cells"]["u_load"] = {"type": "sg13g2_buf_8", "connections": {"X": [7]}}
    design["modules"]["sg13g2_buf_8"] = {"ports": {"A": {"direction": "input", "bits": [2]},
                                                   "X": {"direction": "output", "bits": [3]}}}
    with pytest.raises(SystemExit):
        netlist_spice.write(design, "top", orders, ["VDD", "VSS"], io.StringIO())
