// Self-checking testbench of dilvox_ctrl driving the amplifier model
`timescale 1ns / 1ps

module tb_dilvox;
  // delays taken from task arguments are never zero here
  /* verilator lint_off ZERODLY */

  localparam realtime ClockPeriod = 100_000.0;  // 10 kHz
  localparam realtime TickPeriod = 1_000.0;     // model step
  localparam real Dt = 1e-6;
  localparam int MainStages = 4;
  localparam int ServoStages = 2;
  localparam int ServoHalfPeriods = 16;          // clk periods between servo phase swaps

  // tone for the gain check, 10 Hz in the middle of the EEG band
  localparam real ToneHz = 10.0;
  localparam real ToneAmplitude = 1e-3;
  localparam real Pi = 3.141592653589793;
  localparam real GainLow = 90.0;
  localparam real GainHigh = 110.0;
  localparam realtime SettleTime = 250_000_000.0;  // after release, before the gain is read
  localparam realtime Timeout = 2_000_000_000.0;

  // edges seen by the bench may trail the clock by the cells' delays
  localparam realtime EdgeTolerance = 10.0;

  logic clk = 1'b0;
  logic rst = 1'b0;
  logic range = 1'b0;
  logic tick = 1'b0;
  logic ph1, ph1b, ph2, ph2b, rsti, rstib, rng, rngb, sph1, sph1b, sph2, sph2b;
  real vin = 0.0;
  real vcm = 0.0;
  real vout;

  int failures = 0;

  dilvox_ctrl dut (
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

  dilvox_model #(.DT(Dt)) model (
      .tick(tick),
      .ph1 (ph1),
      .ph2 (ph2),
      .rsti(rsti),
      .rng (rng),
      .sph1(sph1),
      .vin (vin),
      .vcm (vcm),
      .vout(vout)
  );

  // one delay cell alone, to learn what the kit model gives it
  logic probe_in = 1'b0;
  logic probe_out;
  sky130_fd_sc_hd__clkdlybuf4s50_1 probe (.A(probe_in), .X(probe_out));

  // every failure counts, the first few are printed
  task automatic fail(input string message);
    failures++;
    if (failures <= 20) $display("FAIL at %t: %s", $realtime, message);
  endtask

  // clocks
  always #(ClockPeriod / 2) clk = ~clk;

  // The model ticks 250 ns off the 1 us grid, so no sample lands on a clock edge.
  initial begin
    #250;
    forever begin
      tick = 1'b1;
      #(TickPeriod / 2);
      tick = 1'b0;
      #(TickPeriod / 2);
    end
  end

  always @(negedge tick) vin = ToneAmplitude * $sin(2.0 * Pi * ToneHz * $realtime * 1e-9);

  // overlap, at every change
  int overlap_checks = 0;
  always @(ph1 or ph2) begin
    overlap_checks++;
    if (ph1 && ph2) fail("ph1 and ph2 high together");
  end
  always @(sph1 or sph2) begin
    overlap_checks++;
    if (sph1 && sph2) fail("sph1 and sph2 high together");
  end

  // complements, away from the switching instants
  int complement_checks = 0;
  always @(posedge tick) begin
    complement_checks++;
    if (ph1b !== ~ph1) fail("ph1b is not the complement of ph1");
    if (ph2b !== ~ph2) fail("ph2b is not the complement of ph2");
    if (sph1b !== ~sph1) fail("sph1b is not the complement of sph1");
    if (sph2b !== ~sph2) fail("sph2b is not the complement of sph2");
    if (rstib !== ~rsti) fail("rstib is not the complement of rsti");
    if (rngb !== ~rng) fail("rngb is not the complement of rng");
    if (ph1 === ph2) fail("ph1 and ph2 equal between edges");
    if (sph1 === sph2) fail("sph1 and sph2 equal between edges");
    if (ph1 !== clk) fail("ph1 does not follow clk");
  end

  // dead time at each edge of both pairs
  realtime cell_delay = 0.0;
  realtime ph1_fall = -1.0, ph2_fall = -1.0, sph1_fall = -1.0, sph2_fall = -1.0;
  realtime dead_time_min = 1e12, servo_dead_time_min = 1e12;
  int dead_time_checks = 0;

  task automatic check_dead_time(input string name, input realtime fall, input int stages,
                                 inout realtime minimum);
    realtime dead;
    if (fall < 0.0) return;
    dead = $realtime - fall;
    dead_time_checks++;
    if (dead < minimum) minimum = dead;
    if (dead < stages * cell_delay)
      fail($sformatf("%s dead time %0.3f ns, under the chain's %0.3f ns", name, dead,
                     stages * cell_delay));
  endtask

  always @(negedge ph1) ph1_fall = $realtime;
  always @(negedge ph2) ph2_fall = $realtime;
  always @(negedge sph1) sph1_fall = $realtime;
  always @(negedge sph2) sph2_fall = $realtime;
  always @(posedge ph1) check_dead_time("ph1 rise", ph2_fall, MainStages, dead_time_min);
  always @(posedge ph2) check_dead_time("ph2 rise", ph1_fall, MainStages, dead_time_min);
  always @(posedge sph1) check_dead_time("sph1 rise", sph2_fall, ServoStages, servo_dead_time_min);
  always @(posedge sph2) check_dead_time("sph2 rise", sph1_fall, ServoStages, servo_dead_time_min);

  // servo phase swaps, as the time of each incoming phase's rise
  realtime swaps[$];
  always @(posedge sph1 or posedge sph2) swaps.push_back($realtime);

  realtime rsti_fall = -1.0;
  always @(negedge rsti) rsti_fall = $realtime;

  // the model in reset, once rsti has been high for a whole tick
  int reset_output_checks = 0;
  logic rsti_held = 1'b0;
  always @(negedge tick) begin
    if (rsti_held && rsti) begin
      reset_output_checks++;
      if (vout != 0.0) fail($sformatf("model output %g V in reset", vout));
    end
    rsti_held = rsti;
  end

  // checks in sequence
  int release_checks = 0;
  int divider_checks = 0;
  int range_checks = 0;
  int gain_checks = 0;

  task automatic measure_cell_delay;
    realtime start;
    probe_in = 1'b1;
    start = $realtime;
    wait (probe_out === 1'b1);
    cell_delay = $realtime - start;
    #10;
    probe_in = 1'b0;
    start = $realtime;
    wait (probe_out === 1'b0);
    if ($realtime - start < cell_delay) cell_delay = $realtime - start;
    $display("delay cell in the kit model: %0.3f ns", cell_delay);
  endtask

  task automatic check_reset_asserted(input string when);
    if (rsti !== 1'b1) fail($sformatf("rsti low %s", when));
    if (sph1 !== 1'b0 || sph2 !== 1'b1) fail($sformatf("servo phases not held %s", when));
  endtask

  // rst falls at offset after a rising clk edge, and rsti must fall exactly on the second
  // rising edge after that
  task automatic check_release(input realtime offset, input int swaps_expected);
    realtime expected;
    @(posedge clk);
    #(offset);
    check_reset_asserted("before release");
    rst = 1'b0;

    @(posedge clk);
    #(TickPeriod);
    if (rsti !== 1'b1) fail($sformatf("rsti released on the first clk edge (offset %t)", offset));

    @(posedge clk);
    expected = $realtime;
    swaps.delete();
    #(TickPeriod);
    release_checks++;
    if (rsti !== 1'b0 || rsti_fall < expected || rsti_fall > expected + EdgeTolerance)
      fail($sformatf("rsti fell at %t, expected on the clk edge at %t (offset %t)",
                     rsti_fall, expected, offset));

    // divider: first swap on the 16th falling clk edge after release, then every 16 periods
    #(ClockPeriod * ServoHalfPeriods * swaps_expected + ClockPeriod);
    if (swaps_expected > 0) begin
      divider_checks++;
      if (swaps.size() != swaps_expected)
        fail($sformatf("%0d servo phase swaps after release, expected %0d", swaps.size(),
                       swaps_expected));
      foreach (swaps[i]) begin
        realtime due = expected + ClockPeriod * (ServoHalfPeriods * (i + 1) - 0.5);
        if (swaps[i] < due || swaps[i] > due + EdgeTolerance)
          fail($sformatf("servo swap %0d at %t, expected at %t", i, swaps[i], due));
      end
    end

    // reassert away from the edges; rsti and the divider follow at once
    #(ClockPeriod * 0.37);
    rst = 1'b1;
    #(EdgeTolerance);
    check_reset_asserted("just after rst rose");
    #(ClockPeriod * 3);
    check_reset_asserted("in reset");
  endtask

  task automatic check_range(input logic value);
    range = value;
    #(EdgeTolerance);
    range_checks++;
    if (rng !== value || rngb !== ~value)
      fail($sformatf("range %b gives rng %b rngb %b", value, rng, rngb));
  endtask

  // correlate the output with the tone over whole periods once the release has settled
  task automatic check_gain;
    real sum_sin = 0.0, sum_cos = 0.0, phase, gain;
    int samples = 0;
    int periods = 4;

    #(ClockPeriod * 0.5);
    rst = 1'b0;
    #(SettleTime);

    @(negedge tick);
    repeat (periods * $rtoi(1.0 / (ToneHz * Dt))) begin
      phase = 2.0 * Pi * ToneHz * $realtime * 1e-9;
      sum_sin += vout * $sin(phase);
      sum_cos += vout * $cos(phase);
      samples++;
      @(negedge tick);
    end

    gain = 2.0 * $sqrt(sum_sin * sum_sin + sum_cos * sum_cos) / samples / ToneAmplitude;
    gain_checks++;
    $display("gain at %0.1f Hz after release: %0.2f", ToneHz, gain);
    if (!(gain >= GainLow && gain <= GainHigh))
      fail($sformatf("gain %0.2f outside %0.0f to %0.0f", gain, GainLow, GainHigh));
  endtask

  initial begin
    $timeformat(-6, 3, " us", 0);
    measure_cell_delay();

    // reset with the clock running
    #(ClockPeriod * 1.3);
    rst = 1'b1;
    #(EdgeTolerance);
    check_reset_asserted("just after rst rose");
    #(ClockPeriod * 3);

    // release at offsets across the clock period, both halves, near each edge
    check_release(1_000.0, 3);
    check_release(25_000.0, 0);
    check_release(49_000.0, 0);
    check_release(51_000.0, 1);
    check_release(75_000.0, 0);
    check_release(99_000.0, 0);

    // range both ways
    check_range(1'b1);
    check_range(1'b0);
    check_range(1'b1);
    check_range(1'b0);

    // model in the EEG range
    check_gain();

    report();
  end

  initial begin
    #(Timeout);
    fail("bench timed out");
    report();
  end

  // a check that never ran counts as failed
  task automatic report;
    if (overlap_checks == 0) fail("no phase edge seen");
    if (complement_checks == 0) fail("no complement sample");
    if (dead_time_checks == 0) fail("no dead time measured");
    if (release_checks != 6) fail("release checks incomplete");
    if (divider_checks != 2) fail("divider checks incomplete");
    if (range_checks != 4) fail("range checks incomplete");
    if (reset_output_checks == 0) fail("model never seen in reset");
    if (gain_checks != 1) fail("gain check did not run");

    $display("dead time: main %0.3f ns, servo %0.3f ns (chain %0d and %0d cells of %0.3f ns)",
             dead_time_min, servo_dead_time_min, MainStages, ServoStages, cell_delay);
    $display("checks: overlap %0d, complement %0d, dead time %0d, release %0d, divider %0d",
             overlap_checks, complement_checks, dead_time_checks, release_checks, divider_checks);
    $display("checks: range %0d, model in reset %0d, gain %0d", range_checks,
             reset_output_checks, gain_checks);
    $display("failures = %0d", failures);
    $finish;
  endtask
endmodule
