boa-probe model parameters: output swing of the second stage and buffer
.include {header}
.include {netlist}

* supply and bias
* The servo's bias and replica lines are unused here and go to VDD.
vdd VDD 0 {vdd}
vcm VCM 0 {vdd/2}
ibias VDD IBIAS 1u
xbias VDD 0 IBIAS PBT PBL NCAS PCAS VDD VDD boa_bias

* a DC current into X, in place of the first stage and the actuator
* From none, where M2 is off and the load lifts Y to VDD, to four times
* the 2 uA that the servo holds there, where M2 pulls Y down.
iin 0 X dc 0
xcs VDD 0 X Y PBL boa_cs

* buffer into the ADC sampling capacitor
xbuf VDD 0 Y OUT IBIAS boa_buf
cadc OUT 0 2p

* the channel's estimated wire loads between blocks
cw_x X 0 30f
cw_y Y 0 20f
cw_out OUT 0 50f

.control
set num_threads=1
save v(out) v(vcm) v(y) v(vdd)
op
let mid = v(vcm)
if v(out) < mid
  echo "operating point failed: OUT is not at its top with no current into X"
else
  dc iin 0 6u 1n
  let mid = v(vcm)[0]
  let out_rel = v(out) - mid
  * Measures are named apart from the printed figures, which appear only when all hold.
  meas dc top max out_rel
  meas dc bottom min out_rel
  * gain from X current to OUT, against its value at mid-supply
  let gain = -deriv(out_rel)
  meas dc i_mid when out_rel=0
  meas dc gain_mid find gain at=i_mid
  let gain_90 = 0.9 * gain_mid
  let gain_50 = 0.5 * gain_mid
  * the knees: where the gain has fallen to 90 % and 50 %, above and below mid-supply
  * A failed measure keeps its old value, so each starts at zero and the order is checked.
  let high_90 = 0
  let high_50 = 0
  let low_90 = 0
  let low_50 = 0
  meas dc i_high_90 when gain=gain_90 rise=1
  meas dc i_high_50 when gain=gain_50 rise=1
  meas dc i_low_90 when gain=gain_90 fall=last
  meas dc i_low_50 when gain=gain_50 fall=last
  meas dc high_90 find out_rel at=i_high_90
  meas dc high_50 find out_rel at=i_high_50
  meas dc low_90 find out_rel at=i_low_90
  meas dc low_50 find out_rel at=i_low_50
  * The top is where M2 is off and the load holds Y at VDD; the bottom must be
  * flat, within 2 mV over the last 0.5 uA of the sweep.
  let npts = length(out_rel)
  let y_top_v = v(y)[0]
  let y_bottom_v = v(y)[npts - 1]
  let top_gap = v(vdd)[0] - y_top_v
  let bottom_step = abs(out_rel[npts - 1] - out_rel[npts - 501])
  let ordered = (bottom lt low_50) and (low_50 lt low_90) and (low_90 lt 0)
  let ordered = ordered and (0 lt high_90) and (high_90 lt high_50) and (high_50 lt top)
  let flat = (top_gap lt 10m) and (bottom_step lt 2m)
  if flat = 0
    echo "swing: OUT does not reach a flat end of its range"
  end
  if ordered = 0
    echo "swing: the knees are not found in order between the ends"
  end
  if flat and ordered
    let out_high_v = top
    let out_low_v = bottom
    let knee_high_v = high_50
    let knee_high_90_v = high_90
    let knee_low_v = low_50
    let knee_low_90_v = low_90
    print out_high_v out_low_v knee_high_v knee_high_90_v knee_low_v knee_low_90_v y_top_v y_bottom_v
  end
end
.endc
.end
