* boa_buf class-A source-follower buffer
.subckt boa_buf VDD VSS Y OUT IBIAS

* follower in its own p-well with the body on OUT
* no body effect, so Y stays low enough to keep the load out of its knee
* four W40 L0.5 units in weak inversion hold VGS near 0.32 V at 1 uA
xfol1 VDD Y OUT OUT sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xfol2 VDD Y OUT OUT sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xfol3 VDD Y OUT OUT sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xfol4 VDD Y OUT OUT sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* sink, two bias units for 1 uA
xsk1 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsk2 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* deep n-well junctions of the follower's well
* The p-well junction uses the kit's no-resistor model, because the combined
* library's series resistance of this junction is 1e12 too small and stalls ngspice.
dpw OUT VDD sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=360 pj=106
ddn VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=580 perim=124

* estimated wire loads
cw_out OUT VSS 20f

.ends boa_buf
