boa-probe harmonic distortion for a 500 uVpp 1 kHz tone
.include ../top/boa_channel.spice
.include electrode.spice

* supply, bias and reference
vdd VDD 0 {vdd}
vcm VCM 0 {vdd/2}
ibias VDD IBIAS 1u
rvref VCM VREF 10k

* 250 uV differential amplitude at 1 kHz, split over the two electrodes
* The amplitude of each side (amp) can be swept for the datasheet's THD curve,
* and a DC offset between the electrodes (offset) moves the actuator along its range.
.param amp=125u freq=1k offset=0
.csparam period={1/freq}
vsp TP VCM dc 0 sin({offset/2} {amp} {freq})
vsn TN VCM dc 0 sin({-offset/2} {-amp} {freq})
xep INP TP boa_electrode
xen INN TN boa_electrode

* channel into the ADC sampling capacitor
xdut VDD 0 INP INN OUT VREF IBIAS boa_channel
cadc OUT 0 2p

.control
set num_threads=1
set fourgridsize=2000
save v(out) v(vdd) v(xdut.y) v(xdut.x) v(xdut.xref)
op
let vdd_op = v(vdd)
let y_op = v(xdut.y)
let load_vsd = vdd_op - y_op
if abs(v(out) - v(vdd)/2) > 0.3
  echo "operating point failed: OUT is not near mid-supply"
else
  * settle 20 periods, then take the last period
  let tstep = period / 500
  let tstop = 20 * period
  let tlast = 19 * period
  let fundamental = 1 / period
  set tstep = $&tstep tstop = $&tstop tlast = $&tlast fundamental = $&fundamental
  tran $tstep $tstop 0 $tstep
  fourier $fundamental v(out)
  let thd_pct = thd11
  let hd2_pct = 100 * fourier11[1][2] / fourier11[1][1]
  let hd3_pct = 100 * fourier11[1][3] / fourier11[1][1]
  * phases of the first three harmonics in degrees, sine reference, for the model's fit
  let h1_phase_deg = fourier11[2][1]
  let h2_phase_deg = fourier11[2][2]
  let h3_phase_deg = fourier11[2][3]
  meas tran out_pp pp v(out) from=$tlast to=$tstop

  * swing at the X servo's input, which the plain pair must take linearly
  let x_error = v(xdut.x) - v(xdut.xref)
  meas tran x_servo_in_pp pp x_error from=$tlast to=$tstop
  let load_vsd = op1.load_vsd
  print thd_pct hd2_pct hd3_pct h1_phase_deg h2_phase_deg h3_phase_deg out_pp x_servo_in_pp load_vsd
end
.endc
.end
