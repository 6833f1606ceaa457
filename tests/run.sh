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
run_test generated-inputs sh tests/check_generated.sh
run_test configuration signoff validate signoff/channel.toml
run_test signoff sh -c 'signoff run signoff/channel.toml > build/signoff.log 2>&1; status=$?; tail -n 60 build/signoff.log; exit $status'

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
