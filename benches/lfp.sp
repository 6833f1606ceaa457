boa-probe spike-band tone on a field potential
.include ../top/boa_channel.spice
.include electrode.spice

* supply, bias and reference
vdd VDD 0 {vdd}
vcm VCM 0 {vdd/2}
ibias VDD IBIAS 1u
rvref VCM VREF 10k

* 1 mVpp 20 Hz field potential with a 500 uVpp 1 kHz tone, split over the electrodes
* Both sines start at phase 0. The second run sets tone=0, so the difference of
* the two runs is the tone alone as it rides on the field potential. Its THD is
* taken over one tone period ending 1, 13, 26 and 38 ms into the second
* field-potential period (post script), after the servos have settled.
.param tone=1
vfp_p TF VCM dc 0 sin(0 250u 20)
vfp_n TG VCM dc 0 sin(0 -250u 20)
vsp TP TF dc 0 sin(0 {125u * tone} 1k)
vsn TN TG dc 0 sin(0 {-125u * tone} 1k)
xep INP TP boa_electrode
xen INN TN boa_electrode

* channel into the ADC sampling capacitor
xdut VDD 0 INP INN OUT VREF IBIAS boa_channel
cadc OUT 0 2p

.control
set num_threads=1
save v(out) v(vdd)
op
if abs(v(out) - v(vdd)/2) > 0.3
  echo "operating point failed: OUT is not near mid-supply"
else
  * two runs of 88 ms on one 2 us grid, with and without the tone
  tran 2u 88m 0 2u
  linearize v(out)
  alterparam tone=0
  reset
  tran 2u 88m 0 2u
  meas tran fp_out_pp pp v(out) from=38m to=88m
  linearize v(out)

  * write the tone alone for tone_windows.py, which takes its harmonics
  let tone_out = tran2.v(out) - tran4.v(out)
  wrdata lfp_tone.txt tone_out
  let fp_out_pp = tran3.fp_out_pp
  print fp_out_pp
end
.endc
.end
