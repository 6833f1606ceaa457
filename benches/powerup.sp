boa-probe power-up from a supply ramp
.include ../top/boa_channel.spice
.include electrode.spice

* supply ramp of 100 us through the supply's own resistance
vsup SUP 0 pwl(0 0 10u 0 110u {vdd})
rsup SUP VDD 1
ccp VDD 0 100p

* bias and reference follow the supply
vcm VCM 0 pwl(0 0 10u 0 110u {vdd/2})
ibias VDD IBIAS dc 0 pwl(0 0 10u 0 110u 1u)
rvref VCM VREF 10k

* inputs at rest through the electrodes
xep INP VCM boa_electrode
xen INN VCM boa_electrode

* channel into the ADC sampling capacitor
xdut VDD 0 INP INN OUT VREF IBIAS boa_channel
cadc OUT 0 2p

.control
set num_threads=1
save v(out) v(vdd) i(vsup)
* start every node at zero, with the supply off
tran 20u 2 0 1m uic
let out_error = abs(v(out) - v(vdd)/2)
let idd_ua = -i(vsup) * 1e6
meas tran out_final avg v(out) from=1.9 to=2
meas tran settle_s when out_error=0.15 cross=last
meas tran peak_idd_ua max idd_ua from=200u to=2
meas tran vdd_final avg v(vdd) from=1.9 to=2
if abs(out_final - vdd_final/2) > 0.15
  echo "power-up failed: OUT does not reach mid-supply"
else
  let settle_ms = settle_s * 1000
  print settle_ms peak_idd_ua
end
.endc
.end
