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
  dc iin 0 8u 10n
  let mid = v(vcm)[0]
  let out_rel = v(out) - mid
  meas dc out_high_v max out_rel
  meas dc out_low_v min out_rel
  * The top is where M2 is off and the load holds Y at VDD; the bottom must be
  * flat, within 2 mV over the last 0.5 uA of the sweep.
  let npts = length(out_rel)
  let y_top_v = v(y)[0]
  let y_bottom_v = v(y)[npts - 1]
  let top_gap = v(vdd)[0] - y_top_v
  let bottom_step = abs(out_rel[npts - 1] - out_rel[npts - 51])
  if top_gap > 10m | bottom_step > 2m
    echo "swing: OUT does not reach a flat end of its range"
  else
    print out_high_v out_low_v y_top_v y_bottom_v
  end
end
.endc
.end
