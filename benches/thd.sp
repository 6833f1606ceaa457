boa-probe harmonic distortion for a 500 uVpp 1 kHz tone
.include ../top/boa_channel.spice
.include electrode.spice

* supply, bias and reference
vdd VDD 0 {vdd}
vcm VCM 0 {vdd/2}
ibias VDD IBIAS 1u
rvref VCM VREF 10k

* 250 uV differential amplitude, split over the two electrodes
* The amplitude of each side (amp) can be swept for the datasheet's THD curve.
.param amp=125u
vsp TP VCM dc 0 sin(0 {amp} 1k)
vsn TN VCM dc 0 sin(0 {-amp} 1k)
xep INP TP boa_electrode
xen INN TN boa_electrode

* channel into the ADC sampling capacitor
xdut VDD 0 INP INN OUT VREF IBIAS boa_channel
cadc OUT 0 2p

.control
set num_threads=1
set fourgridsize=2000
save v(out) v(vdd) v(xdut.xloop.y)
op
let vdd_op = v(vdd)
let y_op = v(xdut.xloop.y)
let load_vsd = vdd_op - y_op
if abs(v(out) - v(vdd)/2) > 0.3
  echo "operating point failed: OUT is not near mid-supply"
else
  * settle 20 periods, then take the last period
  tran 2u 20m 0 2u
  fourier 1k v(out)
  let thd_pct = thd11
  meas tran out_pp pp v(out) from=19m to=20m
  let load_vsd = op1.load_vsd
  print thd_pct out_pp load_vsd
end
.endc
.end
