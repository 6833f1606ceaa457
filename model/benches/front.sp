boa-probe model parameters: level shifters and the 1:5 core
.include {header}
.include {netlist}
.include {root}/benches/electrode.spice

* supply and bias
* The servo's bias and replica lines are unused here and go to VDD.
vdd VDD 0 {vdd}
vcm VCM 0 {vdd/2}
ibias VDD IBIAS 1u
xbias VDD 0 IBIAS PBT PBL NCAS PCAS VDD VDD boa_bias

* differential source through the electrodes
vsp TP VCM dc 0 ac 0.5
vsn TN VCM dc 0 ac 0.5 180
xep INP TP boa_electrode
xen INN TN boa_electrode

* level shifters into the pair, core and fold into X
* X is held at the channel's working level through an ammeter, because the
* second stage's diode input is a low impedance against the core's output.
xls VDD 0 INP INN LSP LSN IBIAS boa_ls
xcore TAIL LSP LSN OUTA XF NCAS 0 boa_core
xfold VDD TAIL OUTA XF PBT PCAS boa_fold
vx X 0 {xv}
vfx XF X 0

* the channel's estimated wire loads between blocks
cw_x XF 0 30f
cw_lsp LSP 0 20f
cw_lsn LSN 0 20f

.control
set num_threads=1
save v(lsp) v(lsn) v(tp) v(tn) i(vfx)
op
let x_current_ua = i(vfx) * 1e6
if abs(x_current_ua) > 1.5
  echo "operating point failed: the core and fold do not balance at X"
else
  ac dec 40 100 1meg
  let als = abs((v(lsp) - v(lsn)) / (v(tp) - v(tn)))
  let gcore = abs(i(vfx) / (v(lsp) - v(lsn)))
  meas ac ls_gain find als at=1k
  meas ac core_gm find gcore at=1k
  let gcore_3db = core_gm / sqrt(2)
  meas ac core_pole_hz when gcore=gcore_3db fall=1
  let x_current_ua = op1.x_current_ua
  print ls_gain core_gm core_pole_hz x_current_ua
end
.endc
.end
