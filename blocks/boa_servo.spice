* boa_servo subthreshold gm-C integrator servo
.subckt boa_servo VDD VSS OUT VREF X ISRV

* reference diode for ISRV, five W10 L4 units
* W/L 12.5 holds the 110 nA reference in weak inversion, like the tails
xref1 ISRV ISRV VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xref2 ISRV ISRV VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xref3 ISRV ISRV VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xref4 ISRV ISRV VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xref5 ISRV ISRV VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tail A, four W1 L20 units in series for about 130 pA
* the stack acts as one W1 L80 device and divides the reference by about 840
xtail_a1 tail_a ISRV tail_a1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_a2 tail_a1 ISRV tail_a2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_a3 tail_a2 ISRV tail_a3 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_a4 tail_a3 ISRV VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail B, four W1 L20 units in series for about 130 pA
* the stack acts as one W1 L80 device and divides the reference by about 840
xtail_b1 tail_b ISRV tail_b1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_b2 tail_b1 ISRV tail_b2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_b3 tail_b2 ISRV tail_b3 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_b4 tail_b3 ISRV VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pairs, W6 L0.5 lvt units, each side over three levels of lvt diodes, one per unit
* The two pairs form a multi-tanh doublet. Each pair is 5:1 in width, which moves its
* balance point off centre, pair A to one side and pair B to the other, so their summed
* Gm stays within 10 % over more than +-250 mV at 27 C. The body-grounded diodes cut Gm to
* about a ninth of a plain pair's.
* The stacks leave the tails only 40 mV at 1.62 V and 0 C, where the tail current falls
* to 92 pA. Wider units would free headroom but add tail capacitance, which already lifts
* Gm 1.6 times by 1 kHz, and 70 C junction leakage at the stack nodes.

* pair A, VREF side, 5 units
xin_a_ref1 drain_ref VREF src_a_ref VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin_a_ref2 drain_ref VREF src_a_ref VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin_a_ref3 drain_ref VREF src_a_ref VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin_a_ref4 drain_ref VREF src_a_ref VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin_a_ref5 drain_ref VREF src_a_ref VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdeg_a_ref1a src_a_ref src_a_ref src_a_ref1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdeg_a_ref1b src_a_ref src_a_ref src_a_ref1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdeg_a_ref1c src_a_ref src_a_ref src_a_ref1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdeg_a_ref1d src_a_ref src_a_ref src_a_ref1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdeg_a_ref1e src_a_ref src_a_ref src_a_ref1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdeg_a_ref2a src_a_ref1 src_a_ref1 src_a_ref2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdeg_a_ref2b src_a_ref1 src_a_ref1 src_a_ref2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdeg_a_ref2c src_a_ref1 src_a_ref1 src_a_ref2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdeg_a_ref2d src_a_ref1 src_a_ref1 src_a_ref2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdeg_a_ref2e src_a_ref1 src_a_ref1 src_a_ref2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdeg_a_ref3a src_a_ref2 src_a_ref2 tail_a VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdeg_a_ref3b src_a_ref2 src_a_ref2 tail_a VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdeg_a_ref3c src_a_ref2 src_a_ref2 tail_a VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdeg_a_ref3d src_a_ref2 src_a_ref2 tail_a VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdeg_a_ref3e src_a_ref2 src_a_ref2 tail_a VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* pair A, OUT side, 1 unit
xin_a_out1 drain_out OUT src_a_out VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdeg_a_out1a src_a_out src_a_out src_a_out1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdeg_a_out2a src_a_out1 src_a_out1 src_a_out2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdeg_a_out3a src_a_out2 src_a_out2 tail_a VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* pair B, VREF side, 1 unit
xin_b_ref1 drain_ref VREF src_b_ref VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdeg_b_ref1a src_b_ref src_b_ref src_b_ref1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdeg_b_ref2a src_b_ref1 src_b_ref1 src_b_ref2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdeg_b_ref3a src_b_ref2 src_b_ref2 tail_b VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* pair B, OUT side, 5 units
xin_b_out1 drain_out OUT src_b_out VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin_b_out2 drain_out OUT src_b_out VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin_b_out3 drain_out OUT src_b_out VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin_b_out4 drain_out OUT src_b_out VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin_b_out5 drain_out OUT src_b_out VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdeg_b_out1a src_b_out src_b_out src_b_out1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdeg_b_out1b src_b_out src_b_out src_b_out1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdeg_b_out1c src_b_out src_b_out src_b_out1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdeg_b_out1d src_b_out src_b_out src_b_out1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdeg_b_out1e src_b_out src_b_out src_b_out1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdeg_b_out2a src_b_out1 src_b_out1 src_b_out2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdeg_b_out2b src_b_out1 src_b_out1 src_b_out2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdeg_b_out2c src_b_out1 src_b_out1 src_b_out2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdeg_b_out2d src_b_out1 src_b_out1 src_b_out2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdeg_b_out2e src_b_out1 src_b_out1 src_b_out2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdeg_b_out3a src_b_out2 src_b_out2 tail_b VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdeg_b_out3b src_b_out2 src_b_out2 tail_b VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdeg_b_out3c src_b_out2 src_b_out2 tail_b VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdeg_b_out3d src_b_out2 src_b_out2 tail_b VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdeg_b_out3e src_b_out2 src_b_out2 tail_b VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* loads, two W1 L8 PMOS diodes a side
* L8 keeps the systematic output offset near 9 mV
xload_ref1 drain_ref drain_ref VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_ref2 drain_ref drain_ref VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_out1 drain_out drain_out VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_out2 drain_out drain_out VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output mirrors, VREF side sourcing and OUT side sinking
* Each PMOS output is three W1 L8 units in series, so the 6:1 ratio to its load cuts
* Gm to about 40 pS. The lower f_low keeps the OTA's own distortion at 1 kHz small.
xout_ref1 out_ref1 drain_ref VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_ref2 out_ref2 drain_ref out_ref1 VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_ref3 gate drain_ref out_ref2 VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_fold1 out_fold1 drain_out VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_fold2 out_fold2 drain_out out_fold1 VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_fold3 mirror drain_out out_fold2 VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirror mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_out gate mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integrator capacitor, eleven 30x30 MIM units for 20 pF
* Return it to VDD so that the actuator starts off at power-up. The bottom plate,
* c1, sits on VDD so that its substrate coupling stays off the gate node.
xcint1 gate VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcint2 gate VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcint3 gate VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcint4 gate VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcint5 gate VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcint6 gate VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcint7 gate VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcint8 gate VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcint9 gate VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcint10 gate VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcint11 gate VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30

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
cw_tail_a tail_a VSS 5f
cw_tail_b tail_b VSS 5f
cw_drain_ref drain_ref VSS 5f
cw_drain_out drain_out VSS 5f
cw_mirror mirror VSS 3f

.ends boa_servo
