#!/bin/sh
# Channel model tests
cd "$(dirname "$0")/.." || exit 1
build=build/model
mkdir -p $build

# fixed parameter set, typed in for the tests and fitted to nothing
base="+LS_GAIN=0.85 +CORE_GM=1.3e-4 +Y_RES=4.5e6 +LP_HZ=38000 +BUF_GAIN=0.97 +SERVO_GM_HZ=6.0e-6"
params="$base +OFFSET_V=2.0e-3 +NOISE_VHZ=6.0e-8 +C3=5"

# C3 for 0.5 % HD3 at the bench's 5 mV amplitude: 4 * 0.005 / 0.005^2
thd_params="$base +OFFSET_V=2.0e-3 +NOISE_VHZ=6.0e-8 +C3=800"
offset_params="$base +OFFSET_V=-4.0e-3 +NOISE_VHZ=6.0e-8 +C3=5"
missing_params="+LS_GAIN=0.85 +Y_RES=4.5e6 +LP_HZ=38000 +BUF_GAIN=0.97 +SERVO_GM_HZ=6.0e-6 +OFFSET_V=2.0e-3 +NOISE_VHZ=6.0e-8 +C3=5"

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
    for figure in model_gain_db model_thd_pct model_f_hp_hz model_f_lp_hz; do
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
run_case offset bench offset $offset_params
run_case missing-parameter expect_stop CORE_GM $build/tb_boa_channel.vvp +CASE=gain_1k $missing_params
run_case negative-parameter expect_stop Y_RES $build/tb_boa_channel.vvp +CASE=gain_1k +Y_RES=-4.5e6 $params
run_case unit-suffix expect_stop OFFSET_V $build/tb_boa_channel.vvp +CASE=gain_1k +OFFSET_V=2m $params
run_case measure-format measure_format
run_case measure-stops expect_stop CORE_GM $build/measure.vvp +FREQ=1000 +AMPL=1e-3 $missing_params

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
