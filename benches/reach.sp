boa-probe output DC with a second-stage offset
.include ../top/boa_channel.spice
.include electrode.spice

* supply, bias and reference
vdd VDD 0 {vdd}
vcm VCM 0 {vdd/2}
ibias VDD IBIAS 1u
rvref VCM VREF 10k

* inputs at rest through the electrodes
xep INP VCM boa_electrode
xen INN VCM boa_electrode

* second-stage offset, a source in series with the X servo's sense input
* The X servo then holds X at XREF + skew, as a VGS mismatch of skew between
* MN_L and the XREF diode would, and the Y servo's trim must take it out.
.param skew=0
xdut VDD 0 INP INN OUT OUT X XSENSE VREF IBIAS boa_channel_loop
vskew X XSENSE dc {skew}
cadc OUT 0 2p

.control
set num_threads=1
save v(out) v(vdd) v(x) v(xsense) v(xdut.trim) v(xdut.pbl)
op
let out_op = v(out)
let vdd_op = v(vdd)
let trim_over_pbl_v = v(xdut.trim) - v(xdut.pbl)

* distance of the Y servo's output from the nearer rail, where the trim stops correcting
let trim_rail_v = min(vdd_op - v(xdut.trim), v(xdut.trim))

* confirm the operating point with a short transient from it
tran 10u 20m
meas tran out_end avg v(out) from=15m to=20m

* report from the operating point's own plot
setplot op1
let drift_mv = abs(tran1.out_end - out_op) * 1000
if drift_mv > 5
  echo "operating point failed: OUT drifts from it"
else
  let out_offset_mv = (out_op - vdd_op / 2) * 1000
  let out_error_mv = abs(out_offset_mv)
  print out_error_mv out_offset_mv trim_over_pbl_v trim_rail_v drift_mv
end
.endc
.end
