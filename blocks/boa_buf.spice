* boa_buf class-A source-follower buffer
.subckt boa_buf VDD VSS Y OUT IBIAS

* follower in its own p-well with the body on OUT
* no body effect, so Y stays low enough to keep the load out of its knee
* sixteen W40 L0.5 units at 0.5 uA hold VGS near 0.31 V at 1.62 V and 0 C,
* 70 mV below four units at 1 uA, which the Y load takes as headroom
xfol1 VDD Y OUT OUT sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xfol2 VDD Y OUT OUT sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xfol3 VDD Y OUT OUT sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xfol4 VDD Y OUT OUT sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xfol5 VDD Y OUT OUT sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xfol6 VDD Y OUT OUT sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xfol7 VDD Y OUT OUT sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xfol8 VDD Y OUT OUT sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xfol9 VDD Y OUT OUT sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xfol10 VDD Y OUT OUT sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xfol11 VDD Y OUT OUT sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xfol12 VDD Y OUT OUT sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xfol13 VDD Y OUT OUT sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xfol14 VDD Y OUT OUT sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xfol15 VDD Y OUT OUT sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xfol16 VDD Y OUT OUT sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* sink, one bias unit for 0.5 uA
xsk_4 OUT IBIAS sk_3 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsk_3 sk_3 IBIAS sk_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsk_2 sk_2 IBIAS sk_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsk_1 sk_1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* deep n-well junctions of the follower's well
* The p-well junction uses the kit's no-resistor model, because the combined
* library's series resistance of this junction is 1e12 too small and stalls ngspice.
dpw OUT VDD sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=1440 pj=212
ddn VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=1900 perim=220

.ends boa_buf
