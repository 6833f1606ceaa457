boa-probe model parameters: second stage, buffer and servo
.include {header}
.include {netlist}

* supply, bias and reference
vdd VDD 0 {vdd}
vcm VCM 0 {vdd/2}
ibias VDD IBIAS 1u
rvref VCM VREF 10k
xbias VDD 0 IBIAS PBT PBL NCAS PCAS ISRV PACT boa_bias

* test current into X, ammeters on the second stage and on the actuator
* The servo holds the DC level of X, as in the channel, and the AC current
* stands in for the first stage's output.
iin 0 XS dc 0 ac 1n
vcs XS XCS 0
vact XS XACT 0
xcs VDD 0 XCS Y PBL boa_cs
xservo VDD 0 OUT VREF XACT ISRV PACT boa_servo

* buffer into the ADC sampling capacitor
xbuf VDD 0 Y OUT IBIAS boa_buf
cadc OUT 0 2p

* the channel's estimated wire loads between blocks
cw_x XS 0 30f
cw_y Y 0 20f
cw_out OUT 0 50f

.control
set num_threads=1
save v(out) v(vcm) v(y) v(xs) v(xservo.gate) i(vcs) i(vact)
op
let out_offset_v = v(out) - v(vcm)
let x_v = v(xs)
let y_v = v(y)
let gate_v = v(xservo.gate)
if abs(out_offset_v) > 0.3
  echo "operating point failed: OUT is not near mid-supply"
else
  ac dec 40 1 1meg
  let zy = abs(v(y) / i(vcs))
  let abuf = abs(v(out) / v(y))
  let gservo = abs(i(vact) / v(out)) * frequency
  meas ac y_res_ohm find zy at=1k
  meas ac buf_gain find abuf at=1k
  meas ac servo_gm_hz find gservo at=10
  let zy_3db = y_res_ohm / sqrt(2)
  meas ac y_pole_hz when zy=zy_3db fall=last
  let out_offset_v = op1.out_offset_v
  let x_v = op1.x_v
  let y_v = op1.y_v
  let gate_v = op1.gate_v
  print out_offset_v x_v y_v gate_v y_res_ohm buf_gain servo_gm_hz y_pole_hz
end
.endc
.end
