boa-probe servo loop phase margins
.include ../top/boa_channel.spice
.include electrode.spice

* supply, bias and reference
vdd VDD 0 {vdd}
vcm VCM 0 {vdd/2}
ibias VDD IBIAS 1u
rvref VCM VREF 10k

* inputs at rest through the electrodes
xep INP VCM boa_electrode
xen INN VCM boa_electrode

* each loop broken at its servo's sense input by a series test source
* Both sense inputs are gates, so the breaks leave the loops' loads in place.
* The AC source of the other loop is zero, so that loop stays closed.
.param xloop=1
xdut VDD 0 INP INN OUT SENSE X XSENSE VREF IBIAS boa_channel_loop
vprobe_y SENSE OUT dc 0 ac {1 - xloop}
vprobe_x XSENSE X dc 0 ac {xloop}
cadc OUT 0 2p

.control
set num_threads=1
save v(out) v(sense) v(x) v(xsense) v(vdd)
op
if abs(v(out) - v(vdd)/2) > 0.3
  echo "operating point failed: OUT is not near mid-supply"
else
  * X servo, which sets the high-pass corner
  ac dec 40 0.1 100k
  let loop_gain = -v(x) / v(xsense)
  let loop_db = db(loop_gain)
  let loop_phase = 180 * cph(loop_gain) / pi
  meas ac x_crossover_hz when loop_db=0 fall=1
  meas ac x_phase_at_crossover find loop_phase when loop_db=0 fall=1
  let x_margin_deg = 180 + x_phase_at_crossover

  * fold each margin into -180 to 180 deg, since cph counts whole turns
  while x_margin_deg > 180
    let x_margin_deg = x_margin_deg - 360
  end
  while x_margin_deg <= -180
    let x_margin_deg = x_margin_deg + 360
  end

  * Y servo, which trims the output level
  alterparam xloop=0
  reset
  ac dec 40 0.01 100k
  let loop_gain = -v(out) / v(sense)
  let loop_db = db(loop_gain)
  let loop_phase = 180 * cph(loop_gain) / pi
  meas ac y_crossover_hz when loop_db=0 fall=1
  meas ac y_phase_at_crossover find loop_phase when loop_db=0 fall=1
  let y_margin_deg = 180 + y_phase_at_crossover
  while y_margin_deg > 180
    let y_margin_deg = y_margin_deg - 360
  end
  while y_margin_deg <= -180
    let y_margin_deg = y_margin_deg + 360
  end

  * report the smaller margin as the loop's
  let x_margin_deg = ac1.x_margin_deg
  let x_crossover_hz = ac1.x_crossover_hz
  let phase_margin_deg = min(x_margin_deg, y_margin_deg)
  print x_crossover_hz x_margin_deg y_crossover_hz y_margin_deg phase_margin_deg
end
.endc
.end
