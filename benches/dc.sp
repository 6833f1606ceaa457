boa-probe output DC level
.include ../top/boa_channel.spice
.include electrode.spice

* supply, bias and reference
vdd VDD 0 {vdd}
vcm VCM 0 {vdd/2}
ibias VDD IBIAS 1u
rvref VCM VREF 10k

* inputs at rest through the electrodes
* A DC offset between the electrodes (offset, 0 by default) moves the actuator along its range.
.param offset=0
vsp TP VCM dc {offset/2}
vsn TN VCM dc {-offset/2}
xep INP TP boa_electrode
xen INN TN boa_electrode

* second-stage offset (skew, 0 by default) in series with the X servo's sense input
* The X servo then holds X at XREF + skew, as a VGS mismatch of skew between
* MN_L and the XREF diode would, and the Y servo's trim must take it out.
.param skew=0
vskew X XSENSE dc {skew}

* channel into the ADC sampling capacitor
xdut VDD 0 INP INN OUT OUT X XSENSE VREF IBIAS boa_channel_loop
cadc OUT 0 2p

.control
set num_threads=1
save v(out) v(vdd) v(x) v(xdut.y) v(xdut.outa) v(xdut.xcore.oa1_t) v(xdut.xcore.ob1_t) v(xdut.xservo.gate) v(xdut.trim) v(xdut.pbl)
op
let out_op = v(out)
let vdd_op = v(vdd)
let x_v = v(x)
let y_v = v(xdut.y)
let outa_v = v(xdut.outa)
let qa_v = v(xdut.xcore.oa1_t)
let qb_v = v(xdut.xcore.ob1_t)
let actuator_gate_v = v(xdut.xservo.gate)
let trim_over_pbl_v = v(xdut.trim) - v(xdut.pbl)

* distance of the Y servo's output from the nearer rail, where the trim stops correcting
let trim_rail_v = min(vdd_op - v(xdut.trim), v(xdut.trim))
let cascode_a_vds = outa_v - qa_v
let cascode_b_vds = x_v - qb_v
let load_vsd = vdd_op - y_v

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
  print out_error_mv out_offset_mv x_v y_v outa_v cascode_a_vds cascode_b_vds load_vsd actuator_gate_v trim_over_pbl_v trim_rail_v drift_mv
end
.endc
.end
