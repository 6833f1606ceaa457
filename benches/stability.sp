boa-probe servo loop phase margin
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

* loop broken at the servo's sense input by a series test source
* The sense input is a gate, so the break leaves the loop's loads in place.
xdut VDD 0 INP INN OUT SENSE VREF IBIAS boa_channel_loop
vprobe SENSE OUT dc 0 ac 1
cadc OUT 0 2p

.control
set num_threads=1
save v(out) v(sense) v(vdd)
op
if abs(v(out) - v(vdd)/2) > 0.3
  echo "operating point failed: OUT is not near mid-supply"
else
  ac dec 40 0.1 100k
  * loop gain around the servo, returned at OUT
  let loop_gain = -v(out) / v(sense)
  let loop_db = db(loop_gain)
  let loop_phase = 180 * cph(loop_gain) / pi
  meas ac crossover_hz when loop_db=0 fall=1
  meas ac phase_at_crossover find loop_phase when loop_db=0 fall=1
  let phase_margin_deg = 180 + phase_at_crossover
  print crossover_hz phase_margin_deg
end
.endc
.end
