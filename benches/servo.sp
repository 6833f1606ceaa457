boa-probe servo transconductors alone
.include ../top/boa_channel.spice

* supply, bias and reference
vdd VDD 0 {vdd}
vcm VCM 0 {vdd/2}
ibias VDD IBIAS 1u
rvref VCM VREF 10k

* servo with its real loads: bias lines, second stage with X reference and trim, buffer
xbias VDD 0 IBIAS PBT PBL NCAS PCAS ISRV PACT boa_bias
xcs VDD 0 X Y PBL XREF TRIM boa_cs
xservo VDD 0 SENSE VREF X XSENSE XREF TRIM PBL ISRV PACT boa_servo
xbuf VDD 0 Y OUT IBIAS boa_buf
cadc OUT 0 2p

* first-stage current into X, about the fold's 2 uA at rest
ifold VDD X 0.3u

* each sense input closed to its node at DC and driven at 1 kHz
* The 1 GOhm and 1 nF fixture keeps both loops closed for the operating point
* and leaves each transconductor open to the drive at 1 kHz.
.param xamp=0 yamp=0
rx_dc X XSENSE 1g
cx_ac XDRIVE XSENSE 1n
vx XDRIVE 0 dc 0 sin(0 {xamp} 1k)
ry_dc OUT SENSE 1g
cy_ac YDRIVE SENSE 1n
vy YDRIVE 0 dc 0 sin(0 {yamp} 1k)

.control
set num_threads=1
set fourgridsize=1000
save v(xservo.gate) v(trim) v(out) v(vdd)
op
if abs(v(out) - v(vdd)/2) > 0.3
  echo "operating point failed: OUT is not near mid-supply"
else
  * each output current as the slope of its integrator's voltage, at five
  * amplitudes on one input at a time
  * The n-th fourier command writes fourierN1 and thdN1.
  let amplitudes = vector(5)
  let amplitudes[0] = 1m
  let amplitudes[1] = 10m
  let amplitudes[2] = 50m
  let amplitudes[3] = 125m
  let amplitudes[4] = 250m
  let gm = vector(10)
  let thd = vector(10)
  let step = 0
  while step < 10
    let amplitude = amplitudes[step % 5]
    let run = step + 1
    set index = $&step amplitude = $&amplitude run = $&run
    if step < 5
      alterparam xamp = $amplitude
      alterparam yamp = 0
      reset
      tran 1u 10m 0 1u
      let current = deriv(v(xservo.gate))
    else
      alterparam xamp = 0
      alterparam yamp = $amplitude
      reset
      tran 1u 10m 0 1u
      let current = deriv(v(trim))
    end
    fourier 1k current
    let op1.gm[$index] = fourier{$run}1[1][1] / $amplitude
    let op1.thd[$index] = thd{$run}1
    setplot op1
    destroy tran1
    let step = step + 1
  end

  * Gm at each amplitude against the 1 mV one, and the output current's THD
  let x_gm_rel_10m = gm[1] / gm[0]
  let x_gm_rel_125m = gm[3] / gm[0]
  let x_thd_1m_pct = thd[0]
  let x_thd_10m_pct = thd[1]
  let y_gm_rel_125m = gm[8] / gm[5]
  let y_gm_rel_250m = gm[9] / gm[5]
  let y_thd_125m_pct = thd[8]
  let y_thd_250m_pct = thd[9]
  print x_gm_rel_10m x_gm_rel_125m x_thd_1m_pct x_thd_10m_pct
  print y_gm_rel_125m y_gm_rel_250m y_thd_125m_pct y_thd_250m_pct
end
.endc
.end
