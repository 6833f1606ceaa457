#!/bin/sh
# Generated test inputs match their generator
set -e
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

echo "check_generated: spike train"
python3 tests/cases/spike_train.py "$scratch/spike_train.spice"
cmp tests/cases/spike_train.spice "$scratch/spike_train.spice"
echo "check_generated: spike train matches"
