* boa_buf class-A source-follower buffer
.subckt boa_buf VDD VSS Y OUT IBIAS

* follower in its own p-well with the body on OUT
* no body effect, so Y stays low enough to keep the load out of its knee
* two W20 L0.5 units hold VGS near 0.35 V at 1 uA
xfol1 VDD Y OUT OUT sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfol2 VDD Y OUT OUT sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* sink, two bias units for 1 uA
xsk1 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsk2 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* deep n-well junctions of the follower's well
dpw OUT VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=120 perim=44
ddn VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=260 perim=66

* estimated wire loads
cw_out OUT VSS 20f

.ends boa_buf
