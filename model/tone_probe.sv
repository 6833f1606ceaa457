// Sine source and correlation meter for the model benches

`timescale 1ns / 1ps

module tone_probe (
    output real vin,
    input  real vout
);

  localparam real PI = 3.14159265358979323846;
  // harmonics 2 to 9, as ngspice's fourier with its default ten
  localparam integer HARMONICS = 9;

  // time constants of the high-pass to wait before measuring
  localparam real SETTLE_TAUS = 12.0;
  localparam integer MIN_SETTLE_PERIODS = 4;
  localparam integer MIN_PERIODS = 10;
  localparam real MIN_RECORD_S = 0.1;
  localparam integer MAX_PERIODS = 100000;
  localparam integer MAX_SAMPLES = 20000000;

  // correlation sums
  real in_cos;
  real in_sin;
  real out_cos[1:HARMONICS];
  real out_sin[1:HARMONICS];
  real out_sum;

  // results
  real in_amplitude;
  real out_amplitude[1:HARMONICS];
  real out_phase_deg[1:HARMONICS];
  real gain;
  real gain_db;
  real thd_pct;
  real mean_v;
  real max_v;
  real min_v;
  integer settle_samples;
  integer measure_samples;
  integer bad_samples;

  function automatic integer settle_periods(input real freq, input real f_hp_hz);
    integer periods;
    periods = $rtoi($ceil(SETTLE_TAUS / (2.0 * PI * f_hp_hz) * freq));
    if (periods < MIN_SETTLE_PERIODS) periods = MIN_SETTLE_PERIODS;
    if (periods > MAX_PERIODS) periods = MAX_PERIODS;
    return periods;
  endfunction

  function automatic integer measure_periods(input real freq);
    integer periods;
    periods = $rtoi($ceil(MIN_RECORD_S * freq));
    if (periods < MIN_PERIODS) periods = MIN_PERIODS;
    if (periods > MAX_PERIODS) periods = MAX_PERIODS;
    return periods;
  endfunction

  function automatic bit finite(input real value);
    return !$isunknown($realtobits(value)) && value == value && value - value == 0.0;
  endfunction

  // Harmonic h as a share of the fundamental, in percent.
  function automatic real harmonic_pct(input integer h);
    return 100.0 * out_amplitude[h] / out_amplitude[1];
  endfunction

  // Phase of harmonic h against h times the fundamental's, in degrees within (-180, 180].
  // A memoryless a2 x^2 on a sine gives -90 for a2 > 0, and a3 x^3 gives 180 for a3 > 0.
  function automatic real relative_phase_deg(input integer h);
    real phase;
    phase = out_phase_deg[h] - h * out_phase_deg[1];
    phase = phase - 360.0 * $floor((phase + 180.0) / 360.0);
    if (phase == -180.0) phase = 180.0;
    return phase;
  endfunction

  // Call half a step after a model update; each sample then meets one update.
  task run(input real step_ns, input real freq, input real amplitude, input integer settle, input integer periods);
    real step_s;
    real phase;
    real input_v;
    real output_v;
    integer total;

    // size the record
    step_s = step_ns * 1.0e-9;
    settle_samples = $rtoi($floor(settle / (freq * step_s) + 0.5));
    measure_samples = $rtoi($floor(periods / (freq * step_s) + 0.5));
    total = settle_samples + measure_samples;
    if (measure_samples < 2 * HARMONICS || total > MAX_SAMPLES)
      $fatal(1, "tone_probe: %0d + %0d samples at %g Hz is outside the bounds", settle_samples, measure_samples,
             freq);

    // clear sums
    in_cos = 0.0;
    in_sin = 0.0;
    out_sum = 0.0;
    max_v = -1.0e30;
    min_v = 1.0e30;
    bad_samples = 0;
    for (int h = 1; h <= HARMONICS; h++) begin
      out_cos[h] = 0.0;
      out_sin[h] = 0.0;
    end

    // drive and sample
    for (int k = 1; k <= total; k++) begin
      phase = 2.0 * PI * freq * step_s * k;
      input_v = amplitude * $sin(phase);
      vin = input_v;
      #(step_ns);
      output_v = vout;
      if (!finite(output_v)) bad_samples++;
      if (k > settle_samples) begin
        in_cos += input_v * $cos(phase);
        in_sin += input_v * $sin(phase);
        out_sum += output_v;
        if (output_v > max_v) max_v = output_v;
        if (output_v < min_v) min_v = output_v;
        for (int h = 1; h <= HARMONICS; h++) begin
          out_cos[h] += output_v * $cos(h * phase);
          out_sin[h] += output_v * $sin(h * phase);
        end
      end
    end
    vin = 0.0;

    // reduce to amplitudes
    in_amplitude = 2.0 / measure_samples * $sqrt(in_cos * in_cos + in_sin * in_sin);
    // phases against a sine, in degrees
    for (int h = 1; h <= HARMONICS; h++) begin
      out_amplitude[h] = 2.0 / measure_samples * $sqrt(out_cos[h] * out_cos[h] + out_sin[h] * out_sin[h]);
      out_phase_deg[h] = 180.0 / PI * $atan2(out_cos[h], out_sin[h]);
    end
    mean_v = out_sum / measure_samples;

    // form figures, with harmonics above half the sample rate left out
    gain = out_amplitude[1] / in_amplitude;
    gain_db = 20.0 * $log10(gain);
    thd_pct = 0.0;
    for (int h = 2; h <= HARMONICS; h++)
      if (h * freq * step_s < 0.5) thd_pct += out_amplitude[h] * out_amplitude[h];
    thd_pct = 100.0 * $sqrt(thd_pct) / out_amplitude[1];
  endtask

endmodule
