boa_buf follower into the ADC sampling capacitor: shift, gain and input capacitance
.include ../blocks/boa_bias.spice

* supply and bias
vdd VDD 0 {vdd}
ibias VDD IBIAS 1u

* Y from a 1 MOhm source, OUT near mid-supply
* The source impedance stands for the second stage's output, and with the
* follower's input capacitance it sets a pole near 1 MHz.
.param shift=0.3
vys YS 0 dc {vdd/2 + shift} ac 1
rys YS Y 1meg

* bias lines as in the channel
* The servo's bias and replica lines, unused here, go to VDD.
xbias VDD 0 IBIAS PBT PBL NCAS PCAS VDD VDD boa_bias

* buffer, with an ammeter on its drains, into the ADC's 2 pF
vfollow VDD VDD_BUF 0
xdut VDD_BUF 0 Y OUT IBIAS boa_buf
cadc OUT 0 2p

.control
set num_threads=1
save v(ys) v(y) v(out) i(vfollow)

* shift and current at the operating point
op
let shift_mv = (v(y) - v(out)) * 1000
let follower_ua = i(vfollow) * 1e6
let out_v = v(out)
let ok = (follower_ua gt 0.3) and (follower_ua lt 0.8) and (out_v gt 0.6) and (out_v lt 1.4)

* gain into 2 pF and input capacitance
ac lin 3 1k 100k
let gain = mag(v(out) / v(y))
let cin = imag((v(ys) - v(y)) / 1e6 / v(y)) / (2 * pi * frequency)
let gain_1k = gain[0]
let gain_100k = gain[2]
let cin_ff = real(cin[0]) * 1e15

* report, or nothing if the operating point is off
if op1.ok
  let shift_mv = op1.shift_mv
  let follower_ua = op1.follower_ua
  let out_v = op1.out_v
  print shift_mv follower_ua out_v gain_1k gain_100k
  print cin_ff
else
  echo "operating point failed: follower current or OUT level out of range"
end
.endc
.end
