* boa_cs common-source second stage
.subckt boa_cs VDD VSS X Y PBL

* diode MN_L, three W7 L20 units at 0.5 uA for I_L = 1.5 uA
* strong inversion lifts X to about 0.62 V for the side-B cascode, and 420 um2 keeps its flicker low
xl1 X X VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xl2 X X VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xl3 X X VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58

* M2, four of the same units for I_Y = 2 uA
* the same unit as MN_L, so the servo sets I_L through the 4:3 ratio
xm2_1 Y X VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm2_2 Y X VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm2_3 Y X VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm2_4 Y X VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58

* Y load, four W10 L0.6 units at 0.5 uA
* the short L sets V_A near 8 V at Y, which sets the gain without adding noise
xld1 Y PBL VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xld2 Y PBL VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xld3 Y PBL VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xld4 Y PBL VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58

* estimated wire loads
cw_x X VSS 40f
cw_y Y VSS 30f

.ends boa_cs
