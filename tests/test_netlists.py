import pytest

from benches.converter import SimulationError
from benches.netlists import flip_flops, register_bits_of

NETLIST = """module pumrange_control (clk, done);
 sky130_fd_sc_hd__dfrtp_1 \\counts[0]$_DFFE_PN0P_  (.CLK(clknet_2_0__leaf_clk),
    .D(_005_),
    .Q(\\counts[0] ));
 sky130_fd_sc_hd__dfstp_1 \\rramp$_DFF_PN1_  (.CLK(clknet_2_1__leaf_clk),
    .D(_006_),
    .Q(net9));
 sky130_fd_sc_hd__nor2_1 _339_ (.A(_001_),
    .B(_000_),
    .Y(_002_));
 sky130_fd_sc_hd__clkbuf_16 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sky130_fd_sc_hd__edfxtp_1 _400_ (.CLK(clk), .D(a), .DE(b), .Q(c));
 sky130_fd_sc_hd__dlygate4sd3_1 hold1 (.A(x), .X(y));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
endmodule
"""


def design(*cells):
    """A Yosys JSON design holding register cells of the given types and widths."""
    return {"modules": {"pumrange_control": {"cells": {
        f"cell{index}": {"type": kind, "parameters": {"WIDTH": format(width, "032b")}}
        for index, (kind, width) in enumerate(cells)}}}}


def test_flip_flops_known_answer():
    assert flip_flops(NETLIST) == 3


def test_flip_flops_ignore_delay_and_hold_cells():
    assert flip_flops(NETLIST.replace("edfxtp_1", "dlygate4sd3_1")) == 2


def test_flip_flops_empty_netlist_fails():
    with pytest.raises(SimulationError):
        flip_flops("module pumrange_control (clk);\nassign done = 1'b0;\nendmodule\n")


def test_register_bits_known_answer():
    assert register_bits_of(design(("$adff", 8), ("$dff", 1), ("$add", 32), ("$adff", 3))) == 12
    assert register_bits_of(design(("$adff", 3), ("$adff", 8), ("$mux", 7), ("$dff", 1))) == 12


def test_register_bits_take_integer_widths():
    cells = design(("$adff", 2))
    cells["modules"]["pumrange_control"]["cells"]["cell0"]["parameters"]["WIDTH"] = 10
    assert register_bits_of(cells) == 10


def test_register_bits_missing_module_or_width_fails():
    with pytest.raises(SimulationError):
        register_bits_of({"modules": {"other": {"cells": {}}}})
    broken = design(("$adff", 4))
    del broken["modules"]["pumrange_control"]["cells"]["cell0"]["parameters"]["WIDTH"]
    with pytest.raises(SimulationError):
        register_bits_of(broken)
    broken["modules"]["pumrange_control"]["cells"]["cell0"]["parameters"]["WIDTH"] = "10x1"
    with pytest.raises(SimulationError):
        register_bits_of(broken)
