// Sine measurement bench for the channel model

`timescale 1ns / 1ps

module measure;

  real vin;
  real vout;
  real freq;
  real amplitude;
  integer settle;
  integer periods;

  boa_channel dut (
      .vin (vin),
      .vout(vout)
  );

  tone_probe probe (
      .vin (vin),
      .vout(vout)
  );

  initial begin

    // read the tone
    if (!$value$plusargs("FREQ=%f", freq) || !(freq > 0.0))
      $fatal(1, "measure: FREQ is missing or not positive (+FREQ=hertz)");
    if (!$value$plusargs("AMPL=%f", amplitude) || !(amplitude > 0.0))
      $fatal(1, "measure: AMPL is missing or not positive (+AMPL=volts amplitude)");

    // wait for the model, then move half a step off its updates
    wait (dut.ready);
    if (!(freq * dut.step_s < 0.5)) $fatal(1, "measure: FREQ %g Hz is above half the sample rate", freq);
    if (!$value$plusargs("SETTLE=%d", settle)) settle = probe.settle_periods(freq, dut.f_y_hz < dut.f_x_hz ? dut.f_y_hz : dut.f_x_hz);
    if (!$value$plusargs("PERIODS=%d", periods)) periods = probe.measure_periods(freq);
    #(dut.step_ns / 2.0);

    // measure
    probe.run(dut.step_ns, freq, amplitude, settle, periods);
    if (probe.bad_samples > 0) $fatal(1, "measure: %0d output samples are X, NaN or infinite", probe.bad_samples);
    if (!probe.finite(probe.gain_db) || !probe.finite(probe.thd_pct))
      $fatal(1, "measure: the figures are not finite");

    // print figures
    $display("measure: %g Hz, %g V amplitude, %0d settling and %0d measured samples", freq, amplitude,
             probe.settle_samples, probe.measure_samples);
    $display("model_gain_db = %.6f", probe.gain_db);
    $display("model_thd_pct = %.6g", probe.thd_pct);
    $display("model_hd2_pct = %.6g", probe.harmonic_pct(2));
    $display("model_hd3_pct = %.6g", probe.harmonic_pct(3));
    $display("model_out_max_v = %.6g", probe.max_v);
    $display("model_out_min_v = %.6g", probe.min_v);
    $display("model_f_hp_hz = %.6g", dut.f_hp_hz);
    $display("model_f_lp_hz = %.6g", dut.f_lp_hz);
    $finish(0);
  end

endmodule
