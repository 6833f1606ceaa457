#!/bin/sh
# Channel model tests
cd "$(dirname "$0")/.." || exit 1
build=build/model
mkdir -p $build

# fixed parameter set, typed in for the tests and fitted to nothing
# The servo never clips (1 nA at 75 pS is 13 V), and the knees and swing lie far
# past the 0.5 V that a 1 mV tone reaches.
# The X servo's corner (120 Hz) and the Y servo's (26 Hz) are set apart, so that a swap shows.
base="+LS_GAIN=0.85 +CORE_GM=1.3e-4 +Y_RES=4.5e6 +LP_HZ=38000 +BUF_GAIN=0.97 +X_SERVO_HZ=120 +SERVO_GM_HZ=6.0e-6 +SERVO_GM_S=7.5e-11"
far="+KNEE_HIGH_V=0.95 +KNEE_LOW_V=-0.95 +KNEE_HIGH_WIDTH_V=0.02 +KNEE_LOW_WIDTH_V=0.02"
wide="+SERVO_I_MAX=1e-9 +OUT_HIGH_V=1.0 +OUT_LOW_V=-1.0 $far"
params="$base $wide +OFFSET_V=2.0e-3 +NOISE_VHZ=6.0e-8 +A2=1 +A3=-100"

# 1 % HD2 at -90 deg and 0.25 % HD3 at 0 deg at the bench's 0.5 mV amplitude:
# HD2 = |A2| A / 2 = 40 * 0.0005 / 2, HD3 = |A3| A^2 / 4 = 4e4 * 0.0005^2 / 4; then both signs swapped.
# HD3 is kept small, so that the fundamental's change and the cross term that the servo's
# DC correction makes with A3 stay within 2 % of the known answers.
thd_params="$base $wide +OFFSET_V=0 +NOISE_VHZ=0 +A2=40 +A3=-4e4"
thd_swapped_params="$base $wide +OFFSET_V=0 +NOISE_VHZ=0 +A2=-40 +A3=4e4"
offset_params="$base $wide +OFFSET_V=-4.0e-3 +NOISE_VHZ=6.0e-8 +A2=1 +A3=-100"

# swing of +0.3 and -0.2 V, set apart so that a swap shows, with sharp knees just inside
swing_params="$base +SERVO_I_MAX=1e-9 +OUT_HIGH_V=0.3 +OUT_LOW_V=-0.2 +KNEE_HIGH_V=0.29 +KNEE_LOW_V=-0.19"
swing_params="$swing_params +KNEE_HIGH_WIDTH_V=0.002 +KNEE_LOW_WIDTH_V=0.002 +OFFSET_V=2.0e-3 +NOISE_VHZ=0 +A2=0 +A3=0"

# knees of different levels and widths above and below, then the same both ways for a tone
knee_params="$base +SERVO_I_MAX=1e-9 +OUT_HIGH_V=0.5 +OUT_LOW_V=-0.5 +KNEE_HIGH_V=0.3 +KNEE_LOW_V=-0.25"
knee_params="$knee_params +KNEE_HIGH_WIDTH_V=0.03 +KNEE_LOW_WIDTH_V=0.05 +OFFSET_V=0 +NOISE_VHZ=0 +A2=0 +A3=0"
knee_tone_params="$base +SERVO_I_MAX=1e-9 +OUT_HIGH_V=0.5 +OUT_LOW_V=-0.5 +KNEE_HIGH_V=0.2 +KNEE_LOW_V=-0.2"
knee_tone_params="$knee_tone_params +KNEE_HIGH_WIDTH_V=0.02 +KNEE_LOW_WIDTH_V=0.02 +OFFSET_V=0 +NOISE_VHZ=0 +A2=0 +A3=0"

# servo clip at 5 pA, 66.7 mV at 75 pS: from rest OUT slews at 2 pi F_Y 66.7 mV = 11 V/s
# towards an OFFSET_V of +0.4 V, then of -0.4 V
servo_params="$base +SERVO_I_MAX=5e-12 +OUT_HIGH_V=1.0 +OUT_LOW_V=-1.0 $far +NOISE_VHZ=0 +A2=0 +A3=0"

# one parameter left out each, and some out of range
missing_core="+LS_GAIN=0.85 +Y_RES=4.5e6 +LP_HZ=38000 +BUF_GAIN=0.97 +X_SERVO_HZ=120 +SERVO_GM_HZ=6.0e-6 +SERVO_GM_S=7.5e-11 $wide +OFFSET_V=2.0e-3 +NOISE_VHZ=6.0e-8 +A2=1 +A3=-100"
missing_a2="$base $wide +OFFSET_V=2.0e-3 +NOISE_VHZ=6.0e-8 +A3=-100"
missing_x_servo="+LS_GAIN=0.85 +CORE_GM=1.3e-4 +Y_RES=4.5e6 +LP_HZ=38000 +BUF_GAIN=0.97 +SERVO_GM_HZ=6.0e-6 +SERVO_GM_S=7.5e-11 $wide +OFFSET_V=2.0e-3 +NOISE_VHZ=6.0e-8 +A2=1 +A3=-100"
missing_clip="$base +OUT_HIGH_V=1.0 +OUT_LOW_V=-1.0 $far +OFFSET_V=2.0e-3 +NOISE_VHZ=6.0e-8 +A2=1 +A3=-100"
missing_low="$base +SERVO_I_MAX=1e-9 +OUT_HIGH_V=1.0 $far +OFFSET_V=2.0e-3 +NOISE_VHZ=6.0e-8 +A2=1 +A3=-100"
missing_width="$base +SERVO_I_MAX=1e-9 +OUT_HIGH_V=1.0 +OUT_LOW_V=-1.0 +KNEE_HIGH_V=0.95 +KNEE_LOW_V=-0.95 +KNEE_LOW_WIDTH_V=0.02 +OFFSET_V=2.0e-3 +NOISE_VHZ=6.0e-8 +A2=1 +A3=-100"
positive_low="$base +SERVO_I_MAX=1e-9 +OUT_HIGH_V=1.0 +OUT_LOW_V=0.2 $far +OFFSET_V=2.0e-3 +NOISE_VHZ=6.0e-8 +A2=1 +A3=-100"
knee_outside="$base +SERVO_I_MAX=1e-9 +OUT_HIGH_V=0.9 +OUT_LOW_V=-1.0 $far +OFFSET_V=2.0e-3 +NOISE_VHZ=6.0e-8 +A2=1 +A3=-100"
offset_outside="$base $wide +OFFSET_V=0.96 +NOISE_VHZ=6.0e-8 +A2=1 +A3=-100"

. tests/run_case.sh

# run the self-checking bench for one case
bench() {
    vvp -n $build/tb_boa_channel.vvp +CASE="$@" > $build/tb_$1.log 2>&1
    status=$?
    cat $build/tb_$1.log
    [ $status -eq 0 ] && ! grep -q '^FAIL' $build/tb_$1.log
}

# expect a failing run that names the parameter
expect_stop() {
    parameter=$1
    shift
    vvp -n "$@" > $build/stop.log 2>&1
    status=$?
    cat $build/stop.log
    echo "exit status $status"
    [ $status -ne 0 ] && grep -q "boa_channel: parameter $parameter" $build/stop.log && ! grep -q '^model_' $build/stop.log
}

# check the figure lines of the measurement bench
measure_format() {
    vvp -n $build/measure.vvp $params +FREQ=1000 +AMPL=1e-3 > $build/measure.log 2>&1
    status=$?
    cat $build/measure.log
    [ $status -eq 0 ] || return 1
    for figure in model_gain_db model_thd_pct model_hd2_pct model_hd3_pct model_out_max_v model_out_min_v \
        model_f_hp_hz model_f_lp_hz; do
        count=$(grep -cE "^$figure = -?[0-9.]+(e[-+]?[0-9]+)?$" $build/measure.log)
        [ "$count" -eq 1 ] || { echo "measure_format: $figure appears $count times"; return 1; }
    done
}

run_case build-bench iverilog -g2012 -s tb_boa_channel -o $build/tb_boa_channel.vvp \
    model/boa_channel.sv model/tone_probe.sv model/tb_boa_channel.sv
run_case build-measure iverilog -g2012 -s measure -o $build/measure.vvp \
    model/boa_channel.sv model/tone_probe.sv model/measure.sv
run_case gain-1k bench gain_1k $params
run_case corner-hp bench corner_hp $params
run_case corner-lp bench corner_lp $params
run_case thd bench thd $thd_params
run_case thd-swapped bench thd $thd_swapped_params
run_case swing bench swing $swing_params
run_case knee bench knee $knee_params
run_case knee-tone bench knee_tone $knee_tone_params
run_case servo-sourcing bench servo_clip $servo_params +OFFSET_V=0.4
run_case servo-sinking bench servo_clip $servo_params +OFFSET_V=-0.4
run_case offset bench offset $offset_params
run_case missing-parameter expect_stop CORE_GM $build/tb_boa_channel.vvp +CASE=gain_1k $missing_core
run_case missing-x-servo expect_stop X_SERVO_HZ $build/tb_boa_channel.vvp +CASE=gain_1k $missing_x_servo
run_case missing-a2 expect_stop A2 $build/tb_boa_channel.vvp +CASE=gain_1k $missing_a2
run_case missing-servo-clip expect_stop SERVO_I_MAX $build/tb_boa_channel.vvp +CASE=gain_1k $missing_clip
run_case missing-swing expect_stop OUT_LOW_V $build/tb_boa_channel.vvp +CASE=gain_1k $missing_low
run_case missing-knee-width expect_stop KNEE_HIGH_WIDTH_V $build/tb_boa_channel.vvp +CASE=gain_1k $missing_width
run_case positive-low-swing expect_stop OUT_LOW_V $build/tb_boa_channel.vvp +CASE=gain_1k $positive_low
run_case knee-outside-swing expect_stop KNEE_HIGH_V $build/tb_boa_channel.vvp +CASE=gain_1k $knee_outside
run_case offset-outside-knees expect_stop OFFSET_V $build/tb_boa_channel.vvp +CASE=gain_1k $offset_outside
run_case negative-parameter expect_stop Y_RES $build/tb_boa_channel.vvp +CASE=gain_1k +Y_RES=-4.5e6 $params
run_case unit-suffix expect_stop OFFSET_V $build/tb_boa_channel.vvp +CASE=gain_1k +OFFSET_V=2m $params
run_case measure-format measure_format
run_case measure-stops expect_stop CORE_GM $build/measure.vvp +FREQ=1000 +AMPL=1e-3 $missing_core

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
