// Real-number model of the Dilvox amplifier.
// The electrode signal, its input-referred noise and the servo's correction are chopped onto the
// OTA's gates together with the chopped feedback from the output. The OTA's current is
// demodulated into the Miller integrator, and the OTA's offset enters behind the input chopper,
// so it leaves as a 10 kHz triangle. Every state advances by DT on each rising edge of tick, and
// corner values replace the defaults when +dilvox_params=FILE names a file of "name value" lines.
module dilvox_model #(
  parameter real DT = 1.0e-6,
  parameter int  SEED = 1
) (
  input  logic tick,
  input  logic ph1, ph2,
  input  logic rsti,
  input  logic rng,
  input  logic sph1,
  input  real  vin,
  input  real  vcm,
  output real  vout
);

  localparam real PI = 3.14159265358979;

  // capacitor network
  real gain_ratio = 100.0;   // Cin/Cfb
  real noise_gain = 1.08;    // Ctot/Cin

  // OTA and Miller integrator
  real forward_gain = 1.0e5; // OTA and integrator at DC
  real unity_eeg = 15.1e3;   // gm1/(2 pi Cm), Hz
  real unity_ecg = 22.7e3;
  real ota_pole = 300.0e3;   // OTA transconductance bandwidth, Hz

  // servo
  real highpass_eeg = 0.5;   // Hz
  real highpass_ecg = 0.05;

  // referred to the electrodes
  real ota_offset = 10.0e-6;    // V, behind the input chopper
  real white_density = 50.0e-9; // V/rtHz, what the choppers leave in the band
  real flicker_corner = 1.0;    // Hz, of the unchopped stages
  real common_mode_gain = 1.0e-7; // differential input per volt of common mode

  // flicker bank: first-order sections two octaves apart
  localparam int SECTIONS = 12;
  localparam real SECTION_RATIO = 4.0;
  localparam real SECTION_LOW = 0.01;

  real beta, ota_step;
  real vg, ota_out, servo, output_state;
  real white, flicker;
  real section_state [SECTIONS];
  real section_step [SECTIONS];
  real section_sigma [SECTIONS];
  real white_sigma;
  longint unsigned random_state;

  // xorshift64* and Box-Muller, so runs repeat exactly for one seed
  function automatic real uniform();
    random_state = random_state ^ (random_state >> 12);
    random_state = random_state ^ (random_state << 25);
    random_state = random_state ^ (random_state >> 27);
    return (real'((random_state * 64'd2685821657736338717) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real u1, u2;
    u1 = uniform();
    u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  task automatic read_parameters(input string path);
    int fd, count;
    string name;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "dilvox_model: cannot open %s", path);
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%s %f\n", name, value);
      if (count != 2) begin
        if (!$feof(fd)) $fatal(1, "dilvox_model: unreadable line in %s", path);
        break;
      end
      case (name)
        "gain_ratio": gain_ratio = value;
        "noise_gain": noise_gain = value;
        "forward_gain": forward_gain = value;
        "unity_eeg": unity_eeg = value;
        "unity_ecg": unity_ecg = value;
        "ota_pole": ota_pole = value;
        "highpass_eeg": highpass_eeg = value;
        "highpass_ecg": highpass_ecg = value;
        "ota_offset": ota_offset = value;
        "white_density": white_density = value;
        "flicker_corner": flicker_corner = value;
        "common_mode_gain": common_mode_gain = value;
        default: $fatal(1, "dilvox_model: unknown parameter %s in %s", name, path);
      endcase
    end
    $fclose(fd);
  endtask

  initial begin
    string path;
    real corner, level;
    if ($value$plusargs("dilvox_params=%s", path)) read_parameters(path);
    random_state = 64'h9E3779B97F4A7C15 ^ longint'(SEED);
    if ($value$plusargs("dilvox_seed=%d", random_state)) random_state ^= 64'h9E3779B97F4A7C15;
    if (random_state == 0) random_state = 1;

    beta = 1.0 / (gain_ratio * noise_gain);
    ota_step = 1.0 - $exp(-2.0 * PI * ota_pole * DT);
    white_sigma = white_density * $sqrt(1.0 / (2.0 * DT));

    // Each section holds a share of 1/f density equal to K/fc at DC, which sums to the
    // flicker density white^2 fcorner/f between the lowest and highest corners.
    level = white_density * white_density * flicker_corner * 2.0 * $ln(SECTION_RATIO) / PI;
    corner = SECTION_LOW;
    for (int k = 0; k < SECTIONS; k++) begin
      section_step[k] = 1.0 - $exp(-2.0 * PI * corner * DT);
      section_sigma[k] = $sqrt(level / corner / (2.0 * DT));
      section_state[k] = 0.0;
      corner = corner * SECTION_RATIO;
    end

    vg = 0.0;
    ota_out = 0.0;
    servo = 0.0;
    output_state = 0.0;
    vout = 0.0;
  end

  always @(posedge tick) begin
    real sign, unity, highpass, chopped;

    // input-referred noise
    white = white_sigma * gaussian();
    flicker = 0.0;
    for (int k = 0; k < SECTIONS; k++) begin
      section_state[k] += section_step[k] * (section_sigma[k] * gaussian() - section_state[k]);
      flicker += section_state[k];
    end

    // One phase alone passes the signal with its sign. In the overlap the input is shorted and
    // in the dead time nothing is connected, so both pass nothing.
    sign = (ph1 && !ph2) ? 1.0 : (ph2 && !ph1) ? -1.0 : 0.0;
    unity = rng ? unity_ecg : unity_eeg;
    highpass = rng ? highpass_ecg : highpass_eeg;

    if (rsti) begin
      ota_out = 0.0;
      servo = 0.0;
      output_state = 0.0;
      vg = 0.0;
    end else begin
      // charge balance at the OTA gates
      chopped = gain_ratio * (vin + white + flicker + common_mode_gain * vcm - servo) - output_state;
      vg = beta * (sign * chopped + gain_ratio * ota_offset);

      // OTA, output chopper and Miller integrator
      ota_out += ota_step * (vg - ota_out);
      output_state += 2.0 * PI * unity * DT * (sign * ota_out - output_state / forward_gain);

      // servo integrator, referred to the input
      servo += 2.0 * PI * highpass * DT * output_state / gain_ratio;
    end
    vout = output_state;
  end

endmodule
