boa-probe spike train through the electrodes
.include ../top/boa_channel.spice
.include electrode.spice
.include ../tests/cases/spike_train.spice

* supply, bias and reference
vdd VDD 0 {vdd}
vcm VCM 0 {vdd/2}
ibias VDD IBIAS 1u
rvref VCM VREF 10k

* seeded spike train, split over the two electrodes
xspikes TP TN VCM spike_train
xep INP TP boa_electrode
xen INN TN boa_electrode

* channel into the ADC sampling capacitor
xdut VDD 0 INP INN OUT VREF IBIAS boa_channel
cadc OUT 0 2p

.control
set num_threads=1
save v(out) v(vdd) v(tp) v(tn)
op
if abs(v(out) - v(vdd)/2) > 0.3
  echo "operating point failed: OUT is not near mid-supply"
else
  tran 10u 60m 0 10u

  * remove the output's DC level, then compare AC rms values
  meas tran out_mean avg v(out) from=10m to=60m
  let out_ac = v(out) - out_mean
  let in_diff = v(tp) - v(tn)
  meas tran out_rms rms out_ac from=10m to=60m
  meas tran in_rms rms in_diff from=10m to=60m
  let spike_gain_db = db(out_rms / in_rms)
  print spike_gain_db
end
.endc
.end
