boa_servo integrator capacitances on real loads
.include ../blocks/boa_bias.spice
.include ../blocks/boa_cs.spice

* supply, bias and reference
vdd VDD 0 {vdd}
vcm VCM 0 {vdd/2}
ibias VDD IBIAS 1u
rvref VCM VREF 10k

* servo with its real loads: bias lines and the second stage with its X reference and trim
* The Y servo senses Y in place of OUT and holds it at VREF, one follower VGS
* below its level in the channel, because the buffer's deep n-well junction is
* a kit subcircuit that signoff calls only in a listed cell.
xbias VDD 0 IBIAS PBT PBL NCAS PCAS ISRV PACT boa_bias
xcs VDD 0 X Y PBL XREF TRIM boa_cs
xdut VDD 0 YSENSE VREF X XSENSE XREF TRIM PBL ISRV PACT boa_servo

* first stage's net current into X
ifold VDD X 0.3u

* each servo closed at DC only and driven at its sense input
* The 1 GOhm and 1 nF fixtures hold X at XREF and Y at VREF for the operating
* point and leave each transconductor open to its drive at 1 kHz.
.param xac=1 yac=0
rx_dc X XSENSE 1g
cx_ac XDRIVE XSENSE 1n
vx XDRIVE 0 dc 0 ac {xac}
ry_dc Y YSENSE 1g
cy_ac YDRIVE YSENSE 1n
vy YDRIVE 0 dc 0 ac {yac}

* bottom plates held at AC ground by 1 mF, with ammeters
* Each integrator's signal current then leaves through its bottom plate's
* ammeter, and its capacitance is that current over the top plate's voltage.
cpact_ac PACT PACTS 1m
vpact_ac PACTS 0 0
cpbl_ac PBL PBLS 1m
vpbl_ac PBLS 0 0

* Y held at AC ground by 1 mF as well
* Otherwise Y swings with the trim and the loads' gate-drain capacitance adds
* its current to the TRIM integrator's.
cy_hold Y YHOLD 1m
vy_hold YHOLD 0 0

.control
set num_threads=1
save v(xdut.gate) v(trim) v(x) v(xref) v(y) v(vdd) i(vpact_ac) i(vpbl_ac)
op
let y_error_mv = abs(v(y) - v(vdd) / 2) * 1000
let x_over_xref_mv = (v(x) - v(xref)) * 1000
let gate_v = v(xdut.gate)
let gate_below_vdd_v = v(vdd) - v(xdut.gate)

* gate integrator at 1 kHz, driven from the X servo, in the middle of three points
ac lin 3 900 1100
let c_ac = mag(i(vpact_ac)) / (2 * pi * frequency * mag(v(xdut.gate)))
let gate_pf = c_ac[1] * 1e12

* TRIM integrator, driven from the Y servo
alterparam xac = 0
alterparam yac = 1
reset
ac lin 3 900 1100
let c_ac = mag(i(vpbl_ac)) / (2 * pi * frequency * mag(v(trim)))
let trim_pf = c_ac[1] * 1e12

* report, or nothing if the operating point is off
setplot op1
if (y_error_mv lt 100) and (abs(x_over_xref_mv) lt 20) and (gate_below_vdd_v gt 0.2)
  let gate_pf = ac1.gate_pf
  let trim_pf = ac2.trim_pf
  let integrator_ratio = gate_pf / trim_pf
  print y_error_mv x_over_xref_mv gate_v gate_pf trim_pf integrator_ratio
else
  echo "operating point failed: Y, X or the actuator gate out of range"
end
.endc
.end
