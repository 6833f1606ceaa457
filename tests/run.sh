#!/bin/sh
# Project tests, then the whole sign-off
passed=0
failed=0

# run one test and count it
run_test() {
    name=$1
    shift
    echo "== $name"
    if "$@"; then
        passed=$((passed + 1))
        echo "== $name: passed"
    else
        failed=$((failed + 1))
        echo "== $name: FAILED"
    fi
}

run_test netlist-rule-cases python3 tests/test_check_blocks.py
run_test netlist-rules python3 tests/check_blocks.py blocks/*.spice top/boa_channel.spice
run_test noise-breakdown python3 tests/test_noise_groups.py
run_test model-scripts python3 tests/test_model_scripts.py
run_test datasheet-figures python3 tests/test_datasheet_figures.py
run_test model make model-test
run_test generated-inputs sh tests/check_generated.sh
run_test layout make layout
run_test configuration sh -c 'signoff validate signoff/channel.toml && signoff validate signoff/core.toml'
run_test signoff-core sh -c 'signoff run signoff/core.toml > build/signoff_core.log 2>&1; status=$?; tail -n 30 build/signoff_core.log; exit $status'
run_test signoff-channel sh -c 'signoff run signoff/channel.toml > build/signoff.log 2>&1; status=$?; tail -n 60 build/signoff.log; exit $status'

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
