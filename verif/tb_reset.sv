// Reset test of dilvox_ctrl: unknown outputs after rst, from flops that start at X
`timescale 1ns / 1ps

module tb_reset;
  localparam realtime ClockPeriod = 100_000.0;

  logic clk = 1'b0;
  logic rst = 1'b0;
  logic range = 1'b0;
  wire ph1, ph1b, ph2, ph2b, rsti, rstib, rng, rngb, sph1, sph1b, sph2, sph2b;

  dilvox_ctrl dut (
`ifdef TOP_POWER_PINS
      .VPWR (1'b1),
      .VGND (1'b0),
`endif
      .clk  (clk),
      .rst  (rst),
      .range(range),
      .ph1  (ph1),
      .ph1b (ph1b),
      .ph2  (ph2),
      .ph2b (ph2b),
      .rsti (rsti),
      .rstib(rstib),
      .rng  (rng),
      .rngb (rngb),
      .sph1 (sph1),
      .sph1b(sph1b),
      .sph2 (sph2),
      .sph2b(sph2b)
  );

  wire [11:0] outputs = {ph1, ph1b, ph2, ph2b, rsti, rstib, rng, rngb, sph1, sph1b, sph2, sph2b};
  localparam string Names = "ph1 ph1b ph2 ph2b rsti rstib rng rngb sph1 sph1b sph2 sph2b";

  int unknowns = 0;
  int samples = 0;

  // X or Z on any output bit counts once per sample
  task automatic sample(input string when);
    int count = 0;
    for (int i = 0; i < 12; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    samples++;
    unknowns += count;
    $display("%-28s at %t: %0d unknown  (%s = %b)", when, $realtime, count, Names, outputs);
  endtask

  always #(ClockPeriod / 2) clk = ~clk;

  initial begin
    $timeformat(-6, 3, " us", 12);

    // a few cycles with every flop unknown, then rst with the clock running
    #(ClockPeriod * 2.3);
    sample("before rst");
    unknowns = 0;
    samples = 0;
    rst = 1'b1;

    #(ClockPeriod * 0.25);
    sample("in reset, clk high");
    #(ClockPeriod * 0.5);
    sample("in reset, clk low");
    #(ClockPeriod * 2);
    sample("in reset, later");

    // release away from the edges; rsti falls on the second rising edge
    rst = 1'b0;
    #(ClockPeriod * 0.6);
    sample("after rst fell");
    #(ClockPeriod * 2);
    sample("after release");
    #(ClockPeriod * 0.5);
    sample("after release, half period");

    // through two servo phase swaps, in both ranges
    range = 1'b1;
    #(ClockPeriod * 17);
    sample("after first servo swap");
    #(ClockPeriod * 16);
    sample("after second servo swap");

    $display("samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end
endmodule
