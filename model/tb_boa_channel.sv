// Self-checking bench for the channel model

`timescale 1ns / 1ps

module tb_boa_channel;

  localparam real PI = 3.14159265358979323846;

  // tone and limits of each case
  localparam real GAIN_FREQ = 1000.0;
  localparam real GAIN_AMPLITUDE = 1.0e-3;
  localparam real GAIN_LIMIT_DB = 0.05;
  localparam real CORNER_DROP_DB = 3.0103;
  localparam real CORNER_LIMIT_DB = 0.2;
  localparam real THD_FREQ = 1000.0;
  localparam real THD_AMPLITUDE = 0.5e-3;
  localparam real THD_LIMIT = 0.10;
  localparam real PHASE_LIMIT_DEG = 20.0;
  localparam real CLIP_AMPLITUDE = 4.0e-3;
  localparam real CLIP_LIMIT = 1.0e-3;
  localparam real SLEW_FROM = 0.1;
  localparam real SLEW_TO = 0.3;
  localparam real SLEW_LIMIT = 0.05;
  localparam real SLEW_REST_S = 0.2;
  localparam real SLEW_TIMEOUT_S = 0.2;
  // each knee's level holds to within the other knee's tail, 3 uV in the knee case
  localparam real KNEE_LIMIT = 1.0e-5;
  localparam real KNEE_GAIN_LIMIT = 0.01;
  localparam real KNEE_STEP = 1.0e-5;
  localparam real KNEE_TONE_LIMIT = 2.0e-3;
  localparam real OFFSET_LIMIT = 0.01;
  localparam real DERIVED_LIMIT = 1.0e-9;

  real vin;
  real vout;
  string case_name;
  integer passes = 0;
  integer failures = 0;

  // parameters, read here apart from the model
  real ls_gain;
  real core_gm;
  real y_res;
  real lp_hz;
  real buf_gain;
  real servo_gm_hz;
  real servo_gm_s;
  real servo_i_max;
  real offset_v;
  real out_high_v;
  real out_low_v;
  real knee_high_v;
  real knee_low_v;
  real knee_high_width_v;
  real knee_low_width_v;
  real a2;
  real a3;

  // expected figures
  real gain_midband_db;
  real f_hp_hz;
  real f_x_hz;
  real f_y_hz;
  real x_servo_hz;
  real expected;
  real measured;
  real clip_v;
  real slew_s;

  boa_channel dut (
      .vin (vin),
      .vout(vout)
  );

  tone_probe probe (
      .vin (vin),
      .vout(vout)
  );

  task check(input string name, input bit ok, input string detail);
    if (ok) begin
      passes++;
      $display("PASS %s: %s", name, detail);
    end else begin
      failures++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  task read_real(input string name, output real value);
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "tb_boa_channel: +%s is missing", name);
  endtask

  // Run one tone and check that every output sample was a finite number.
  task tone(input real freq, input real amplitude);
    probe.run(dut.step_ns, freq, amplitude, probe.settle_periods(freq, f_y_hz < f_x_hz ? f_y_hz : f_x_hz), probe.measure_periods(freq));
    check({case_name, " finite"}, probe.bad_samples == 0,
          $sformatf("%0d of %0d samples X, NaN or infinite", probe.bad_samples,
                    probe.settle_samples + probe.measure_samples));
  endtask

  function automatic real pole_db(input real ratio);
    return -10.0 * $log10(1.0 + ratio * ratio);
  endfunction

  // nested servos' high-pass response at f, s^2 / (s^2 + a s + a b) in Hz
  function automatic real servos_db(input real f);
    return -10.0 * $log10(((f_x_hz * f_y_hz - f * f) ** 2 + (f_x_hz * f) ** 2) / f ** 4);
  endfunction

  function automatic real angle_deg(input real angle);
    real wrapped;
    wrapped = angle - 360.0 * $floor((angle + 180.0) / 360.0);
    return wrapped;
  endfunction

  // Check one harmonic's size and its phase against that of a memoryless term.
  task check_harmonic(input integer h, input real expected_pct, input real expected_deg);
    measured = probe.harmonic_pct(h);
    check($sformatf("hd%0d", h), $abs(measured / expected_pct - 1.0) <= THD_LIMIT,
          $sformatf("%.4f %%, expected %.4f %%, limit +-%.0f %%", measured, expected_pct, 100.0 * THD_LIMIT));
    measured = probe.relative_phase_deg(h);
    check($sformatf("hd%0d phase", h), $abs(angle_deg(measured - expected_deg)) <= PHASE_LIMIT_DEG,
          $sformatf("%.1f deg, expected %.0f deg, limit +-%.0f deg", measured, expected_deg, PHASE_LIMIT_DEG));
  endtask

  // Check the model's knee at one linear OUT against a known OUT and gain.
  task check_knee(input string name, input real linear, input real expected_v, input real expected_gain);
    real gain;
    measured = dut.knee(linear);
    check({name, " level"}, $abs(measured - expected_v) <= KNEE_LIMIT,
          $sformatf("OUT %.6f V at %.6f V linear, expected %.6f V, limit +-%.0f uV", measured, linear, expected_v,
                    1.0e6 * KNEE_LIMIT));
    gain = (dut.knee(linear + KNEE_STEP) - dut.knee(linear - KNEE_STEP)) / (2.0 * KNEE_STEP);
    check({name, " gain"}, $abs(gain - expected_gain) <= KNEE_GAIN_LIMIT,
          $sformatf("gain %.4f, expected %.2f, limit +-%.2f", gain, expected_gain, KNEE_GAIN_LIMIT));
  endtask

  // With the input at rest, return the time that OUT takes on its way from rest towards
  // OFFSET_V to move from from_v to to_v of it (both taken on OFFSET_V's side); -1 when
  // it does not within the time-out.
  task approach(input real from_v, input real to_v, output real seconds);
    real start_ns;
    real stop_ns;
    real limit_ns;
    real side;
    probe.vin = 0.0;
    side = offset_v > 0.0 ? 1.0 : -1.0;
    start_ns = -1.0;
    stop_ns = -1.0;
    limit_ns = $realtime + SLEW_TIMEOUT_S * 1.0e9;
    while (stop_ns < 0.0 && $realtime < limit_ns) begin
      #(dut.step_ns);
      if (start_ns < 0.0 && side * vout >= from_v) start_ns = $realtime;
      if (start_ns >= 0.0 && side * vout >= to_v) stop_ns = $realtime;
    end
    seconds = stop_ns >= 0.0 ? (stop_ns - start_ns) * 1.0e-9 : -1.0;
  endtask

  initial begin

    // read the case, and the parameters once the model has checked them
    if (!$value$plusargs("CASE=%s", case_name)) $fatal(1, "tb_boa_channel: +CASE is missing");
    wait (dut.ready);
    read_real("LS_GAIN", ls_gain);
    read_real("CORE_GM", core_gm);
    read_real("Y_RES", y_res);
    read_real("LP_HZ", lp_hz);
    read_real("BUF_GAIN", buf_gain);
    read_real("X_SERVO_HZ", x_servo_hz);
    read_real("SERVO_GM_HZ", servo_gm_hz);
    read_real("SERVO_GM_S", servo_gm_s);
    read_real("SERVO_I_MAX", servo_i_max);
    read_real("OFFSET_V", offset_v);
    read_real("OUT_HIGH_V", out_high_v);
    read_real("OUT_LOW_V", out_low_v);
    read_real("KNEE_HIGH_V", knee_high_v);
    read_real("KNEE_LOW_V", knee_low_v);
    read_real("KNEE_HIGH_WIDTH_V", knee_high_width_v);
    read_real("KNEE_LOW_WIDTH_V", knee_low_width_v);
    read_real("A2", a2);
    read_real("A3", a3);

    // form the expected figures from the channel's equations
    gain_midband_db = 20.0 * $log10(ls_gain * core_gm * y_res * buf_gain);
    f_x_hz = x_servo_hz;
    f_y_hz = servo_gm_hz * y_res * buf_gain;
    f_hp_hz = $sqrt((f_x_hz ** 2 - 2.0 * f_x_hz * f_y_hz
                     + $sqrt((f_x_hz ** 2 - 2.0 * f_x_hz * f_y_hz) ** 2 + 4.0 * f_x_hz ** 2 * f_y_hz ** 2)) / 2.0);

    #(dut.step_ns / 2.0);

    // Icarus matches no string in a case statement, so branch with if.
    if (case_name == "gain_1k") begin
      check("derived gain", $abs(dut.gain_db - gain_midband_db) < DERIVED_LIMIT,
            $sformatf("model %.6f dB, formula %.6f dB", dut.gain_db, gain_midband_db));
      check("derived f_hp", $abs(dut.f_hp_hz / f_hp_hz - 1.0) < DERIVED_LIMIT,
            $sformatf("model %.6f Hz, formula %.6f Hz", dut.f_hp_hz, f_hp_hz));
      tone(GAIN_FREQ, GAIN_AMPLITUDE);
      expected = gain_midband_db + servos_db(GAIN_FREQ) + pole_db(GAIN_FREQ / lp_hz);
      measured = probe.gain_db;
      check("gain_1k", $abs(measured - expected) <= GAIN_LIMIT_DB,
            $sformatf("%.4f dB, expected %.4f dB, limit +-%.2f dB", measured, expected, GAIN_LIMIT_DB));
    end else if (case_name == "corner_hp") begin
      tone(f_hp_hz, GAIN_AMPLITUDE);
      measured = probe.gain_db - gain_midband_db;
      check("corner_hp", $abs(measured + CORNER_DROP_DB) <= CORNER_LIMIT_DB,
            $sformatf("%.4f dB from midband at %.3f Hz, expected %.2f dB, limit +-%.1f dB", measured, f_hp_hz,
                      -CORNER_DROP_DB, CORNER_LIMIT_DB));
    end else if (case_name == "corner_lp") begin
      tone(lp_hz, GAIN_AMPLITUDE);
      measured = probe.gain_db - gain_midband_db;
      check("corner_lp", $abs(measured + CORNER_DROP_DB) <= CORNER_LIMIT_DB,
            $sformatf("%.4f dB from midband at %.1f Hz, expected %.2f dB, limit +-%.1f dB", measured, lp_hz,
                      -CORNER_DROP_DB, CORNER_LIMIT_DB));
    end else if (case_name == "thd") begin
      // For x = A sin, HD2 = |A2| A / 2 at -90 deg for A2 > 0, and HD3 = |A3| A^2 / 4 at 180 deg for A3 > 0.
      tone(THD_FREQ, THD_AMPLITUDE);
      check_harmonic(2, 100.0 * $abs(a2) * THD_AMPLITUDE / 2.0, a2 > 0.0 ? -90.0 : 90.0);
      check_harmonic(3, 100.0 * $abs(a3) * THD_AMPLITUDE * THD_AMPLITUDE / 4.0, a3 > 0.0 ? 180.0 : 0.0);
    end else if (case_name == "swing") begin
      // A tone far past the swing must reach both ends and no further.
      tone(GAIN_FREQ, CLIP_AMPLITUDE);
      check("swing high", $abs(probe.max_v - out_high_v) <= CLIP_LIMIT,
            $sformatf("highest output %.4f V, expected %.4f V, limit +-%.0f mV", probe.max_v, out_high_v,
                      1.0e3 * CLIP_LIMIT));
      check("swing low", $abs(probe.min_v - out_low_v) <= CLIP_LIMIT,
            $sformatf("lowest output %.4f V, expected %.4f V, limit +-%.0f mV", probe.min_v, out_low_v,
                      1.0e3 * CLIP_LIMIT));
    end else if (case_name == "knee") begin
      // Past a knee K of width W, OUT = K at half the gain, where the linear OUT is K + W,
      // and OUT = K - W ln 9 at 90 % of it, where the linear OUT is K + W (1/9 - ln 9).
      check_knee("knee high half", knee_high_v + knee_high_width_v, knee_high_v, 0.5);
      check_knee("knee high 90 %", knee_high_v + knee_high_width_v * (1.0 / 9.0 - $ln(9.0)),
                 knee_high_v - knee_high_width_v * $ln(9.0), 0.9);
      check_knee("knee low half", knee_low_v - knee_low_width_v, knee_low_v, 0.5);
      check_knee("knee low 90 %", knee_low_v - knee_low_width_v * (1.0 / 9.0 - $ln(9.0)),
                 knee_low_v + knee_low_width_v * $ln(9.0), 0.9);
    end else if (case_name == "knee_tone") begin
      // With knees at +-K, a tone whose linear OUT reaches K + W peaks at +-K.
      expected = (knee_high_v + knee_high_width_v) / (ls_gain * core_gm * y_res * buf_gain);
      tone(GAIN_FREQ, expected / $pow(10.0, (servos_db(GAIN_FREQ) + pole_db(GAIN_FREQ / lp_hz)) / 20.0));
      check("knee tone high", $abs(probe.max_v - knee_high_v) <= KNEE_TONE_LIMIT,
            $sformatf("highest output %.4f V, expected %.4f V, limit +-%.0f mV", probe.max_v, knee_high_v,
                      1.0e3 * KNEE_TONE_LIMIT));
      check("knee tone low", $abs(probe.min_v - knee_low_v) <= KNEE_TONE_LIMIT,
            $sformatf("lowest output %.4f V, expected %.4f V, limit +-%.0f mV", probe.min_v, knee_low_v,
                      1.0e3 * KNEE_TONE_LIMIT));
    end else if (case_name == "servo_clip") begin
      // From rest, OUT starts far from OFFSET_V, past the Y servo's clip, so the servo
      // current ramps at its limit and OUT slews at 2 pi F_Y (SERVO_I_MAX / SERVO_GM_S)
      // towards OFFSET_V, either way by the sign of OFFSET_V. The X servo passes the ramp
      // on after a lag of about 1 / (2 pi F_X), which is over before OUT reaches SLEW_FROM.
      clip_v = servo_i_max / servo_gm_s;
      expected = (SLEW_TO - SLEW_FROM) / (2.0 * PI * f_y_hz * clip_v);
      approach(SLEW_FROM, SLEW_TO, slew_s);
      check(offset_v > 0.0 ? "servo sourcing" : "servo sinking", $abs(slew_s / expected - 1.0) <= SLEW_LIMIT,
            $sformatf("%.3f ms from %.2f V to %.2f V towards %.2f V, expected %.3f ms, limit +-%.0f %%",
                      1.0e3 * slew_s, SLEW_FROM, SLEW_TO, offset_v, 1.0e3 * expected, 100.0 * SLEW_LIMIT));
    end else if (case_name == "offset") begin
      tone(GAIN_FREQ, GAIN_AMPLITUDE);
      measured = probe.mean_v;
      check("offset", $abs(measured - offset_v) <= OFFSET_LIMIT * $abs(offset_v),
            $sformatf("mean output %.4f mV, expected %.4f mV, limit +-%.0f %%", 1.0e3 * measured, 1.0e3 * offset_v,
                      100.0 * OFFSET_LIMIT));
    end else begin
      $fatal(1, "tb_boa_channel: unknown case %s", case_name);
    end

    // end with the count
    if (failures > 0) $fatal(1, "tb_boa_channel: %s: %0d passed, %0d failed", case_name, passes, failures);
    $display("tb_boa_channel: %s: %0d passed, %0d failed", case_name, passes, failures);
    $finish(0);
  end

endmodule
