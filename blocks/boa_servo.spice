* boa_servo subthreshold gm-C integrator servo
.subckt boa_servo VDD VSS OUT VREF X ISRV PACT

* reference diode for ISRV, five W10 L4 units
* W/L 12.5 holds the 110 nA reference in weak inversion, like the tail
xref1 ISRV ISRV VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.90 as=2.90 pd=20.58 ps=20.58
xref2 ISRV ISRV VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.90 as=2.90 pd=20.58 ps=20.58
xref3 ISRV ISRV VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.90 as=2.90 pd=20.58 ps=20.58
xref4 ISRV ISRV VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.90 as=2.90 pd=20.58 ps=20.58
xref5 ISRV ISRV VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.90 as=2.90 pd=20.58 ps=20.58

* tail, four W1 L20 units in series for about 130 pA
* the stack acts as one W1 L80 device and divides the reference by about 840
xtail_4 tail ISRV tail_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_3 tail_3 ISRV tail_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_2 tail_2 ISRV tail_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_1 tail_1 ISRV VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, three W4 L1 lvt units a side, each over one lvt diode
* The pair is symmetric, so the even harmonics of its two branches cancel at the
* output at 1 kHz too. One diode level widens the linear range to about +-45 mV
* of 10 % Gm loss and leaves the tail 0.3 V at 1.62 V and 0 C.

* VREF side
xin_ref1 drain_ref VREF src_ref VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_ref2 drain_ref VREF src_ref VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_ref3 drain_ref VREF src_ref VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdeg_ref1 src_ref src_ref tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdeg_ref2 src_ref src_ref tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdeg_ref3 src_ref src_ref tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUT side
xin_out1 drain_out OUT src_out VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_out2 drain_out OUT src_out VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_out3 drain_out OUT src_out VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdeg_out1 src_out src_out tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdeg_out2 src_out src_out tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdeg_out3 src_out src_out tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loads, two W1 L8 PMOS diodes a side
xload_ref1 drain_ref drain_ref VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_ref2 drain_ref drain_ref VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_out1 drain_out drain_out VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_out2 drain_out drain_out VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUT side turned round at full current
* The NMOS diode carries the whole branch current, so its pole stays well above 1 kHz.
xcopy1 mirror drain_out VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy2 mirror drain_out VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirror1 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirror2 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output stacks, eight units in series against two in parallel
* The 16:1 division sets Gm near 75 pS, so the loop crosses near 27 Hz.
xsrc1 src_1 drain_ref VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrc2 src_2 drain_ref src_1 VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrc3 src_3 drain_ref src_2 VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrc4 src_4 drain_ref src_3 VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrc5 src_5 drain_ref src_4 VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrc6 src_6 drain_ref src_5 VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrc7 src_7 drain_ref src_6 VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrc8 gate drain_ref src_7 VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnk8 gate mirror snk_7 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnk7 snk_7 mirror snk_6 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnk6 snk_6 mirror snk_5 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnk5 snk_5 mirror snk_4 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnk4 snk_4 mirror snk_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnk3 snk_3 mirror snk_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnk2 snk_2 mirror snk_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnk1 snk_1 mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integrator capacitor, eleven 30x30 MIM units for 20 pF, to the replica line
* PACT sits where the actuator gate settles, so the gate starts near its
* working point at power-up and the loop settles in about half a second.
* The bottom plate, c1, sits on PACT so that its substrate coupling stays off the gate.
xcint1 gate PACT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcint2 gate PACT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcint3 gate PACT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcint4 gate PACT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcint5 gate PACT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcint6 gate PACT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcint7 gate PACT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcint8 gate PACT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcint9 gate PACT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcint10 gate PACT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcint11 gate PACT sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* actuator replica, one branch at 0.5 uA from boa_bias
* a diode of the actuator's own unit puts PACT one actuator VSG below VDD
xrep1 rep PACT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrep2 PACT PACT rep VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

* actuator, four branches of two W8 L20 PMOS in series, about 1.9 uA at 27 C
* W/L 0.8 at L 40 holds gm/I near 10 /V and keeps the gate between 0.2 V and 0.85 V for
* 0.97 to 2.83 uA at every corner, which a lower gm/I would push below the OTA at 1.62 V.
* 1280 um2 keeps its flicker small at X.
xact1_1 act1 gate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xact1_2 X gate act1 VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xact2_1 act2 gate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xact2_2 X gate act2 VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xact3_1 act3 gate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xact3_2 X gate act3 VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xact4_1 act4 gate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xact4_2 X gate act4 VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

* estimated wire loads
cw_gate gate VSS 10f
cw_tail tail VSS 5f
cw_drain_ref drain_ref VSS 5f
cw_drain_out drain_out VSS 5f
cw_mirror mirror VSS 5f
cw_pact PACT VSS 10f

.ends boa_servo
