boa-probe spike train on a field potential, through the electrodes
.include ../top/boa_channel.spice
.include electrode.spice
.include ../tests/cases/spike_train.spice

* supply, bias and reference
vdd VDD 0 {vdd}
vcm VCM 0 {vdd/2}
ibias VDD IBIAS 1u
rvref VCM VREF 10k

* seeded spike train, split over the two electrodes, one spike a slot
* The second run sets spikes to 0, so that the difference of the two runs is
* the spikes' response alone, at the field potential's phase in each slot.
.param spikes=1
xspikes SP SN VCM spike_train scale={spikes}

* field potential and electrode offset in series with the spikes
* Each side carries field_amp, so 250 uV makes 1 mVpp differential.
.param field_amp=250u field_freq=20 offset=5m
vfp TP SP sin({offset/2} {field_amp} {field_freq})
vfn TN SN sin({-offset/2} {-field_amp} {field_freq})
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
  * run with the spikes, then without, each onto one time grid
  let tstop = spike_slot_start + spike_slots * spike_slot_length
  set tstop = $&tstop
  tran 10u $tstop 0 10u
  linearize v(out) v(tp) v(tn)
  set with_spikes = $curplot
  alterparam spikes=0
  reset
  tran 10u $tstop 0 10u
  linearize v(out) v(tp) v(tn)
  set without_spikes = $curplot

  * field potential's swing at OUT over the slots
  let from = spike_slot_start
  let field_out_pp = -1
  meas tran field_out_pp pp v(out) from=$&from to=$tstop
  if field_out_pp > 0
    print field_out_pp
  end

  * subtract the runs
  setplot $with_spikes
  let spike_out = v(out) - {$without_spikes}.v(out)
  let spike_in = v(tp) - v(tn) - ({$without_spikes}.v(tp) - {$without_spikes}.v(tn))

  * one gain a slot, from the spike's rms value in and out
  let gain_low = 1e3
  let gain_high = -1e3
  let slot = 0
  while slot < spike_slots
    let from = spike_slot_start + slot * spike_slot_length
    let to = from + spike_slot_length
    let in_rms = -1
    let out_rms = -1
    meas tran in_rms rms spike_in from=$&from to=$&to
    meas tran out_rms rms spike_out from=$&from to=$&to
    if in_rms > 0 & out_rms > 0
      let spike_gain_db = db(out_rms / in_rms)
      print spike_gain_db
      let gain_low = min(gain_low, spike_gain_db)
      let gain_high = max(gain_high, spike_gain_db)
    else
      echo "measure failed: no spike in or out in slot $&slot"
    end
    let slot = slot + 1
  end

  * whole period and spread over the slots
  let from = spike_slot_start
  let in_rms = -1
  let out_rms = -1
  meas tran in_rms rms spike_in from=$&from to=$tstop
  meas tran out_rms rms spike_out from=$&from to=$tstop
  if in_rms > 0 & out_rms > 0 & gain_high >= gain_low
    let spike_gain_period_db = db(out_rms / in_rms)
    let spike_gain_spread_db = gain_high - gain_low
    print spike_gain_period_db spike_gain_spread_db
  end
end
.endc
.end
