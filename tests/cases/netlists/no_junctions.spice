* cell without junction areas
.subckt no_junctions A B VSS
xm1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends no_junctions
