boa-probe model parameters: output swing of the second stage and buffer
.include {header}
.include {netlist}

* supply and bias
* The servo's bias and replica lines are unused here and go to VDD.
vdd VDD 0 {vdd}
vcm VCM 0 {vdd/2}
ibias VDD IBIAS 1u
xbias VDD 0 IBIAS PBT PBL NCAS PCAS VDD VDD boa_bias

* a slow ramp of current into X, in place of the first stage and the actuator:
* from none, where M2 is off and the load lifts Y to VDD, to three times the 2 uA
* that the servo holds there, where M2 pulls Y down
* At 60 uA/s, Y (4.6 MOhm, about 2 us) lags by under 1 mV. A transient stands in for a
* dc sweep, since ngspice's HSPICE mode, which the kit needs, solves each sweep point afresh.
iin 0 X dc 0 pwl(0 0 100m 6u)
xcs VDD 0 X Y PBL XREF VDD boa_cs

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
  tran 20u 100m 0 20u
  let mid = v(vcm)[0]
  let out_rel = v(out) - mid
  * Measures are named apart from the printed figures, which appear only when all hold.
  meas tran top max out_rel
  meas tran bottom min out_rel
  * gain from X current to OUT, against its value at mid-supply, along the ramp
  let gain = -deriv(out_rel)
  meas tran t_mid when out_rel=0
  meas tran gain_mid find gain at=t_mid
  let gain_90 = 0.9 * gain_mid
  let gain_50 = 0.5 * gain_mid
  * the knees: where the gain has fallen to 90 % and 50 %, above and below mid-supply
  * A failed measure keeps its old value, so each starts at zero and the order is checked.
  let high_90 = 0
  let high_50 = 0
  let low_90 = 0
  let low_50 = 0
  meas tran t_high_90 when gain=gain_90 rise=1
  meas tran t_high_50 when gain=gain_50 rise=1
  meas tran t_low_90 when gain=gain_90 fall=last
  meas tran t_low_50 when gain=gain_50 fall=last
  meas tran high_90 find out_rel at=t_high_90
  meas tran high_50 find out_rel at=t_high_50
  meas tran low_90 find out_rel at=t_low_90
  meas tran low_50 find out_rel at=t_low_50
  * The top is where M2 is off and the load holds Y at VDD; the bottom must be
  * flat, within 2 mV over the last 0.5 uA of the ramp.
  meas tran y_top_v find v(y) at=0
  meas tran y_bottom_v find v(y) at=100m
  meas tran out_end find out_rel at=100m
  meas tran out_before find out_rel at=91.667m
  let top_gap = v(vdd)[0] - y_top_v
  let bottom_step = abs(out_end - out_before)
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
    print out_high_v out_low_v knee_high_v knee_high_90_v knee_low_v knee_low_90_v
  end
end
.endc
.end
