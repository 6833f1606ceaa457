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

* mirror units, each a W4 L2 cascode over four W12 L20 devices in series
* The kit stops at L 20, so the stack makes L 80. Mirror flicker in strong
* inversion falls with L alone, and W12 keeps W/L at 0.15, so the stack's
* knee stays near 0.3 V and the side-A cascode keeps 0.2 V at 1.62 V.

* side A input unit
xcia INA NCAS ia_t VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmia_4 ia_t INA ia_3 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmia_3 ia_3 INA ia_2 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmia_2 ia_2 INA ia_1 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmia_1 ia_1 INA VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58

* side B input unit
xcib INB NCAS ib_t VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib_4 ib_t INB ib_3 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmib_3 ib_3 INB ib_2 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmib_2 ib_2 INB ib_1 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmib_1 ib_1 INB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58

* side A output units, five for the 1:5 current gain
xcoa1 OUTA NCAS oa1_t VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmoa1_4 oa1_t INA oa1_3 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmoa1_3 oa1_3 INA oa1_2 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmoa1_2 oa1_2 INA oa1_1 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmoa1_1 oa1_1 INA VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcoa2 OUTA NCAS oa2_t VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmoa2_4 oa2_t INA oa2_3 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmoa2_3 oa2_3 INA oa2_2 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmoa2_2 oa2_2 INA oa2_1 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmoa2_1 oa2_1 INA VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcoa3 OUTA NCAS oa3_t VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmoa3_4 oa3_t INA oa3_3 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmoa3_3 oa3_3 INA oa3_2 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmoa3_2 oa3_2 INA oa3_1 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmoa3_1 oa3_1 INA VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcoa4 OUTA NCAS oa4_t VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmoa4_4 oa4_t INA oa4_3 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmoa4_3 oa4_3 INA oa4_2 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmoa4_2 oa4_2 INA oa4_1 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmoa4_1 oa4_1 INA VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcoa5 OUTA NCAS oa5_t VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmoa5_4 oa5_t INA oa5_3 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmoa5_3 oa5_3 INA oa5_2 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmoa5_2 oa5_2 INA oa5_1 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmoa5_1 oa5_1 INA VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58

* side B output units
xcob1 OUTB NCAS ob1_t VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmob1_4 ob1_t INB ob1_3 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmob1_3 ob1_3 INB ob1_2 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmob1_2 ob1_2 INB ob1_1 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmob1_1 ob1_1 INB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcob2 OUTB NCAS ob2_t VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmob2_4 ob2_t INB ob2_3 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmob2_3 ob2_3 INB ob2_2 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmob2_2 ob2_2 INB ob2_1 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmob2_1 ob2_1 INB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcob3 OUTB NCAS ob3_t VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmob3_4 ob3_t INB ob3_3 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmob3_3 ob3_3 INB ob3_2 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmob3_2 ob3_2 INB ob3_1 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmob3_1 ob3_1 INB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcob4 OUTB NCAS ob4_t VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmob4_4 ob4_t INB ob4_3 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmob4_3 ob4_3 INB ob4_2 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmob4_2 ob4_2 INB ob4_1 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmob4_1 ob4_1 INB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcob5 OUTB NCAS ob5_t VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmob5_4 ob5_t INB ob5_3 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmob5_3 ob5_3 INB ob5_2 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmob5_2 ob5_2 INB ob5_1 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmob5_1 ob5_1 INB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58

.ends boa_core
