boa-probe supply current
.include ../top/boa_channel.spice
.include electrode.spice

* supply, bias and reference
* The bias source returns to VDD, so the supply current includes it.
vdd VDD 0 {vdd}
vcm VCM 0 {vdd/2}
ibias VDD IBIAS 1u
rvref VCM VREF 10k

* inputs at rest through the electrodes
xep INP VCM boa_electrode
xen INN VCM boa_electrode

* channel into the ADC sampling capacitor
xdut VDD 0 INP INN OUT VREF IBIAS boa_channel
cadc OUT 0 2p

.control
set num_threads=1
save v(out) v(vdd) i(vdd)
op
if abs(v(out) - v(vdd)/2) > 0.3
  echo "operating point failed: OUT is not near mid-supply"
else
  tran 10u 10m
  meas tran idd_mean avg i(vdd) from=5m to=10m
  let idd_ua = -idd_mean * 1e6
  print idd_ua
end
.endc
.end
