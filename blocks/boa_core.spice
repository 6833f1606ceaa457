* boa_core input pair and 1:5 cascode mirror bank
.subckt boa_core TAIL LSP LSN OUTA OUTB NCAS VSS

* input pair, four W50 L5 units a side with the n-well on TAIL
* 1000 um2 a side holds pair flicker near 1 uV, and W/L 10 keeps gm/I near 17 /V
xpa1 INA LSP TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpa2 INA LSP TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpa3 INA LSP TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpa4 INA LSP TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpb1 INB LSN TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpb2 INB LSN TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpb3 INB LSN TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpb4 INB LSN TAIL TAIL sky130_fd_pr__pfet_01v8 w=50 l=5 ad=14.5 as=14.5 pd=100.58 ps=100.58

* mirror units, each two W6 L20 devices in series under one W4 L2 cascode
* the kit's longest L is 20 um, so the stack gives L 40 and halves the
* mirror flicker, which in strong inversion depends on L alone
* W6 holds the stack's knee near 0.3 V, which leaves the side-A cascode 0.2 V at 1.62 V

* side A input unit
xmia1 SA1 INA VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmia2 SA INA SA1 VSS sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcia INA NCAS SA VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* side B input unit
xmib1 SB1 INB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmib2 SB INB SB1 VSS sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcib INB NCAS SB VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* side A output units, five for the 1:5 current gain
xmoa1a QA1 INA VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmoa1b QA INA QA1 VSS sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmoa2a QA1 INA VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmoa2b QA INA QA1 VSS sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmoa3a QA1 INA VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmoa3b QA INA QA1 VSS sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmoa4a QA1 INA VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmoa4b QA INA QA1 VSS sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmoa5a QA1 INA VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmoa5b QA INA QA1 VSS sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcoa1 OUTA NCAS QA VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcoa2 OUTA NCAS QA VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcoa3 OUTA NCAS QA VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcoa4 OUTA NCAS QA VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcoa5 OUTA NCAS QA VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* side B output units
xmob1a QB1 INB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmob1b QB INB QB1 VSS sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmob2a QB1 INB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmob2b QB INB QB1 VSS sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmob3a QB1 INB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmob3b QB INB QB1 VSS sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmob4a QB1 INB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmob4b QB INB QB1 VSS sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmob5a QB1 INB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmob5b QB INB QB1 VSS sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcob1 OUTB NCAS QB VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcob2 OUTB NCAS QB VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcob3 OUTB NCAS QB VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcob4 OUTB NCAS QB VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcob5 OUTB NCAS QB VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads
cw_ina INA VSS 20f
cw_inb INB VSS 20f
cw_qa QA VSS 15f
cw_qb QB VSS 15f
cw_tail TAIL VSS 25f

.ends boa_core
