* boa_bias_shared array bias, shared lines
.subckt boa_bias_shared VDD VSS IBIAS PBT NCAS PCAS

* reference diode, 1 uA from IBIAS in two 0.5 uA units
* Each unit is four W4 L20 devices in series (L 80). Every NMOS sink on IBIAS
* uses the same unit, which halves its gm and quarters its flicker against a
* single L 20 device, so the level-shifter sinks add little noise.
xref1_4 IBIAS IBIAS ref1_3 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref1_3 ref1_3 IBIAS ref1_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref1_2 ref1_2 IBIAS ref1_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref1_1 ref1_1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref2_4 IBIAS IBIAS ref2_3 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref2_3 ref2_3 IBIAS ref2_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref2_2 ref2_2 IBIAS ref2_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref2_1 ref2_1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail bias line, 0.5 uA into a PMOS unit diode
* W8 L4 unit sits near moderate inversion so the tail keeps its knee below 0.15 V
xsnk_pbt_4 PBT IBIAS pbt_3 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnk_pbt_3 pbt_3 IBIAS pbt_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnk_pbt_2 pbt_2 IBIAS pbt_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnk_pbt_1 pbt_1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdio_pbt PBT PBT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NMOS cascode gate, 0.5 uA
* two W1 L20 diodes in series at four times the mirror's current density
* put NCAS one cascode VGS plus the L 80 mirror's overdrive above VSS
xsrc_ncas NCAS PBT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdio_ncas1 NCAS NCAS NCAS1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdio_ncas2 NCAS1 NCAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS cascode gate for the low-voltage fold, 0.5 uA
* weak W2 L10 diode leaves about 0.2 V across the fold devices
xsnk_pcas_4 PCAS IBIAS pcas_3 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnk_pcas_3 pcas_3 IBIAS pcas_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnk_pcas_2 pcas_2 IBIAS pcas_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnk_pcas_1 pcas_1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdio_pcas PCAS PCAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends boa_bias_shared
