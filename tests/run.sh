#!/bin/sh
# Project tests, then the whole sign-off
. tests/run_case.sh

# run the README's first command before any other case builds the layout
run_case first-command make sim

run_case netlist-rule-cases python3 tests/test_check_blocks.py
run_case netlist-rules python3 tests/check_blocks.py blocks/*.spice top/boa_channel.spice
run_case noise-breakdown python3 tests/test_noise_groups.py
run_case sampled-noise python3 tests/test_sampled_noise.py
run_case tone-windows python3 tests/test_tone_windows.py
run_case model-scripts python3 tests/test_model_scripts.py
run_case datasheet-figures python3 tests/test_datasheet_figures.py
run_case model make model-test
run_case flow-figures python3 tests/test_flow_figures.py
run_case array-record python3 tests/test_array_record.py
run_case sequencer make seq-test
run_case generated-inputs sh tests/check_generated.sh
run_case layout make layout
run_case buffer-devices make buf-devices
run_case macro-devices make macro-devices
run_case array-netlist make array-netlist

# every configuration in signoff/, each run whole
configs="signoff/core.toml signoff/boa_ls.toml signoff/boa_fold.toml signoff/boa_cs.toml signoff/boa_servo.toml signoff/boa_buf.toml signoff/boa_bias.toml signoff/boa_mux.toml signoff/boa_drv.toml signoff/channel.toml signoff/macro.toml signoff/array.toml"
run_case configuration sh -c "for config in $configs; do signoff validate \$config || exit 1; done"
for config in $configs; do
    name=$(basename "$config" .toml)
    run_case "signoff-$name" sh -c "signoff run $config > build/signoff_$name.log 2>&1; status=\$?; tail -n 60 build/signoff_$name.log; exit \$status"
done

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
