* boa_fold tail source and fold mirror
.subckt boa_fold VDD TAIL OUTA X PBT PCAS

* tail, six bias units for 3 uA
xt1 TAIL PBT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt2 TAIL PBT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt3 TAIL PBT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt4 TAIL PBT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt5 TAIL PBT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt6 TAIL PBT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* fold mirror, four W50 L5 units a side at 1.9 uA each
* moderate inversion keeps OUTA above 0.45 V at 1.62 V, and 1000 um2 a side holds its offset and flicker
xfa1 FA OUTA VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xfa2 FA OUTA VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xfa3 FA OUTA VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xfa4 FA OUTA VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xfb1 FB OUTA VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xfb2 FB OUTA VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xfb3 FB OUTA VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xfb4 FB OUTA VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=5 ad=14.5 as=14.5 pd=100.58 ps=100.58

* low-voltage cascodes, gate from PCAS
* a stacked diode cascode leaves no room for OUTA at 1.62 V
xfca OUTA PCAS FA VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xfcb X PCAS FB VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

.ends boa_fold
