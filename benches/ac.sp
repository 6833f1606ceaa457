boa-probe midband gain and passband
.include ../top/boa_channel.spice
.include electrode.spice

* supply, bias and reference
vdd VDD 0 {vdd}
vcm VCM 0 {vdd/2}
ibias VDD IBIAS 1u
rvref VCM VREF 10k

* differential source through the electrodes
* A DC input offset (offset, 0 by default) pushes the servo's actuator along its range.
.param offset=0
vsp TP VCM dc {offset/2} ac 0.5
vsn TN VCM dc {-offset/2} ac 0.5 180
xep INP TP boa_electrode
xen INN TN boa_electrode

* channel into the ADC sampling capacitor
xdut VDD 0 INP INN OUT VREF IBIAS boa_channel
cadc OUT 0 2p

.control
set num_threads=1
save v(out) v(tp) v(tn) v(vdd)
op

* skip every figure if the operating point is off
if abs(v(out) - v(vdd)/2) > 0.3
  echo "operating point failed: OUT is not near mid-supply"
else
  ac dec 40 10 1meg
  let gain = db(v(out) / (v(tp) - v(tn)))
  meas ac gain_1k_db find gain at=1k
  meas ac gain_min_db min gain from=300 to=7.9k
  meas ac gain_max_db max gain from=300 to=7.9k

  * take the band's ends too, which fall between the sweep's points
  meas ac gain_300_db find gain at=300
  meas ac gain_7k9_db find gain at=7.9k
  let gain_low_db = min(gain_min_db, min(gain_300_db, gain_7k9_db))
  let gain_high_db = max(gain_max_db, max(gain_300_db, gain_7k9_db))
  let passband_dev_db = max(gain_1k_db - gain_low_db, gain_high_db - gain_1k_db)
  print passband_dev_db
  let gain_3db = gain_1k_db - 3
  meas ac f_low_hz when gain=gain_3db rise=1
  meas ac f_high_hz when gain=gain_3db fall=1
end
.endc
.end
