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
* The servos hold the DC levels of X and OUT, as in the channel, and the AC
* current stands in for the first stage's output. Each servo's sense input has
* its own probe source, so that each loop can be broken in turn.
.param xloop=0 yloop=0
iin 0 XS dc 0 ac {1n * (1 - xloop) * (1 - yloop)}
vcs XS XCS 0
vact XS XACT 0
vprobe_x XSENSE XS dc 0 ac {xloop}
vprobe_y SENSE OUT dc 0 ac {yloop}
xcs VDD 0 XCS Y PBL XREF TRIM boa_cs
xservo VDD 0 SENSE VREF XACT XSENSE XREF TRIM PBL ISRV PACT boa_servo

* buffer into the ADC sampling capacitor
xbuf VDD 0 Y OUT IBIAS boa_buf
cadc OUT 0 2p

* the channel's estimated wire loads between blocks
cw_x XS 0 30f
cw_y Y 0 20f
cw_out OUT 0 50f

.control
set num_threads=1
save v(out) v(vcm) v(y) v(xs) v(xsense) v(sense) v(trim) i(vcs) i(vact)
op
let out_offset_v = v(out) - v(vcm)
let x_v = v(xs)
let y_v = v(y)
let trim_v = v(trim)
if abs(out_offset_v) > 0.3
  echo "operating point failed: OUT is not near mid-supply"
else
  * second stage and buffer, with a test current into X
  ac dec 40 1 1meg
  let zy = abs(v(y) / i(vcs))
  let abuf = abs(v(out) / v(y))
  meas ac y_res_ohm find zy at=1k
  meas ac buf_gain find abuf at=1k
  let zy_3db = y_res_ohm / sqrt(2)
  meas ac y_pole_hz when zy=zy_3db fall=last

  * X servo's loop broken at its sense input, with the Y servo's loop closed
  alterparam xloop=1
  reset
  ac dec 40 1 100k
  let x_loop_db = db(-v(xs) / v(xsense))
  meas ac x_servo_hz when x_loop_db=0 fall=1

  * Y servo's loop broken at its sense input, with the X servo's loop closed
  alterparam xloop=0
  alterparam yloop=1
  reset
  ac dec 40 0.1 10k
  let y_loop_db = db(-v(out) / v(sense))
  meas ac y_servo_hz when y_loop_db=0 fall=1

  * report from the operating point's plot
  setplot op1
  let y_res_ohm = ac1.y_res_ohm
  let buf_gain = ac1.buf_gain
  let y_pole_hz = ac1.y_pole_hz
  let x_servo_hz = ac2.x_servo_hz
  let y_servo_hz = ac3.y_servo_hz
  print out_offset_v x_v y_v trim_v y_res_ohm buf_gain y_pole_hz x_servo_hz y_servo_hz
end
.endc
.end
