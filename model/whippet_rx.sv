// whippet-rx real-number model

package whippet_rx_settings;

  // Read a real plusarg
  // A value that does not parse as one whole finite number counts as a failure,
  // because Icarus reads "abc" as 0 and "1.5x" as 1.5 with only a warning.
  task automatic read_real(input string name, output real value, inout integer failures);
    string text;
    string rest;
    integer count;
    value = 0.0;
    if (!$value$plusargs({name, "=%s"}, text)) begin
      $display("error: plusarg +%s=<value> is missing", name);
      failures = failures + 1;
    end else begin
      count = $sscanf(text, "%f%s", value, rest);
      if (count != 1 || value != value || value > 1.0e300 || value < -1.0e300) begin
        $display("error: plusarg +%s=%s is not a number", name, text);
        failures = failures + 1;
        value = 0.0;
      end
    end
  endtask

  // Read a real plusarg that must be above zero
  task automatic read_positive(input string name, output real value, inout integer failures);
    integer previous;
    previous = failures;
    read_real(name, value, failures);
    if (failures == previous && value <= 0.0) begin
      $display("error: plusarg +%s=%g must be above zero", name, value);
      failures = failures + 1;
    end
  endtask

  // Read an integer plusarg
  task automatic read_integer(input string name, output integer value, inout integer failures);
    string text;
    string rest;
    integer count;
    value = 0;
    if (!$value$plusargs({name, "=%s"}, text)) begin
      $display("error: plusarg +%s=<integer> is missing", name);
      failures = failures + 1;
    end else begin
      count = $sscanf(text, "%d%s", value, rest);
      if (count != 1) begin
        $display("error: plusarg +%s=%s is not an integer", name, text);
        failures = failures + 1;
        value = 0;
      end
    end
  endtask

endpackage

module whippet_rx_model (
    input  real source_voltage,
    input  bit  gain_low,
    input  real time_s,
    input  real time_step,
    input  bit  restart,
    input  bit  advance,
    output real v_pin,
    output real v_lna,
    output real if_i,
    output real if_q,
    output bit  ready
);
  import whippet_rx_settings::*;

  localparam real PI = 3.14159265358979323846;

  real f_lo;
  real pin_ratio;
  real lna_gain;
  real lna_limit;
  real pin_ratio_low;
  real lna_gain_low;
  real lna_limit_low;
  real mixer_gain;
  real mixer_limit;
  real imbalance_db;
  real phase_error_deg;
  real if_pole;
  real noise_density;
  real noise_density_low;
  integer seed;

  real q_scale;
  real phase_error_rad;
  integer noise_seed;
  real noise;
  real v_rf;
  real i_raw;
  real q_raw;
  real pole_weight;

  // Load the block parameters
  initial begin : load
    integer failures;
    failures = 0;
    ready = 1'b0;
    read_positive("f_lo", f_lo, failures);
    read_positive("pin_ratio", pin_ratio, failures);
    read_positive("lna_gain", lna_gain, failures);
    read_positive("lna_limit", lna_limit, failures);
    read_positive("pin_ratio_low", pin_ratio_low, failures);
    read_positive("lna_gain_low", lna_gain_low, failures);
    read_positive("lna_limit_low", lna_limit_low, failures);
    read_positive("mixer_gain", mixer_gain, failures);
    read_positive("mixer_limit", mixer_limit, failures);
    read_real("imbalance_db", imbalance_db, failures);
    read_real("phase_error_deg", phase_error_deg, failures);
    read_positive("if_pole", if_pole, failures);
    read_real("noise_density", noise_density, failures);
    read_real("noise_density_low", noise_density_low, failures);
    read_integer("seed", seed, failures);
    if (noise_density < 0.0) begin
      $display("error: plusarg +noise_density=%g must not be negative", noise_density);
      failures = failures + 1;
    end
    if (noise_density_low < 0.0) begin
      $display("error: plusarg +noise_density_low=%g must not be negative", noise_density_low);
      failures = failures + 1;
    end

    if (failures > 0) begin
      $fatal(1, "whippet_rx_model: %0d plusargs missing or invalid", failures);
    end else begin
      q_scale = 10.0 ** (-imbalance_db / 20.0);
      phase_error_rad = phase_error_deg * PI / 180.0;
      ready = 1'b1;
    end
  end

  // Clear the state
  // The noise seed starts again too, so a point gives the same result wherever a sweep starts.
  always @(posedge restart) begin
    noise_seed = seed;
    v_pin = 0.0;
    v_lna = 0.0;
    if_i = 0.0;
    if_q = 0.0;
  end

  // Take one time step
  // $dist_normal returns an integer, so the noise is drawn in millionths of its sigma.
  always @(posedge advance) begin
    noise = (gain_low ? noise_density_low : noise_density) * $sqrt(1.0 / (2.0 * time_step))
            * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;

    // Drive the pin and LNA in the selected mode
    if (gain_low) begin
      v_pin = pin_ratio_low * (source_voltage + noise);
      v_lna = lna_limit_low * $tanh(lna_gain_low * v_pin / lna_limit_low);
    end else begin
      v_pin = pin_ratio * (source_voltage + noise);
      v_lna = lna_limit * $tanh(lna_gain * v_pin / lna_limit);
    end

    // Limit and switch in the mixers
    v_rf = mixer_limit * $tanh(v_lna / mixer_limit);
    i_raw = mixer_gain * v_rf * 2.0 * $cos(2.0 * PI * f_lo * time_s);
    q_raw = mixer_gain * q_scale * v_rf * 2.0 * $sin(2.0 * PI * f_lo * time_s - phase_error_rad);

    // Filter by the IF pole
    pole_weight = 1.0 - $exp(-2.0 * PI * if_pole * time_step);
    if_i = if_i + pole_weight * (i_raw - if_i);
    if_q = if_q + pole_weight * (q_raw - if_q);
  end

endmodule
