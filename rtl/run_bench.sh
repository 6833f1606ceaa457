#!/bin/sh
# Sequencer benches in Icarus
cd "$(dirname "$0")/.." || exit 1

# Under signoff each run has its own folder, so that the fault's copy and the clean
# tree never share a build.
build=${SIGNOFF_DIR:-build/rtl}
mkdir -p "$build" || exit 1

# pick the bench
bench=$1
case "$bench" in
    reset)
        top=tb_seq_reset
        sources="rtl/boa_seq.sv rtl/tb_seq_reset.sv"
        arguments=""
        ;;
    array)
        top=tb_seq_array
        sources="rtl/boa_seq.sv model/boa_channel.sv model/mux_model.sv model/array_model.sv rtl/tb_seq_array.sv"
        arguments=$(python3 -c "import sys; sys.path.insert(0, 'model'); import params; print(' '.join(params.plusargs(params.parse('model/params_tt.txt'))))") || {
            echo "run_bench: cannot read model/params_tt.txt"
            exit 1
        }
        ;;
    *)
        echo "usage: run_bench.sh reset|array"
        exit 2
        ;;
esac

# compile
echo "run_bench: compiling $top"
iverilog -g2012 -Wall -s $top -o "$build/$top.vvp" $sources || exit 1

# run, and require the bench's count as its last line
echo "run_bench: running $top"
vvp -n "$build/$top.vvp" $arguments > "$build/$top.log" 2>&1
status=$?
cat "$build/$top.log"
if [ $status -ne 0 ]; then
    echo "run_bench: $top stopped with status $status"
    exit 1
fi
tail -n 1 "$build/$top.log" | grep -qE '^failures = [0-9]+$' || {
    echo "run_bench: $top ended without its failure count"
    exit 1
}
