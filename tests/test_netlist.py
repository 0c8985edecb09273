import shutil
from pathlib import Path

import pytest

from halic import netlist

ROOT = Path(__file__).resolve().parents[1]
KIT_SPICE = netlist.kit_cells() / "spice" / "sg13g2_stdcell.spice"

MODULE = {
    "ports": {"tclk": {"direction": "input", "bits": [2]}, "tdi": {"direction": "input", "bits": [3]},
              "rst_n": {"direction": "input", "bits": [4]}, "tm": {"direction": "output", "bits": [5]}},
    "netnames": {"pointer": {"hide_name": 0, "bits": [7, 8]}, "$abc$12": {"hide_name": 1, "bits": [6]}},
    "cells": {
        "$abc$1": {"type": "sg13g2_nand2b_1", "connections": {"A_N": [7], "B": [3], "Y": [6]}},
        "$auto$2": {"type": "sg13g2_dfrbpq_1",
                    "connections": {"CLK": [2], "D": [6], "Q": [5], "RESET_B": [4]}},
        "$abc$3": {"type": "sg13g2_inv_1", "connections": {"A": ["1"], "Y": [8]}},
    },
}
ORDERS = {
    "sg13g2_nand2b_1": ["Y", "A_N", "B", "VDD", "VSS"],
    "sg13g2_dfrbpq_1": ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"],
    "sg13g2_inv_1": ["Y", "A", "VDD", "VSS"],
}


def test_cells_in_kit_port_order():
    lines = netlist.controller(MODULE, ORDERS)
    assert lines[0] == ".subckt halic_tmc tclk tdi rst_n tm vdd vss"
    assert lines[1] == "xcell1 tm tclk net6 rst_n vdd vss sg13g2_dfrbpq_1"
    assert "xcell2 net6 pointer_0 tdi vdd vss sg13g2_nand2b_1" in lines
    assert "xcell3 pointer_1 vdd vdd vss sg13g2_inv_1" in lines
    assert lines[-1] == ".ends"


def test_unknown_cell_is_refused():
    with pytest.raises(netlist.NetlistError, match="sg13g2_inv_1 is not in the kit"):
        netlist.controller(MODULE, {name: pins for name, pins in ORDERS.items() if name != "sg13g2_inv_1"})


@pytest.mark.skipif(not KIT_SPICE.is_file(), reason="the kit is not installed")
def test_committed_cells_are_in_the_kit():
    orders = netlist.port_orders(KIT_SPICE)
    text = (ROOT / "cells" / "halic_top.spice").read_text()
    used = {line.split()[-1] for line in text.splitlines() if line.startswith("xcell")}
    assert "sg13g2_dfrbpq_1" in used
    assert used <= set(orders)


@pytest.mark.skipif(shutil.which("yosys") is None or not KIT_SPICE.is_file(),
                    reason="yosys or the kit is not installed")
def test_committed_netlist_is_current(capsys):
    assert netlist.main([]) == 0
    assert capsys.readouterr().out == (ROOT / "cells" / "halic_top.spice").read_text()
