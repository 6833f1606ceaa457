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
  localparam real THD_AMPLITUDE = 5.0e-3;
  localparam real THD_LIMIT = 0.10;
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
  real offset_v;
  real c3;

  // expected figures
  real gain_midband_db;
  real f_hp_hz;
  real expected;
  real measured;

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
    probe.run(dut.step_ns, freq, amplitude, probe.settle_periods(freq, f_hp_hz), probe.measure_periods(freq));
    check({case_name, " finite"}, probe.bad_samples == 0,
          $sformatf("%0d of %0d samples X, NaN or infinite", probe.bad_samples,
                    probe.settle_samples + probe.measure_samples));
  endtask

  function automatic real pole_db(input real ratio);
    return -10.0 * $log10(1.0 + ratio * ratio);
  endfunction

  initial begin

    // read the case, and the parameters once the model has checked them
    if (!$value$plusargs("CASE=%s", case_name)) $fatal(1, "tb_boa_channel: +CASE is missing");
    wait (dut.ready);
    read_real("LS_GAIN", ls_gain);
    read_real("CORE_GM", core_gm);
    read_real("Y_RES", y_res);
    read_real("LP_HZ", lp_hz);
    read_real("BUF_GAIN", buf_gain);
    read_real("SERVO_GM_HZ", servo_gm_hz);
    read_real("OFFSET_V", offset_v);
    read_real("C3", c3);

    // form the expected figures from the channel's equations
    gain_midband_db = 20.0 * $log10(ls_gain * core_gm * y_res * buf_gain);
    f_hp_hz = servo_gm_hz * y_res * buf_gain;

    #(dut.step_ns / 2.0);

    // Icarus matches no string in a case statement, so branch with if.
    if (case_name == "gain_1k") begin
      check("derived gain", $abs(dut.gain_db - gain_midband_db) < DERIVED_LIMIT,
            $sformatf("model %.6f dB, formula %.6f dB", dut.gain_db, gain_midband_db));
      check("derived f_hp", $abs(dut.f_hp_hz / f_hp_hz - 1.0) < DERIVED_LIMIT,
            $sformatf("model %.6f Hz, formula %.6f Hz", dut.f_hp_hz, f_hp_hz));
      tone(GAIN_FREQ, GAIN_AMPLITUDE);
      expected = gain_midband_db + pole_db(f_hp_hz / GAIN_FREQ) + pole_db(GAIN_FREQ / lp_hz);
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
      tone(THD_FREQ, THD_AMPLITUDE);
      expected = 100.0 * c3 * THD_AMPLITUDE * THD_AMPLITUDE / 4.0;
      measured = probe.thd_pct;
      check("thd", $abs(measured / expected - 1.0) <= THD_LIMIT,
            $sformatf("%.4f %% at %g V amplitude, expected %.4f %% (C3 %g), limit +-%.0f %%", measured,
                      THD_AMPLITUDE, expected, c3, 100.0 * THD_LIMIT));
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
