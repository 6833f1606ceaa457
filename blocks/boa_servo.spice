* boa_servo X servo and Y servo
.subckt boa_servo VDD VSS OUT VREF X XSENSE XREF TRIM PBL ISRV PACT

* reference diode for ISRV, five W10 L4 units
* W/L 12.5 holds the 110 nA reference in weak inversion, like both tails
xref1 ISRV ISRV VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.90 as=2.90 pd=20.58 ps=20.58
xref2 ISRV ISRV VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.90 as=2.90 pd=20.58 ps=20.58
xref3 ISRV ISRV VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.90 as=2.90 pd=20.58 ps=20.58
xref4 ISRV ISRV VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.90 as=2.90 pd=20.58 ps=20.58
xref5 ISRV ISRV VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.90 as=2.90 pd=20.58 ps=20.58

* X servo tail, two W2 L12 units
xx_tail1 xtail ISRV VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xx_tail2 xtail ISRV VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58

* X servo pair, W8 L4 lvt
* X moves by a few millivolts in band, so a plain pair stays linear there.
xx_in_x xd_x XSENSE xtail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xx_in_ref xd_ref XREF xtail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* X servo loads, W2 L8 PMOS diodes
xx_load_x xd_x xd_x VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xx_load_ref xd_ref xd_ref VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* X servo output, X side sourced and XREF side turned round and sunk
* Both sides reach the gate through mirrors, so the gate can swing from about
* 0.1 V to 0.3 V below VDD and covers the actuator's range at every corner.
xx_src gate xd_x VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xx_copy xm xd_ref VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xx_mirror xm xm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xx_snk gate xm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Y servo tail, four W1 L20 units in series for about 130 pA
* the stack acts as one W1 L80 device and divides the reference by about 840
xy_tail_4 ytail ISRV ytail_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xy_tail_3 ytail_3 ISRV ytail_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xy_tail_2 ytail_2 ISRV ytail_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xy_tail_1 ytail_1 ISRV VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Y servo pair, three W4 L1 lvt units a side, each over one lvt diode
* The pair is symmetric, so the even harmonics of its two branches cancel at the
* output. One diode level widens the linear range to about +-45 mV of 10 % Gm
* loss and leaves the tail 0.3 V at 1.62 V and 0 C.

* VREF side, sourced into TRIM
xy_in_a1 yd_a VREF ys_a VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy_in_a2 yd_a VREF ys_a VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy_in_a3 yd_a VREF ys_a VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy_deg_a1 ys_a ys_a ytail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy_deg_a2 ys_a ys_a ytail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy_deg_a3 ys_a ys_a ytail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUT side, sunk from TRIM
xy_in_b1 yd_b OUT ys_b VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy_in_b2 yd_b OUT ys_b VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy_in_b3 yd_b OUT ys_b VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy_deg_b1 ys_b ys_b ytail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy_deg_b2 ys_b ys_b ytail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy_deg_b3 ys_b ys_b ytail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Y servo loads, two W1 L8 PMOS diodes a side
xy_load_a1 yd_a yd_a VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xy_load_a2 yd_a yd_a VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xy_load_b1 yd_b yd_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xy_load_b2 yd_b yd_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUT side turned round at full current
* The NMOS diode carries the whole branch current, so its pole stays well above 1 kHz.
xy_copy1 ymirror yd_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xy_copy2 ymirror yd_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xy_mirror1 ymirror ymirror VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xy_mirror2 ymirror ymirror VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Y servo output stacks, eight units in series against two in parallel
* The 16:1 division sets Gm near 75 pS.
xy_src1 ysrc_1 yd_a VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xy_src2 ysrc_2 yd_a ysrc_1 VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xy_src3 ysrc_3 yd_a ysrc_2 VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xy_src4 ysrc_4 yd_a ysrc_3 VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xy_src5 ysrc_5 yd_a ysrc_4 VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xy_src6 ysrc_6 yd_a ysrc_5 VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xy_src7 ysrc_7 yd_a ysrc_6 VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xy_src8 TRIM yd_a ysrc_7 VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xy_snk8 TRIM ymirror ysnk_7 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xy_snk7 ysnk_7 ymirror ysnk_6 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xy_snk6 ysnk_6 ymirror ysnk_5 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xy_snk5 ysnk_5 ymirror ysnk_4 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xy_snk4 ysnk_4 ymirror ysnk_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xy_snk3 ysnk_3 ymirror ysnk_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xy_snk2 ysnk_2 ymirror ysnk_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xy_snk1 ysnk_1 ymirror VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Y servo integrator, six 30x30 MIM units to PBL
* 10.8 pF puts the Y loop's crossover near 15 Hz. The trim's gate sits within
* 20 mV of PBL, so TRIM starts near its working point at power-up.
xctrim1 TRIM PBL sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xctrim2 TRIM PBL sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xctrim3 TRIM PBL sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xctrim4 TRIM PBL sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xctrim5 TRIM PBL sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xctrim6 TRIM PBL sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* X servo integrator, eleven 30x30 MIM units for 20 pF, to the replica line
* PACT sits where the actuator gate settles, so the gate starts near its
* working point at power-up and the loop settles within tens of milliseconds.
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

.ends boa_servo
