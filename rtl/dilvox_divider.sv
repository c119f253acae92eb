// Servo chopper clock: clk divided by 32, counted on the falling clk edge so that its swaps
// fall half a chopper period away from the synchroniser's release, and held at zero in reset.
module dilvox_divider (
    input  logic clk,
    input  logic rsti,
    output logic servo_clk
);
  logic [4:0] count;

  always_ff @(negedge clk or posedge rsti)
    if (rsti) count <= '0;
    else count <= count + 5'd1;

  assign servo_clk = count[4];
endmodule
