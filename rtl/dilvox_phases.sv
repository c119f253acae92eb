// Non-overlapping phases from one clock: a cross-coupled pair of NOR gates, each fed back
// through a chain of kit delay cells from the other phase, so a phase rises only after the
// other has fallen and passed the chain. The gates and the delay cells are kit cells placed
// by name and kept by the flow, since synthesis would otherwise merge the chain away.
module dilvox_phases #(
    parameter int STAGES = 4
) (
    input  logic clk,
    output logic ph1,
    output logic ph1b,
    output logic ph2,
    output logic ph2b
);
  // the cross-coupled pair is a loop by design; each pass through it crosses a delay chain
  /* verilator lint_off UNOPTFLAT */
  logic clk_n, ph1_int, ph2_int;
  /* verilator lint_on UNOPTFLAT */
  logic [STAGES:0] chain1, chain2;

  assign clk_n = ~clk;

  // ph1 is high while clk is high and ph2's chain has fallen; ph2 the other way round
  (* keep *) sky130_fd_sc_hd__nor2_1 u_nor1 (.A(clk_n), .B(chain2[STAGES]), .Y(ph1_int));
  (* keep *) sky130_fd_sc_hd__nor2_1 u_nor2 (.A(clk), .B(chain1[STAGES]), .Y(ph2_int));

  assign ph1  = ph1_int;
  assign ph1b = ~ph1_int;
  assign ph2  = ph2_int;
  assign ph2b = ~ph2_int;

  // the chains start at the phase outputs, so the dead time includes their drivers
  assign chain1[0] = ph1;
  assign chain2[0] = ph2;
  for (genvar i = 0; i < STAGES; i++) begin : g_delay
    (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 u_dly1 (.A(chain1[i]), .X(chain1[i+1]));
    (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 u_dly2 (.A(chain2[i]), .X(chain2[i+1]));
  end
endmodule
