boa-probe common-mode rejection at 1 kHz
.include ../top/boa_channel.spice
.include electrode.spice

* supply, bias and reference
vdd VDD 0 {vdd}
vcm VCM 0 {vdd/2}
ibias VDD IBIAS 1u
rvref VCM VREF 10k

* common-mode source in series with the differential pair of sources
vcmac VCM VCMS dc 0 ac 0
vsp TP VCMS dc 0 ac 0.5
vsn TN VCMS dc 0 ac 0.5 180
xep INP TP boa_electrode
xen INN TN boa_electrode

* channel into the ADC sampling capacitor
xdut VDD 0 INP INN OUT VREF IBIAS boa_channel
cadc OUT 0 2p

.control
set num_threads=1
save v(out) v(vdd) v(tp) v(tn) v(vcms)
op
if abs(v(out) - v(vdd)/2) > 0.3
  echo "operating point failed: OUT is not near mid-supply"
else
  * differential gain
  ac lin 3 990 1010
  let adm = db(v(out) / (v(tp) - v(tn)))
  meas ac diff_gain_db find adm at=1k

  * common-mode gain with the differential sources off
  alter vsp acmag = 0
  alter vsn acmag = 0
  alter vcmac acmag = 1
  ac lin 3 990 1010
  let acm = db(v(out) / v(vcms))
  meas ac cm_gain_db find acm at=1k
  let cmrr_1k_db = ac1.diff_gain_db - cm_gain_db
  print cmrr_1k_db
end
.endc
.end
