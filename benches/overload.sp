boa-probe recovery from a 20 mV input overload
.include ../top/boa_channel.spice
.include electrode.spice

* supply, bias and reference
vdd VDD 0 {vdd}
vcm VCM 0 {vdd/2}
ibias VDD IBIAS 1u
rvref VCM VREF 10k

* 20 mV differential step through the electrodes, held 20 ms, then released
.param step=20m t_on=5m t_edge=10u t_hold=20m
.csparam t_on={t_on}
.csparam t_release={t_on + t_edge + t_hold}
vsp TP VCM pwl(0 0 {t_on} 0 {t_on + t_edge} {step/2} {t_on + t_edge + t_hold} {step/2} {t_on + 2*t_edge + t_hold} 0)
vsn TN VCM pwl(0 0 {t_on} 0 {t_on + t_edge} {-step/2} {t_on + t_edge + t_hold} {-step/2} {t_on + 2*t_edge + t_hold} 0)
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
  tran 10u 1.5 0 200u
  let out_error = abs(v(out) - v(vdd)/2)

  * preset every measure, because a failed meas leaves its vector as it was
  let peak_out_v = -1
  let back_s = -1
  let error_tail = 1
  meas tran peak_out_v max v(out) from=const.t_on to=1.5
  meas tran back_s when out_error=0.15 cross=last
  meas tran error_tail max out_error from=1.4 to=1.5
  if error_tail > 0.15
    echo "overload failed: OUT is not back within 150 mV of mid-supply by 1.4 s"
  else
    if back_s < const.t_release or peak_out_v < 0
      echo "overload failed: no return to mid-supply after the release"
    else
      let overload_recovery_ms = (back_s - const.t_release) * 1000
      let overload_peak_out_v = peak_out_v
      print overload_recovery_ms overload_peak_out_v
    end
  end
end
.endc
.end
