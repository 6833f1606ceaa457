* good cell
.subckt good A B VSS
xm1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29
+ pd=2.58 ps=2.58
xc1 A VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cw A VSS 5f
.ends good
