// Dilvox control: chopper phases, reset and range for the amplifier.
// clk (10 kHz) drives two non-overlapping phase pairs for the input, feedback and output
// choppers, and a divide-by-32 of clk drives a second pair for the servo's chopper. rst sets
// a two-stage synchroniser that holds the amplifier and the divider in reset and releases on
// a rising clk edge. range is buffered to the range switches (0 EEG, 1 ECG).
module dilvox_ctrl (
    input  logic clk,
    input  logic rst,
    input  logic range,
    output logic ph1,
    output logic ph1b,
    output logic ph2,
    output logic ph2b,
    output logic rsti,
    output logic rstib,
    output logic rng,
    output logic rngb,
    output logic sph1,
    output logic sph1b,
    output logic sph2,
    output logic sph2b
);
  logic servo_clk;

  dilvox_reset_sync u_reset_sync (
      .clk (clk),
      .rst (rst),
      .rsti(rsti)
  );
  assign rstib = ~rsti;

  // main choppers: four delay cells of about 0.4 ns at typical between the phases
  dilvox_phases #(.STAGES(4)) u_main_phases (
      .clk (clk),
      .ph1 (ph1),
      .ph1b(ph1b),
      .ph2 (ph2),
      .ph2b(ph2b)
  );

  dilvox_divider u_divider (
      .clk      (clk),
      .rsti     (rsti),
      .servo_clk(servo_clk)
  );

  // servo chopper: its switches are small, so two delay cells keep the phases apart
  dilvox_phases #(.STAGES(2)) u_servo_phases (
      .clk (servo_clk),
      .ph1 (sph1),
      .ph1b(sph1b),
      .ph2 (sph2),
      .ph2b(sph2b)
  );

  assign rng  = range;
  assign rngb = ~range;
endmodule
