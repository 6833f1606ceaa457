boa-probe input-referred noise, 300 Hz to 7.9 kHz
.include ../top/boa_channel.spice
.include electrode.spice

* supply, bias and reference
vdd VDD 0 {vdd}
vcm VCM 0 {vdd/2}
ibias VDD IBIAS 1u
rvref VCM VREF 10k

* signal on the positive electrode, negative electrode at VCM
* The electrodes are noiseless, so the figure is the channel's own noise.
vsig TP VCM dc 0 ac 1
xep INP TP boa_electrode noisy=0
xen INN VCM boa_electrode noisy=0

* channel into the ADC sampling capacitor
xdut VDD 0 INP INN OUT VREF IBIAS boa_channel
cadc OUT 0 2p

.control
set num_threads=1
* save nothing, because a save list leaves .noise without its data
op
if abs(v(out) - v(vdd)/2) > 0.3
  echo "operating point failed: OUT is not near mid-supply"
else
  noise v(out) vsig lin 400 300 7.9k 1
  setplot noise2
  let irn_uv = inoise_total * 1e6
  let onoise_uv = onoise_total * 1e6
  print irn_uv onoise_uv

  * write every device's share for the group breakdown
  print all > noise_contributions.txt
end
.endc
.end
