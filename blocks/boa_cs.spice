* boa_cs common-source second stage
.subckt boa_cs VDD VSS X Y PBL

* diode MN_L, three W7 L20 units at 0.5 uA
* strong inversion lifts X to about 0.65 V for the side-B cascode and lowers MN_L's noise
xl1 X X VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xl2 X X VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xl3 X X VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58

* M2, four of the same units, so I_Y is 4/3 of I_L
xm2_1 Y X VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm2_2 Y X VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm2_3 Y X VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm2_4 Y X VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58

* Y load, four W5 L20 units at 0.5 uA
* long L sets the output resistance at Y
xld1 Y PBL VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xld2 Y PBL VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xld3 Y PBL VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xld4 Y PBL VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* estimated wire loads
cw_x X VSS 40f
cw_y Y VSS 30f

.ends boa_cs
