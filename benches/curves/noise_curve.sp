boa-probe noise curves, 10 Hz to 1 MHz
.include ../../top/boa_channel.spice
.include ../electrode.spice

* supply, bias and reference
vdd VDD 0 {vdd}
vcm VCM 0 {vdd/2}
ibias VDD IBIAS 1u
rvref VCM VREF 10k

* signal on the positive electrode, negative electrode at VCM
* The electrodes are noiseless, so the curves are the channel's own noise.
vsig TP VCM dc 0 ac 1
xep INP TP boa_electrode noisy=0
xen INN VCM boa_electrode noisy=0

* channel into the ADC sampling capacitor
xdut VDD 0 INP INN OUT VREF IBIAS boa_channel
cadc OUT 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* save nothing, because a save list leaves .noise without its data
op
if abs(v(out) - v(vdd)/2) > 0.3
  echo "operating point failed: OUT is not near mid-supply"
else
  * gain at 1 kHz from the signal source
  ac lin 3 990 1010
  let gain_1k = abs(v(out) / v(tp))
  meas ac gain_1k_vv find gain_1k at=1k

  * write the densities into the run folder
  noise v(out) vsig dec 20 10 1meg
  setplot noise1
  let inoise_density = inoise_spectrum
  let onoise_density = onoise_spectrum
  wrdata noise_curve.txt inoise_density onoise_density

  * input-referred noise in the band
  * Each noise run makes a spectrum plot and then a totals plot, so the totals are noise4 and noise6.
  noise v(out) vsig dec 20 300 7.9k 1
  setplot noise4
  let irn_uv = inoise_total * 1e6

  * output noise to 100 kHz, and referred by the 1 kHz gain
  noise v(out) vsig dec 20 10 100k 1
  setplot noise6
  let onoise_100k_uv = onoise_total * 1e6
  let irn_100k_uv = onoise_100k_uv / ac1.gain_1k_vv
  let irn_uv = noise4.irn_uv
  print irn_uv onoise_100k_uv irn_100k_uv
end
.endc
.end
