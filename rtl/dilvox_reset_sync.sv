// Reset synchroniser: rst sets both stages at once, and the amplifier leaves reset on the
// second rising clk edge after rst falls, so release never lands beside a falling edge, where
// the divider counts.
module dilvox_reset_sync (
    input  logic clk,
    input  logic rst,
    output logic rsti
);
  logic [1:0] stage;

  always_ff @(posedge clk or posedge rst)
    if (rst) stage <= 2'b11;
    else stage <= {stage[0], 1'b0};

  assign rsti = stage[1];
endmodule
