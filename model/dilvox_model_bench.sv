// Stimulus and recorder around dilvox_model for the model bench.
// The clock, reset release, tone, step and common-mode interference come from plusargs, and the
// output is written as block means, one line of "time vin vout" per block.
module dilvox_model_bench;

  parameter real DT = 1.0e-6;

  localparam real PI = 3.14159265358979;

  logic tick = 0;
  logic ph1 = 0, ph2 = 1, rsti = 1, rng = 0, sph1 = 0;
  real vin = 0.0, vcm = 0.0, vout;

  dilvox_model #(.DT(DT)) dut (.*);

  // run settings
  real stop_time = 1.0e-3;
  real clock_start = 50.0e-6;
  real period = 100.0e-6;
  real dead_time = 0.0;
  real release_time = 150.0e-6;
  real tone_start = 50.0e-6;
  real tone_amplitude = 0.0;
  real tone_frequency = 40.0;
  real step_time = 0.0;
  real step_amplitude = 0.0;
  real common_mode_amplitude = 0.0;
  real common_mode_frequency = 50.0;
  real record_start = 0.0;
  int  block = 1;
  int  range_level = 0;
  string output_path = "model_out.txt";

  initial begin
    int fd, count;
    longint steps, index;
    real time_now, phase, sum_in, sum_out;

    void'($value$plusargs("stop=%f", stop_time));
    void'($value$plusargs("clock_start=%f", clock_start));
    void'($value$plusargs("period=%f", period));
    void'($value$plusargs("dead=%f", dead_time));
    void'($value$plusargs("release=%f", release_time));
    void'($value$plusargs("tone_start=%f", tone_start));
    void'($value$plusargs("tone_amplitude=%f", tone_amplitude));
    void'($value$plusargs("tone_frequency=%f", tone_frequency));
    void'($value$plusargs("step_time=%f", step_time));
    void'($value$plusargs("step_amplitude=%f", step_amplitude));
    void'($value$plusargs("cm_amplitude=%f", common_mode_amplitude));
    void'($value$plusargs("cm_frequency=%f", common_mode_frequency));
    void'($value$plusargs("record_start=%f", record_start));
    void'($value$plusargs("block=%d", block));
    void'($value$plusargs("range=%d", range_level));
    void'($value$plusargs("out=%s", output_path));

    fd = $fopen(output_path, "w");
    if (fd == 0) $fatal(1, "dilvox_model_bench: cannot write %s", output_path);
    rng = range_level != 0;
    steps = longint'(stop_time / DT);
    count = 0;
    sum_in = 0.0;
    sum_out = 0.0;

    for (index = 0; index < steps; index++) begin
      time_now = real'(index) * DT;

      // Clock high gives ph1; each phase waits dead_time after the other falls.
      if (time_now < clock_start) begin
        ph1 = 0;
        ph2 = 1;
      end else begin
        phase = time_now - clock_start - period * $floor((time_now - clock_start) / period);
        ph1 = phase >= dead_time && phase < period / 2.0;
        ph2 = phase >= period / 2.0 + dead_time;
      end
      rsti = time_now < release_time;

      vin = 0.0;
      if (time_now >= tone_start)
        vin += tone_amplitude * $sin(2.0 * PI * tone_frequency * (time_now - tone_start));
      if (step_amplitude != 0.0 && time_now >= step_time)
        vin += step_amplitude;
      vcm = common_mode_amplitude * $sin(2.0 * PI * common_mode_frequency * time_now);

      #0.5 tick = 1;
      #0.5 tick = 0;

      if (time_now >= record_start) begin
        sum_in += vin;
        sum_out += vout;
        count++;
        if (count == block) begin
          $fwrite(fd, "%.9e %.9e %.9e\n", time_now - (block - 1) * DT / 2.0, sum_in / block, sum_out / block);
          count = 0;
          sum_in = 0.0;
          sum_out = 0.0;
        end
      end
    end
    $fclose(fd);
    $finish;
  end

endmodule
