// whippet-rx model power sweep

module whippet_rx_tb;
  import whippet_rx_settings::*;

  localparam real PI = 3.14159265358979323846;
  localparam real SOURCE_OHMS = 50.0;

  real f_rf;
  real f_lo;
  real p_start_dbm;
  real p_stop_dbm;
  real p_step_db;
  real settle;
  real step;

  integer gain_mode;
  bit gain_low;
  real source_voltage;
  real time_s;
  real time_step;
  bit restart;
  bit advance;
  real v_pin;
  real v_lna;
  real if_i;
  real if_q;
  bit ready;

  real f_if;
  integer period_steps;
  integer settle_steps;
  integer point_count;

  whippet_rx_model model (
      .source_voltage(source_voltage),
      .gain_low(gain_low),
      .time_s(time_s),
      .time_step(time_step),
      .restart(restart),
      .advance(advance),
      .v_pin(v_pin),
      .v_lna(v_lna),
      .if_i(if_i),
      .if_q(if_q),
      .ready(ready)
  );

  // Wrap an angle to (-180, 180]
  function automatic real wrap_deg(input real angle);
    real wrapped;
    wrapped = angle;
    while (wrapped > 180.0) wrapped = wrapped - 360.0;
    while (wrapped <= -180.0) wrapped = wrapped + 360.0;
    return wrapped;
  endfunction

  // Run one input power and print its line
  task automatic run_point(input real p_dbm);
    real amplitude;
    real pin_cos, pin_sin, i_cos, i_sin, q_cos, q_sin;
    real rf_angle, if_angle;
    real pin_amplitude, i_amplitude, q_amplitude;
    real i_phase, q_phase;
    integer index;

    amplitude = $sqrt(8.0 * SOURCE_OHMS * 10.0 ** ((p_dbm - 30.0) / 10.0));
    pin_cos = 0.0;
    pin_sin = 0.0;
    i_cos = 0.0;
    i_sin = 0.0;
    q_cos = 0.0;
    q_sin = 0.0;

    // Restart the model
    restart = 1'b1;
    #1 restart = 1'b0;
    #1;

    // Settle, then correlate over one IF period
    for (index = 0; index < settle_steps + period_steps; index = index + 1) begin
      time_s = index * time_step;
      source_voltage = amplitude * $cos(2.0 * PI * f_rf * time_s);
      #1 advance = 1'b1;
      #1 advance = 1'b0;
      if (index >= settle_steps) begin
        rf_angle = 2.0 * PI * f_rf * time_s;
        if_angle = 2.0 * PI * f_if * time_s;
        pin_cos = pin_cos + v_pin * $cos(rf_angle);
        pin_sin = pin_sin + v_pin * $sin(rf_angle);
        i_cos = i_cos + if_i * $cos(if_angle);
        i_sin = i_sin + if_i * $sin(if_angle);
        q_cos = q_cos + if_q * $cos(if_angle);
        q_sin = q_sin + if_q * $sin(if_angle);
      end
    end

    // Turn the sums into amplitude and phase
    pin_amplitude = 2.0 * $sqrt(pin_cos ** 2 + pin_sin ** 2) / period_steps;
    i_amplitude = 2.0 * $sqrt(i_cos ** 2 + i_sin ** 2) / period_steps;
    q_amplitude = 2.0 * $sqrt(q_cos ** 2 + q_sin ** 2) / period_steps;
    i_phase = $atan2(-i_sin, i_cos) * 180.0 / PI;
    q_phase = $atan2(-q_sin, q_cos) * 180.0 / PI;

    $display("point %.6f %.6f %.6f %.6f", p_dbm,
             20.0 * $log10(i_amplitude / pin_amplitude),
             20.0 * $log10(q_amplitude / pin_amplitude),
             wrap_deg(q_phase - i_phase));
  endtask

  initial begin : sweep
    integer failures;
    integer point;
    failures = 0;
    restart = 1'b0;
    advance = 1'b0;

    // Load the sweep settings
    read_positive("f_rf", f_rf, failures);
    read_positive("f_lo", f_lo, failures);
    read_real("p_start_dbm", p_start_dbm, failures);
    read_real("p_stop_dbm", p_stop_dbm, failures);
    read_positive("p_step_db", p_step_db, failures);
    read_real("settle", settle, failures);
    read_positive("step", step, failures);
    read_integer("gain_low", gain_mode, failures);
    if (failures == 0) begin
      if (gain_mode != 0 && gain_mode != 1) begin
        $display("error: plusarg +gain_low=%0d must be 0 or 1", gain_mode);
        failures = failures + 1;
      end
      if (f_rf == f_lo) begin
        $display("error: f_rf and f_lo are equal, so there is no IF tone to measure");
        failures = failures + 1;
      end
      if (settle < 0.0) begin
        $display("error: plusarg +settle=%g must not be negative", settle);
        failures = failures + 1;
      end
      if (p_stop_dbm < p_start_dbm) begin
        $display("error: p_stop_dbm=%g is below p_start_dbm=%g", p_stop_dbm, p_start_dbm);
        failures = failures + 1;
      end
    end
    if (failures > 0) begin
      $fatal(1, "whippet_rx_tb: %0d plusargs missing or invalid", failures);
    end else begin
      // Fit a whole number of steps into one IF period
      // The step is shortened slightly where needed, so the one-period correlation has no remainder.
      f_if = (f_rf > f_lo) ? f_rf - f_lo : f_lo - f_rf;
      period_steps = $rtoi($ceil(1.0 / (f_if * step) - 1.0e-6));
      time_step = 1.0 / (f_if * period_steps);
      settle_steps = $rtoi($ceil(settle / time_step - 1.0e-6));
      point_count = $rtoi($floor((p_stop_dbm - p_start_dbm) / p_step_db + 1.0e-6)) + 1;

      gain_low = (gain_mode == 1);

      // Wait for the model's parameters
      wait (ready);
      $display("sweep %0d points, step %.6e s, %0d settle steps, %0d steps in one IF period of %.6e s",
               point_count, time_step, settle_steps, period_steps, 1.0 / f_if);

      // Sweep the input power
      for (point = 0; point < point_count; point = point + 1)
        run_point(p_start_dbm + point * p_step_db);
      $display("done");
      $finish;
    end
  end

endmodule
