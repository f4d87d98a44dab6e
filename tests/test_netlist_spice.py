"""Tests of the Yosys-to-SPICE writer of rom_ctrl."""
import io
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import netlist_spice  # noqa: E402

KIT = """* two cells in the kit's order
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
"""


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
