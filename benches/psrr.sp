boa-probe supply rejection at 1 kHz
.include ../top/boa_channel.spice
.include electrode.spice

* supply with its ripple source, bias and reference
* The ripple moves VDD and the top of the bias source, whose 1 uA stays fixed.
* VCM, and with it VREF and both electrodes, is its own source and stays still.
vdd VDD 0 dc {vdd} ac 0
vcm VCM 0 {vdd/2}
ibias VDD IBIAS 1u
rvref VCM VREF 10k

* differential source through the electrodes, off for the ripple run
vsp TP VCM dc 0 ac 0.5
vsn TN VCM dc 0 ac 0.5 180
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
  * differential gain
  ac lin 3 990 1010
  let adm = db(v(out) / (v(tp) - v(tn)))
  meas ac diff_gain_1k_db find adm at=1k

  * gain from the supply with the inputs at rest
  alter vsp acmag = 0
  alter vsn acmag = 0
  alter vdd acmag = 1
  ac lin 3 990 1010
  let asup = db(v(out) / v(vdd))
  meas ac supply_gain_1k_db find asup at=1k
  let psrr_1k_db = ac1.diff_gain_1k_db - supply_gain_1k_db
  print psrr_1k_db
end
.endc
.end
