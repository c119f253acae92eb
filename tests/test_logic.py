"""Tests of the logic bench's parsing and of the reset test's count of unknown outputs."""

import pytest

from dilvox import logic

# A stand-in for dilvox_ctrl whose sph1 comes from a flop that nothing resets, so it stays X
UNRESET = """
module dilvox_ctrl (
    input logic clk, rst, range,
    output logic ph1, ph1b, ph2, ph2b, rsti, rstib, rng, rngb, sph1, sph1b, sph2, sph2b
);
  logic held;
  always_ff @(posedge clk) held <= held;
  assign {ph1, ph1b, ph2, ph2b} = {clk, ~clk, ~clk, clk};
  assign {rsti, rstib, rng, rngb} = {rst, ~rst, range, ~range};
  assign {sph1, sph1b, sph2, sph2b} = {held, 1'b1, 1'b0, 1'b1};
endmodule
"""


def test_figure_read():
    text = "delay cell: 0 ns\nfailures = 3\n- $finish\n"
    assert logic.read_figure(text, "failures") == 3


def test_figure_missing_fails():
    with pytest.raises(logic.LogicError):
        logic.read_figure("checks: overlap 10\n", "failures")


def test_figure_twice_fails():
    with pytest.raises(logic.LogicError):
        logic.read_figure("failures = 0\nfailures = 2\n", "failures")


@pytest.mark.parametrize("value", ["x", "1.5", "-1", ""])
def test_figure_garbled_fails(value):
    with pytest.raises(logic.LogicError):
        logic.read_figure(f"failures = {value}\n", "failures")


def test_power_pins_detected():
    plain = "module dilvox_ctrl (clk, rst);\n sky130_fd_sc_hd__inv_1 u (.A(clk), .Y(n));\n"
    powered = ("module dilvox_ctrl (VGND, VPWR, clk, rst);\n"
               " sky130_fd_sc_hd__inv_1 u (.A(clk), .VGND(VGND), .VPWR(VPWR), .Y(n));\n")
    assert logic.netlist_defines(plain) == []
    assert logic.netlist_defines(powered) == ["-DUSE_POWER_PINS", "-DTOP_POWER_PINS"]


def test_unreset_flop_counted(tmp_path):
    source = tmp_path / "unreset.sv"
    source.write_text(UNRESET)
    unknowns, samples = logic.reset_test(tmp_path, [str(source)], "unreset")
    assert samples == 8
    assert unknowns == samples


def test_broken_design_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module dilvox_ctrl (input logic clk\n")
    with pytest.raises(logic.LogicError):
        logic.reset_test(tmp_path, [str(source)], "broken")
