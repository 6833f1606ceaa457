boa_cs copy gain from X into Y on real loads
.include ../blocks/boa_bias.spice
.include ../blocks/boa_servo.spice

* supply, bias and reference
vdd VDD 0 {vdd}
vcm VCM 0 {vdd/2}
ibias VDD IBIAS 1u
rvref VCM VREF 10k

* second stage with its real loads: bias lines and both servos
* The X servo holds X at XREF, as in the channel. The Y servo senses Y in
* place of OUT and holds it at VREF, one follower VGS below its level in the
* channel, because the buffer's deep n-well junction is a kit subcircuit that
* signoff calls only in a listed cell.
xbias VDD 0 IBIAS PBT PBL NCAS PCAS ISRV PACT boa_bias
xservo VDD 0 Y VREF X XSENSE XREF TRIM PBL ISRV PACT boa_servo

* first stage's net current into X, with the signal on it
ifold VDD X dc 0.3u ac 10n

* X servo closed at DC only
* The 1 GOhm and 1 nF fixture holds X at XREF for the operating point and
* leaves the actuator still at 1 kHz, so the whole signal current enters MN_L.
rx_dc X XSENSE 1g
cx_ac XSENSE 0 1n

* Y held at AC by a large capacitor, so that the ammeter takes M2's signal current
cy_ac Y YSHORT 10u
vy_amm YSHORT 0 0

* second stage, with an ammeter on X
vx_amm X XC 0
xdut VDD 0 XC Y PBL XREF TRIM boa_cs

.control
set num_threads=1
save i(vx_amm) i(vy_amm) v(x) v(y) v(xref) v(vdd)
op
let y_error_mv = abs(v(y) - v(vdd) / 2) * 1000
let x_v = v(x)
let y_v = v(y)
let x_over_xref_mv = (v(x) - v(xref)) * 1000
let mnl_ua = i(vx_amm) * 1e6

* signal currents at 1 kHz, in the middle of three points
* M2 sinks its signal current from Y, so both currents are taken as magnitudes.
ac lin 3 900 1100
let copy_ac = mag(i(vy_amm)) / mag(i(vx_amm))
let copy = copy_ac[1]

* report, or nothing if the operating point is off
setplot op1
if (y_error_mv lt 100) and (mnl_ua gt 1) and (mnl_ua lt 4) and (abs(x_over_xref_mv) lt 20)
  print y_error_mv x_v y_v x_over_xref_mv mnl_ua
  let copy = ac1.copy
  print copy
else
  echo "operating point failed: Y, X or the MN_L current out of range"
end
.endc
.end
