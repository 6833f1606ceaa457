boa_core mirror current gain on real loads
.include ../blocks/boa_bias.spice
.include ../blocks/boa_ls.spice
.include ../blocks/boa_fold.spice

* supply, bias and inputs at mid-supply
vdd VDD 0 {vdd}
ibias VDD IBIAS 1u
vinp INP 0 {vdd/2}
vinn INN 0 {vdd/2}

* bias lines and level shifters as in the channel
* The servo's bias and replica lines, unused here, go to VDD.
xbias VDD 0 IBIAS PBT PBL NCAS PCAS VDD VDD boa_bias
xls VDD 0 INP INN LSP LSN IBIAS boa_ls

* loads
* OUTA sees the fold mirror's cascoded diode input, as in the channel, and the
* fold's six-unit source feeds TAIL. OUTB sees the diode input of a second fold
* block, the same load as OUTA, in place of the channel's node X, which only the
* servo loop holds. Both folds' X outputs and the second fold's tail source are
* tied to VDD, where they carry no current.
xfold_a VDD TAIL_F OUTA_F VDD PBT PCAS boa_fold
xfold_b VDD VDD OUTB_F VDD PBT PCAS boa_fold

* core, with ammeters on the tail and both outputs
vtail TAIL_F TAIL 0
vouta OUTA_F OUTA 0
voutb OUTB_F OUTB 0
xdut TAIL LSP LSN OUTA OUTB NCAS 0 boa_core

.control
set num_threads=1
save i(vtail) i(vouta) i(voutb) v(vdd) v(outa) v(outb)

* Steer the tail current wholly into one side at a time. TAIL is the only
* port that carries a side's input current, and only while the other side is
* off. The other input sits 0.6 V higher, and the checks below require the
* off side's output to stay under 0.1 % of the other's.
* The idle point then holds both sides together at their normal current.

* idle: both sides near 1.5 uA
op
let vdd_op = v(vdd)
let tail_idle = i(vtail)
let gain_idle = (i(vouta) + i(voutb)) / i(vtail)
let outa_v = v(outa)
let outb_v = v(outb)
let ok_idle = (tail_idle gt 2u) and (tail_idle lt 4u) and (outa_v gt 0.3) and (outb_v gt 0.3)

* side A: side B's input raised
alter vinn dc = op1.vdd_op / 2 + 0.6
op
let tail_a = i(vtail)
let gain_a = i(vouta) / i(vtail)
let off_b = abs(i(voutb) / i(vouta))
let ok_a = (tail_a gt 2u) and (tail_a lt 4u) and (off_b lt 1m)

* side B: side A's input raised
alter vinn dc = op1.vdd_op / 2
alter vinp dc = op1.vdd_op / 2 + 0.6
op
let tail_b = i(vtail)
let gain_b = i(voutb) / i(vtail)
let off_a = abs(i(vouta) / i(voutb))
let ok_b = (tail_b gt 2u) and (tail_b lt 4u) and (off_a lt 1m)

* report, or nothing if any operating point is off
* The spec row judges every value printed as gain: both sides and the idle pair.
let gain_a = op2.gain_a
let gain_idle = op1.gain_idle
let tail_ua = op1.tail_idle * 1e6
let outa_v = op1.outa_v
let outb_v = op1.outb_v
if op1.ok_idle and op2.ok_a and ok_b
  print gain_a gain_b gain_idle tail_ua outa_v outb_v
  let gain = gain_a
  print gain
  let gain = gain_b
  print gain
  let gain = gain_idle
  print gain
else
  echo "operating point failed: tail current, steering or output level out of range"
end
.endc
.end
