boa-probe model parameters: the Y servo transconductor alone, over a wide input
.include {header}
.include {netlist}

* supply, bias and reference
* The channel's other bias lines are unused here and float at their diodes.
vdd VDD 0 {vdd}
vcm VCM 0 {vdd/2}
ibias VDD IBIAS 1u
rvref VCM VREF 10k
xbias VDD 0 IBIAS PBT PBL NCAS PCAS ISRV PACT boa_bias

* the Y servo's sense input driven from VREF, X and its reference held at the
* channel's working level of X, and TRIM held at its working level (from the
* stage2 bench)
* The source on TRIM takes the Y servo's whole output current: positive when
* it sources current into TRIM, negative when it sinks.
vsense SENSE VREF dc 0 ac 1
vx X 0 {xv}
vxref XREF 0 {xv}
xservo VDD 0 SENSE VREF X X XREF TRIM PBL ISRV PACT boa_servo
vtrim TRIM 0 {trimv}

.control
set num_threads=1
save v(sense) v(vref) i(vtrim)
op
let i_op = i(vtrim)
if abs(i_op) > 100p
  echo "operating point failed: the servo's output current at balance is not picoamps"
else
  * transconductance at balance, from a small signal on the sense input
  ac lin 1 1 1
  let gm_ac = abs(i(vtrim) / v(sense))
  * OUT from 0.5 V below VREF to 0.5 V above it, in 25 mV steps
  * (ngspice's HSPICE mode, which the kit needs, solves each point of a dc sweep afresh, so few)
  dc vsense -0.5 0.5 25m
  let iout = i(vtrim)
  let gm_ac = ac1.gm_ac
  * Measures are named apart from the printed figures, which appear only when all hold.
  meas dc i_high max iout
  meas dc i_low min iout
  * both ends must be flat, within 2 % of the largest current over the last 50 mV
  let npts = length(iout)
  let low_step = abs(iout[2] - iout[0]) / i_high
  let high_step = abs(iout[npts - 1] - iout[npts - 3]) / abs(i_low)
  let flat = (low_step lt 0.02) and (high_step lt 0.02)
  let found = (gm_ac gt 0) and (i_high gt 0) and (i_low lt 0)
  if flat = 0
    echo "servo: the output current is still rising at the ends of the sweep"
  end
  if found = 0
    echo "servo: the output current does not change sign over the sweep"
  end
  if flat and found
    let servo_i_source_a = i_high
    let servo_i_sink_a = -i_low
    let servo_gm_s = gm_ac
    print servo_i_source_a servo_i_sink_a servo_gm_s
  end
end
.endc
.end
