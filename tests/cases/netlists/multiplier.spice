* cell with a multiplier
.subckt multiplier A B VSS
xm1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
.ends multiplier
