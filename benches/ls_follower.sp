boa_ls level shifters on real loads: shift, gain and the offset between the sides
.include ../blocks/boa_bias.spice
.include ../blocks/boa_core.spice
.include ../blocks/boa_fold.spice
.include electrode.spice

* supply, bias and inputs at mid-supply through the electrodes
vdd VDD 0 {vdd}
vcm VCM 0 {vdd/2}
ibias VDD IBIAS 1u
vsp TP VCM dc 0 ac 0.5
vsn TN VCM dc 0 ac 0.5 180
xep INP TP boa_electrode
xen INN TN boa_electrode

* bias lines as in the channel
* The servo's bias and replica lines, unused here, go to VDD.
xbias VDD 0 IBIAS PBT PBL NCAS PCAS VDD VDD boa_bias

* level shifters, with an ammeter on the followers' drains
vfollow VDD VDD_LS 0
xdut VDD_LS 0 INP INN LSP LSN IBIAS boa_ls

* loads: the core's input pair on LSP and LSN, with its mirrors and the fold
* as in the channel. The second fold block stands in for node X, which only
* the servo loop holds, as in the core's mirror bench.
xcore TAIL LSP LSN OUTA OUTB NCAS 0 boa_core
xfold_a VDD TAIL OUTA VDD PBT PCAS boa_fold
xfold_b VDD VDD OUTB VDD PBT PCAS boa_fold

.control
set num_threads=1
save v(inp) v(inn) v(lsp) v(lsn) v(tail) i(vfollow)

* shift of each side at mid-supply, and the follower current of both sides
op
let shift_p_mv = (v(inp) - v(lsp)) * 1000
let shift_n_mv = (v(inn) - v(lsn)) * 1000
let follower_ua = i(vfollow) * 1e6
let tail_v = v(tail)
let ok = (follower_ua gt 4) and (follower_ua lt 8) and (shift_p_mv gt 100) and (shift_p_mv lt 800) and (tail_v gt v(lsp))

* gain of each side at 1 kHz, differential drive
ac lin 1 1k 1k
let gain_p = mag(v(lsp) / v(inp))
let gain_n = mag(v(lsn) / v(inn))

* report, or nothing if the operating point is off
* The row judges the difference between the two sides' shifts, which is
* zero by symmetry and moves by millivolts when a side loses or gains a unit.
if op1.ok
  let shift_p_mv = op1.shift_p_mv
  let shift_n_mv = op1.shift_n_mv
  let follower_ua = op1.follower_ua
  let offset_mv = shift_p_mv - shift_n_mv
  print shift_p_mv shift_n_mv follower_ua gain_p gain_n
  print offset_mv
else
  echo "operating point failed: follower current, shift or tail level out of range"
end
.endc
.end
