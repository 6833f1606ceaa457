* boa_bias_tile array bias, one tile's lines
.subckt boa_bias_tile VDD VSS IBIAS PBT PBL ISRV PACT

* Each tile keeps its own Y-load line, servo source and replica sink, so that
* no integrator returns to a node that another tile drives and no tile's Y
* swing reaches another through a shared PBL.

* Y-load bias line, 2 uA into four W100 L16 load units
* a 1:1 line of the load's own unit adds no more than the load's noise at Y
xsnk_pbl1_4 PBL IBIAS pbl1_3 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnk_pbl1_3 pbl1_3 IBIAS pbl1_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnk_pbl1_2 pbl1_2 IBIAS pbl1_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnk_pbl1_1 pbl1_1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnk_pbl2_4 PBL IBIAS pbl2_3 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnk_pbl2_3 pbl2_3 IBIAS pbl2_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnk_pbl2_2 pbl2_2 IBIAS pbl2_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnk_pbl2_1 pbl2_1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnk_pbl3_4 PBL IBIAS pbl3_3 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnk_pbl3_3 pbl3_3 IBIAS pbl3_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnk_pbl3_2 pbl3_2 IBIAS pbl3_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnk_pbl3_1 pbl3_1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnk_pbl4_4 PBL IBIAS pbl4_3 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnk_pbl4_3 pbl4_3 IBIAS pbl4_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnk_pbl4_2 pbl4_2 IBIAS pbl4_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnk_pbl4_1 pbl4_1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdio_pbl1 PBL PBL VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=16 ad=29 as=29 pd=200.58 ps=200.58
xdio_pbl2 PBL PBL VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=16 ad=29 as=29 pd=200.58 ps=200.58
xdio_pbl3 PBL PBL VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=16 ad=29 as=29 pd=200.58 ps=200.58
xdio_pbl4 PBL PBL VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=16 ad=29 as=29 pd=200.58 ps=200.58

* servo bias, about 0.1 uA
* five tail units in series act as one unit of five times the length
xsrv1 srv1 PBT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsrv2 srv2 PBT srv1 VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsrv3 srv3 PBT srv2 VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsrv4 srv4 PBT srv3 VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsrv5 ISRV PBT srv4 VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* servo replica current, 0.5 uA sunk from the actuator replica on PACT
xsnk_irep_4 PACT IBIAS irep_3 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnk_irep_3 irep_3 IBIAS irep_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnk_irep_2 irep_2 IBIAS irep_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnk_irep_1 irep_1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends boa_bias_tile
