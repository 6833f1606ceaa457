boa_fold mirror and tail ratios on real loads
.include ../blocks/boa_bias.spice
.include ../blocks/boa_ls.spice
.include ../blocks/boa_core.spice
.include ../blocks/boa_cs.spice

* supply, bias and inputs at mid-supply
vdd VDD 0 {vdd}
ibias VDD IBIAS_S 1u
vibias IBIAS_S IBIAS 0
vinp INP 0 {vdd/2}
vinn INN 0 {vdd/2}

* bias lines and level shifters as in the channel
* The servo's bias and replica lines, unused here, go to VDD.
xbias VDD 0 IBIAS PBT PBL NCAS PCAS VDD VDD boa_bias
xls VDD 0 INP INN LSP LSN IBIAS boa_ls

* core at idle, both sides near 1.5 uA
* OUTB sees the diode input of a second fold block, the same load as OUTA,
* since in the channel OUTB meets X, which only the servo loop holds. That
* block's X output and tail source go to VDD, where they carry no current.
xcore TAIL LSP LSN OUTA OUTB NCAS 0 boa_core
xfold_b VDD VDD OUTB VDD PBT PCAS boa_fold

* second stage on X
* The fold's output current runs into the MN_L diode alone. TRIM goes to VDD,
* which turns the trim device off.
xcs VDD 0 X Y PBL XREF VDD boa_cs

* fold under test, with ammeters on the tail and both sides
vtail TAIL_F TAIL 0
vouta OUTA_F OUTA 0
vx X_F X 0
xdut VDD TAIL_F OUTA_F X_F PBT PCAS boa_fold

.control
set num_threads=1
save i(vtail) i(vouta) i(vx) i(vibias) v(outa) v(x) v(tail)
op

* ratios: output side over diode side, and tail over its six bias units
* Each tail unit copies the 0.5 uA line, half of IBIAS, so the tail is 3 IBIAS.
let fold_ratio = i(vx) / i(vouta)
let tail_ratio = i(vtail) / (3 * i(vibias))
let fold_ua = i(vouta) * 1e6
let tail_ua = i(vtail) * 1e6
let outa_v = v(outa)
let x_v = v(x)
let tail_v = v(tail)

* report, or nothing if the operating point is off
* The spec row judges both values printed as ratio.
let ok = (fold_ua gt 4) and (fold_ua lt 12) and (tail_ua gt 2) and (tail_ua lt 4) and (outa_v gt 0.3) and (x_v gt 0.3)
if ok
  print fold_ratio tail_ratio fold_ua tail_ua outa_v x_v tail_v
  let ratio = fold_ratio
  print ratio
  let ratio = tail_ratio
  print ratio
else
  echo "operating point failed: fold current, tail current or node level out of range"
end
.endc
.end
