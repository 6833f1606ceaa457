// boa-probe channel, real-number model

`timescale 1ns / 1ps

module boa_channel (
    input  real vin,
    output real vout
);

  localparam real PI = 3.14159265358979323846;

  // $dist_normal draws integers, so draw with this sigma and scale down
  localparam integer NOISE_SCALE = 1000000;

  // read kinds
  localparam integer POSITIVE = 0;
  localparam integer NON_NEGATIVE = 1;
  localparam integer ANY_SIGN = 2;

  // parameters from plusargs
  real ls_gain;
  real core_gm;
  real y_res;
  real lp_hz;
  real buf_gain;
  real servo_gm_hz;
  real offset_v;
  real noise_vhz;
  real c3;
  real step_ns;
  integer seed;

  // derived figures
  real step_s;
  real gain_midband;
  real gain_db;
  real f_hp_hz;
  real f_lp_hz;
  real y_factor;
  real servo_factor;
  real noise_sigma;

  // state
  real noise;
  real x;
  real x_compressed;
  real i_x;
  real i_servo;
  real v_y;
  bit ready = 0;

  function automatic real read_parameter(input string name, input integer kind, input bit has_default,
                                         input real fallback);
    string text;
    string rest;
    real value;
    integer count;

    if (!$value$plusargs({name, "=%s"}, text)) begin
      if (has_default) return fallback;
      $fatal(1, "boa_channel: parameter %s is missing (+%s=value)", name, name);
    end

    // reject trailing text, NaN and the wrong sign
    count = $sscanf(text, "%f%s", value, rest);
    if (count != 1 || value != value || value - value != 0.0)
      $fatal(1, "boa_channel: parameter %s is not a number: '%s'", name, text);
    if (kind == POSITIVE && !(value > 0.0))
      $fatal(1, "boa_channel: parameter %s must be positive, got %g", name, value);
    if (kind == NON_NEGATIVE && value < 0.0)
      $fatal(1, "boa_channel: parameter %s must not be negative, got %g", name, value);
    return value;
  endfunction

  task automatic advance();

    // add input noise
    noise = noise_sigma * $dist_normal(seed, 0, NOISE_SCALE) / NOISE_SCALE;
    x = vin + noise;

    // compress
    x_compressed = x - c3 * x * x * x;

    // sum currents into X
    i_x = ls_gain * core_gm * x_compressed - i_servo;

    // settle Y towards its target
    v_y = v_y + y_factor * (y_res * i_x - v_y);

    // buffer
    vout = buf_gain * v_y;

    // integrate the servo
    i_servo = i_servo + servo_factor * (vout - offset_v);
  endtask

  initial begin

    // read parameters
    ls_gain = read_parameter("LS_GAIN", POSITIVE, 0, 0.0);
    core_gm = read_parameter("CORE_GM", POSITIVE, 0, 0.0);
    y_res = read_parameter("Y_RES", POSITIVE, 0, 0.0);
    lp_hz = read_parameter("LP_HZ", POSITIVE, 0, 0.0);
    buf_gain = read_parameter("BUF_GAIN", POSITIVE, 0, 0.0);
    servo_gm_hz = read_parameter("SERVO_GM_HZ", POSITIVE, 0, 0.0);
    offset_v = read_parameter("OFFSET_V", ANY_SIGN, 0, 0.0);
    noise_vhz = read_parameter("NOISE_VHZ", NON_NEGATIVE, 0, 0.0);
    c3 = read_parameter("C3", NON_NEGATIVE, 0, 0.0);
    step_ns = read_parameter("STEP_NS", POSITIVE, 1, 1000.0);
    if (!$value$plusargs("SEED=%d", seed)) seed = 1;

    // derive figures
    step_s = step_ns * 1.0e-9;
    gain_midband = ls_gain * core_gm * y_res * buf_gain;
    gain_db = 20.0 * $log10(gain_midband);
    f_hp_hz = servo_gm_hz * y_res * buf_gain;
    f_lp_hz = lp_hz;
    y_factor = 1.0 - $exp(-2.0 * PI * lp_hz * step_s);
    servo_factor = 2.0 * PI * servo_gm_hz * step_s;
    noise_sigma = noise_vhz * $sqrt(1.0 / (2.0 * step_s));
    $display("boa_channel: gain %.3f dB, F_HP %.3f Hz, LP_HZ %.1f Hz, step %.1f ns, noise %.3g Vrms a step",
             gain_db, f_hp_hz, f_lp_hz, step_ns, noise_sigma);

    // start from rest
    i_servo = 0.0;
    v_y = 0.0;
    vout = 0.0;
    ready = 1;

    // run the fixed-step loop
    forever begin
      #(step_ns);
      advance();
    end
  end

endmodule
