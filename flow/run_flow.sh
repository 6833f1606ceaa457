#!/bin/sh
# boa_seq through the stock OpenROAD flow
set -u
cd "$(dirname "$0")/.." || exit 1
root=$(pwd)
work=$root/build/flow
spice=$root/build/boa_seq.spice
threads=${FLOW_THREADS:-1}
flow="make -C $FLOW_HOME DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work BOA_ROOT=$root NUM_CORES=$threads"
results=$work/results/sky130hd/boa_seq/base

# start clean, so that no figure comes from an earlier run
rm -rf "$work" "$spice"
mkdir -p "$work" || exit 1

# run the flow
echo "run_flow: stock flow on $threads thread(s), log in build/flow/flow.log"
if ! $flow > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    echo "run_flow: the flow failed"
    exit 1
fi
for file in 6_final.v 6_final.odb 6_final.spef; do
    [ -s "$results/$file" ] || { echo "run_flow: the flow wrote no $file"; exit 1; }
done

# time the routed design, one corner loaded at a time
for corner in slow fast; do
    name=$(echo $corner | tr a-z A-Z)_LIB_FILES
    liberty=$($flow -s print-$name 2>/dev/null | sed -n "s/^$name: *//p")
    [ -f "$liberty" ] || { echo "run_flow: no Liberty for corner $corner ($liberty)"; exit 1; }
    echo "run_flow: timing at $corner, $(basename "$liberty")"
    STA_CORNER=$corner STA_LIBERTY=$liberty STA_RESULTS=$results STA_SDC=$root/flow/constraint.sdc \
        sta -no_init -no_splash -threads 1 -exit flow/sta.tcl > "$work/sta_$corner.log" 2>&1 || {
        tail -n 20 "$work/sta_$corner.log"
        echo "run_flow: timing at $corner failed"
        exit 1
    }
done

# run the reset test on the routed netlist, with the kit's cell models at unit delay
echo "run_flow: reset test on the routed netlist"
verilog=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s tb_seq_reset -o "$work/gate_reset.vvp" \
    "$verilog/primitives.v" "$verilog/sky130_fd_sc_hd.v" "$results/6_final.v" rtl/tb_seq_reset.sv || {
    echo "run_flow: the routed netlist does not compile with the reset test"
    exit 1
}
vvp -n "$work/gate_reset.vvp" > "$work/gate_reset.log" 2>&1 || {
    cat "$work/gate_reset.log"
    echo "run_flow: the reset test on the routed netlist stopped"
    exit 1
}

# write the gate netlist as the kit's standard cells in SPICE
echo "run_flow: gate netlist into build/boa_seq.spice"
library=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
NETLIST_ODB=$results/6_final.odb NETLIST_VERILOG=$work/boa_seq_supplies.v \
    openroad -no_init -no_splash -threads 1 -exit flow/write_netlist.tcl > "$work/netlist.log" 2>&1 || {
    cat "$work/netlist.log"
    echo "run_flow: the gate netlist was not written"
    exit 1
}
python3 flow/cell_stubs.py "$library" --output "$work/cell_stubs.v" || exit 1
yosys -q -l "$work/spice.log" -p "read_verilog -lib $work/cell_stubs.v; read_verilog $work/boa_seq_supplies.v;
    hierarchy -check -top boa_seq; setattr -mod -unset top boa_seq; write_spice $spice" || {
    echo "run_flow: the SPICE netlist was not written"
    exit 1
}

# figures, or none with a non-zero exit
python3 flow/flow_figures.py "$work"
