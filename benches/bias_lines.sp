boa_bias line currents against IBIAS on real loads
.include ../blocks/boa_ls.spice
.include ../blocks/boa_core.spice
.include ../blocks/boa_fold.spice
.include ../blocks/boa_cs.spice
.include ../blocks/boa_servo.spice

* supply, bias and inputs at mid-supply
vdd VDD 0 {vdd}
ibias VDD IBIAS_S 1u
vibias IBIAS_S IBIAS 0
vinp INP 0 {vdd/2}
vinn INN 0 {vdd/2}
vref VREF_S 0 {vdd/2}
rref VREF_S VREF 10k

* bias under test, with ammeters on its supply and the servo lines
vbias_vss VSS_B 0 0
visrv ISRV_B ISRV 0
vpact PACT_B PACT 0
xdut VDD VSS_B IBIAS PBT PBL NCAS PCAS ISRV_B PACT_B boa_bias

* front end at idle, as in the channel
vtail TAIL_F TAIL 0
xls VDD 0 INP INN LSP LSN IBIAS boa_ls
xcore TAIL LSP LSN OUTA X NCAS 0 boa_core
xfold VDD TAIL_F OUTA X PBT PCAS boa_fold

* second stage with its own supply ammeter
* Its X input sits at VSS, so MN_L and M2 are off, Y rises to VDD and only
* the X reference source, 0.72 load unit, draws current from PBL. TRIM sits at
* VDD, so the trim pair carries nothing.
vcs_vdd VDD VDD_CS 0
xcs VDD_CS 0 0 Y PBL XREF VDD boa_cs

* servo for the ISRV reference diode and the actuator replica on PACT
* Its OUT input sits at VREF. X meets the fold's output, OUTB and the
* actuator with no diode of its own, so its level, near OUTA's, bears on no line.
xservo VDD 0 VREF VREF X X XREF TRIM PBL ISRV PACT boa_servo

.control
set num_threads=1
save v(vdd) i(vtail) i(vibias) i(vbias_vss) i(visrv) i(vpact) i(vcs_vdd) v(pbt) v(pbl) v(ncas) v(pcas) v(isrv) v(pact)
op
let vdd_op = v(vdd)

* lines over IBIAS, each against its share
* PBT feeds the fold's six tail units, 3 IBIAS. PBL feeds the X reference's
* 0.72 load unit, 0.36 IBIAS. PACT sinks one unit, 0.5 IBIAS. ISRV comes
* from five tail units in series, 0.11 IBIAS in the schematic at all three
* corners, a little above a fifth of a unit. The bias's own VSS return
* carries the reference, the sinks and the NCAS diodes, 5 IBIAS.
let ibias_a = i(vibias)
let pbt_ratio = i(vtail) / (3 * ibias_a)
let pbl_ratio = i(vcs_vdd) / (0.36 * ibias_a)
let pact_ratio = -i(vpact) / (0.5 * ibias_a)
let isrv_ratio = i(visrv) / (0.11 * ibias_a)
let vss_ratio = i(vbias_vss) / (5 * ibias_a)
let pbt_v = v(pbt)
let pbl_v = v(pbl)
let ncas_v = v(ncas)
let pcas_v = v(pcas)
let isrv_v = v(isrv)
let pact_v = v(pact)

* report, or nothing if a line voltage is off
* The spec row judges every value printed as ratio.
let ok = (pbt_v gt 0.2) and (pbt_v lt vdd_op - 0.3) and (ncas_v gt 0.5) and (pcas_v gt 0.1) and (pbl_v gt 0.2) and (isrv_v gt 0.2) and (pact_v gt 0.1)
if ok
  print pbt_ratio pbl_ratio pact_ratio isrv_ratio vss_ratio
  print pbt_v pbl_v ncas_v pcas_v isrv_v pact_v
  let ratio = pbt_ratio
  print ratio
  let ratio = pbl_ratio
  print ratio
  let ratio = pact_ratio
  print ratio
  let ratio = isrv_ratio
  print ratio
  let ratio = vss_ratio
  print ratio
else
  echo "operating point failed: a line voltage out of range"
end
.endc
.end
