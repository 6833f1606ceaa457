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
  localparam integer NEGATIVE = 3;

  // parameters from plusargs
  real ls_gain;
  real core_gm;
  real y_res;
  real lp_hz;
  real buf_gain;
  real x_servo_hz;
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
  real noise_vhz;
  real a2;
  real a3;
  real step_ns;
  integer seed;

  // derived figures
  real step_s;
  real gain_midband;
  real gain_db;
  real gain_to_y;
  real f_hp_hz;
  real f_x_hz;
  real f_y_hz;
  real f_lp_hz;
  real y_factor;
  real x_servo_factor;
  real servo_factor;
  real noise_sigma;

  // state
  real noise;
  real x;
  real i_x;
  real i_servo;
  real i_x_servo;
  real i_ota;
  real v_y;
  real x_y;
  real v_y_distorted;
  real v_buf;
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
    if (kind == NEGATIVE && !(value < 0.0))
      $fatal(1, "boa_channel: parameter %s must be negative, got %g", name, value);
    return value;
  endfunction

  // -3 dB point of the nested servos, H = s^2 / (s^2 + a s + a b) with a and b the
  // X and Y servos' corners in Hz: |H|^2 = 1/2 gives u = f^2 from
  // u^2 + (2 a b - a^2) u - a^2 b^2 = 0.
  function automatic real nested_corner(input real a, input real b);
    real linear;
    linear = a * a - 2.0 * a * b;
    return $sqrt((linear + $sqrt(linear * linear + 4.0 * a * a * b * b)) / 2.0);
  endfunction

  function automatic real clip(input real value, input real low, input real high);
    if (value > high) return high;
    if (value < low) return low;
    return value;
  endfunction

  // Lambert's W of e^z, the w with w + ln w = z, by Newton's method.
  function automatic real lambert_w_exp(input real z);
    real w;
    real last;
    if (z < -30.0) return $exp(z);
    w = z > 1.0 ? z - $ln(z) : $exp(z) / (1.0 + $exp(z));
    for (int k = 0; k < 20; k++) begin
      last = w;
      w = w * (1.0 + z - $ln(w)) / (1.0 + w);
      if ($abs(w - last) <= 1.0e-13 * w) break;
    end
    return w;
  endfunction

  // OUT v of the second stage and buffer against its linear value y, both about mid-supply.
  // Above, v + W e^((v - KNEE_HIGH_V) / W) = y with W = KNEE_HIGH_WIDTH_V, so that
  // v = y - W Lambert_W(e^((y - KNEE_HIGH_V) / W)): the gain is half at v = KNEE_HIGH_V
  // and 90 % at W ln 9 inside it. Below KNEE_LOW_V the same, mirrored.
  function automatic real knee(input real y);
    return y - knee_high_width_v * lambert_w_exp((y - knee_high_v) / knee_high_width_v)
             + knee_low_width_v * lambert_w_exp((knee_low_v - y) / knee_low_width_v);
  endfunction

  task automatic advance();

    // add input noise
    noise = noise_sigma * $dist_normal(seed, 0, NOISE_SCALE) / NOISE_SCALE;
    x = vin + noise;

    // sum currents into X: the first stage's, less the actuator's
    i_x = ls_gain * core_gm * x - i_x_servo;

    // X servo: the actuator moves X's current towards the Y servo's demand
    i_x_servo = i_x_servo + x_servo_factor * (i_x + i_servo);

    // settle Y towards its target
    v_y = v_y + y_factor * (y_res * i_x - v_y);

    // distort at Y: Y referred to the input goes through x + A2 x^2 + A3 x^3
    x_y = v_y / gain_to_y;
    v_y_distorted = gain_to_y * (x_y + a2 * x_y * x_y + a3 * x_y * x_y * x_y);

    // buffer, bending over at the knees and clipped at the swing
    v_buf = buf_gain * v_y_distorted;
    vout = clip(knee(v_buf), out_low_v, out_high_v);

    // servo transconductor, clipped at its largest output current
    i_ota = clip(servo_gm_s * (vout - offset_v), -servo_i_max, servo_i_max);

    // Y servo: integrate its demand, which the X servo carries to X
    i_servo = i_servo + servo_factor * i_ota / servo_gm_s;
  endtask

  initial begin

    // read parameters
    ls_gain = read_parameter("LS_GAIN", POSITIVE, 0, 0.0);
    core_gm = read_parameter("CORE_GM", POSITIVE, 0, 0.0);
    y_res = read_parameter("Y_RES", POSITIVE, 0, 0.0);
    lp_hz = read_parameter("LP_HZ", POSITIVE, 0, 0.0);
    buf_gain = read_parameter("BUF_GAIN", POSITIVE, 0, 0.0);
    x_servo_hz = read_parameter("X_SERVO_HZ", POSITIVE, 0, 0.0);
    servo_gm_hz = read_parameter("SERVO_GM_HZ", POSITIVE, 0, 0.0);
    servo_gm_s = read_parameter("SERVO_GM_S", POSITIVE, 0, 0.0);
    servo_i_max = read_parameter("SERVO_I_MAX", POSITIVE, 0, 0.0);
    offset_v = read_parameter("OFFSET_V", ANY_SIGN, 0, 0.0);
    out_high_v = read_parameter("OUT_HIGH_V", POSITIVE, 0, 0.0);
    out_low_v = read_parameter("OUT_LOW_V", NEGATIVE, 0, 0.0);
    knee_high_v = read_parameter("KNEE_HIGH_V", POSITIVE, 0, 0.0);
    knee_low_v = read_parameter("KNEE_LOW_V", NEGATIVE, 0, 0.0);
    knee_high_width_v = read_parameter("KNEE_HIGH_WIDTH_V", POSITIVE, 0, 0.0);
    knee_low_width_v = read_parameter("KNEE_LOW_WIDTH_V", POSITIVE, 0, 0.0);
    noise_vhz = read_parameter("NOISE_VHZ", NON_NEGATIVE, 0, 0.0);
    a2 = read_parameter("A2", ANY_SIGN, 0, 0.0);
    a3 = read_parameter("A3", ANY_SIGN, 0, 0.0);
    step_ns = read_parameter("STEP_NS", POSITIVE, 1, 1000.0);
    if (!$value$plusargs("SEED=%d", seed)) seed = 1;

    // the knees lie inside the swing, and the servo holds OUT between them
    if (!(knee_high_v < out_high_v))
      $fatal(1, "boa_channel: parameter KNEE_HIGH_V %g lies above OUT_HIGH_V %g", knee_high_v, out_high_v);
    if (!(knee_low_v > out_low_v))
      $fatal(1, "boa_channel: parameter KNEE_LOW_V %g lies below OUT_LOW_V %g", knee_low_v, out_low_v);
    if (!(offset_v > knee_low_v && offset_v < knee_high_v))
      $fatal(1, "boa_channel: parameter OFFSET_V %g lies outside the knees %g to %g", offset_v, knee_low_v,
             knee_high_v);

    // derive figures
    step_s = step_ns * 1.0e-9;
    gain_to_y = ls_gain * core_gm * y_res;
    gain_midband = gain_to_y * buf_gain;
    gain_db = 20.0 * $log10(gain_midband);
    f_x_hz = x_servo_hz;
    f_y_hz = servo_gm_hz * y_res * buf_gain;
    f_hp_hz = nested_corner(f_x_hz, f_y_hz);
    f_lp_hz = lp_hz;
    y_factor = 1.0 - $exp(-2.0 * PI * lp_hz * step_s);
    x_servo_factor = 2.0 * PI * x_servo_hz * step_s;
    servo_factor = 2.0 * PI * servo_gm_hz * step_s;
    noise_sigma = noise_vhz * $sqrt(1.0 / (2.0 * step_s));
    $display("boa_channel: gain %.3f dB, F_HP %.3f Hz (X servo %.3f Hz, Y servo %.3f Hz), LP_HZ %.1f Hz, step %.1f ns, noise %.3g Vrms a step",
             gain_db, f_hp_hz, f_x_hz, f_y_hz, f_lp_hz, step_ns, noise_sigma);
    $display("boa_channel: A2 %.4g /V, A3 %.4g /V2, servo clip at %.3g A (%.1f mV), knees %.3f and %.3f V, swing %.3f to %.3f V",
             a2, a3, servo_i_max, 1.0e3 * servo_i_max / servo_gm_s, knee_low_v, knee_high_v, out_low_v, out_high_v);

    // start from rest
    i_servo = 0.0;
    i_x_servo = 0.0;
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
