* boa_cs common-source second stage
.subckt boa_cs VDD VSS X Y PBL XREF TRIM

* diode MN_L, four W7 L20 units at 0.5 uA for I_L = 2 uA
* strong inversion lifts X to about 0.62 V for the side-B cascode, and 560 um2 keeps its flicker low
xl1 X X VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xl2 X X VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xl3 X X VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xl4 X X VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58

* M2, four of the same units for I_Y = 2 uA
* a 1:1 copy of MN_L, so the servo holds I_L at the Y load current
xm2_1 Y X VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm2_2 Y X VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm2_3 Y X VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm2_4 Y X VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58

* Y load, four W100 L16 units at 0.5 uA
* weak inversion keeps the knee near 0.1 V, so Y swings linearly with 0.43 V across the load at 1.62 V
xld1 Y PBL VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=16 ad=29 as=29 pd=200.58 ps=200.58
xld2 Y PBL VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=16 ad=29 as=29 pd=200.58 ps=200.58
xld3 Y PBL VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=16 ad=29 as=29 pd=200.58 ps=200.58
xld4 Y PBL VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=16 ad=29 as=29 pd=200.58 ps=200.58

* X reference, an MN_L unit fed by a 0.72 load unit and the trim
* The X servo holds X at XREF, so MN_L and M2 carry four times the current here.
xref_src XREF PBL VDD VDD sky130_fd_pr__pfet_01v8 w=72 l=16 ad=20.88 as=20.88 pd=144.58 ps=144.58
xref_dio XREF XREF VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58

* trim, two W21 L7 units in series
* The upper unit on PBL limits the pair to 0.48 load unit, and the lower one on
* TRIM steers within that limit, so the trim works near the middle of its range
* and reaches about +-0.24 unit (+-25 % of the X reference current) either
* way, with half the gm/I of a single device, which keeps the Y loop near 20 Hz.
xtrim_limit tlimit PBL VDD VDD sky130_fd_pr__pfet_01v8 w=21 l=7 ad=6.09 as=6.09 pd=42.58 ps=42.58
xtrim XREF TRIM tlimit VDD sky130_fd_pr__pfet_01v8 w=21 l=7 ad=6.09 as=6.09 pd=42.58 ps=42.58

* low-pass corner, two 20x20 MIM units at Y
* 1.6 pF beside Y's own 1.1 pF puts the corner near 16 kHz, so an ADC at
* 31.25 kS/s folds little noise into band and 7.9 kHz stays within about 1 dB.
xclp1 Y VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xclp2 Y VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends boa_cs
