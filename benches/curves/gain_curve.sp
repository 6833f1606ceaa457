boa-probe gain curve, 1 Hz to 1 MHz
.include ../../top/boa_channel.spice
.include ../electrode.spice

* supply, bias and reference
vdd VDD 0 {vdd}
vcm VCM 0 {vdd/2}
ibias VDD IBIAS 1u
rvref VCM VREF 10k

* differential source through the electrodes
vsp TP VCM dc 0 ac 0.5
vsn TN VCM dc 0 ac 0.5 180
xep INP TP boa_electrode
xen INN TN boa_electrode

* channel into the ADC sampling capacitor
xdut VDD 0 INP INN OUT VREF IBIAS boa_channel
cadc OUT 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(tp) v(tn) v(vdd)
op
if abs(v(out) - v(vdd)/2) > 0.3
  echo "operating point failed: OUT is not near mid-supply"
else
  ac dec 40 1 1meg
  let gain_db = db(v(out) / (v(tp) - v(tn)))
  let phase_deg = 180 / pi * cph(v(out) / (v(tp) - v(tn)))

  * write the curve into the run folder
  wrdata gain_curve.txt gain_db phase_deg

  * preset the measure, because a failed meas leaves its vector as it was
  let gain_1k_db = -1000
  meas ac gain_1k_db find gain_db at=1k
  let gain_3db = gain_1k_db - 3
  meas ac f_high_hz when gain_db=gain_3db fall=1
end
.endc
.end
