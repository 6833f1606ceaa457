* boa_ls input level shifters
.subckt boa_ls VDD VSS INP INN LSP LSN IBIAS

* followers, four W25 L8 lvt units a side
* 800 um2 a side keeps the follower's flicker, which refers one to one, near 1.5 uV
xfp1 VDD INP LSP VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=8 ad=7.25 as=7.25 pd=50.58 ps=50.58
xfp2 VDD INP LSP VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=8 ad=7.25 as=7.25 pd=50.58 ps=50.58
xfp3 VDD INP LSP VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=8 ad=7.25 as=7.25 pd=50.58 ps=50.58
xfp4 VDD INP LSP VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=8 ad=7.25 as=7.25 pd=50.58 ps=50.58
xfn1 VDD INN LSN VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=8 ad=7.25 as=7.25 pd=50.58 ps=50.58
xfn2 VDD INN LSN VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=8 ad=7.25 as=7.25 pd=50.58 ps=50.58
xfn3 VDD INN LSN VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=8 ad=7.25 as=7.25 pd=50.58 ps=50.58
xfn4 VDD INN LSN VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=8 ad=7.25 as=7.25 pd=50.58 ps=50.58

* sinks, 3 uA a side from six bias units of four W4 L20 devices in series
* The L 80 stack halves the sink's gm for its current and quarters its flicker,
* and 3 uA raises the follower's gm, so the sinks refer below 1 uV a side.
xsp1_4 LSP IBIAS sp1_3 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp1_3 sp1_3 IBIAS sp1_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp1_2 sp1_2 IBIAS sp1_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp1_1 sp1_1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp2_4 LSP IBIAS sp2_3 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp2_3 sp2_3 IBIAS sp2_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp2_2 sp2_2 IBIAS sp2_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp2_1 sp2_1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp3_4 LSP IBIAS sp3_3 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp3_3 sp3_3 IBIAS sp3_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp3_2 sp3_2 IBIAS sp3_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp3_1 sp3_1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp4_4 LSP IBIAS sp4_3 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp4_3 sp4_3 IBIAS sp4_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp4_2 sp4_2 IBIAS sp4_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp4_1 sp4_1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp5_4 LSP IBIAS sp5_3 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp5_3 sp5_3 IBIAS sp5_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp5_2 sp5_2 IBIAS sp5_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp5_1 sp5_1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp6_4 LSP IBIAS sp6_3 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp6_3 sp6_3 IBIAS sp6_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp6_2 sp6_2 IBIAS sp6_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp6_1 sp6_1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn1_4 LSN IBIAS sn1_3 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn1_3 sn1_3 IBIAS sn1_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn1_2 sn1_2 IBIAS sn1_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn1_1 sn1_1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn2_4 LSN IBIAS sn2_3 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn2_3 sn2_3 IBIAS sn2_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn2_2 sn2_2 IBIAS sn2_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn2_1 sn2_1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn3_4 LSN IBIAS sn3_3 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn3_3 sn3_3 IBIAS sn3_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn3_2 sn3_2 IBIAS sn3_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn3_1 sn3_1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn4_4 LSN IBIAS sn4_3 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn4_3 sn4_3 IBIAS sn4_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn4_2 sn4_2 IBIAS sn4_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn4_1 sn4_1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn5_4 LSN IBIAS sn5_3 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn5_3 sn5_3 IBIAS sn5_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn5_2 sn5_2 IBIAS sn5_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn5_1 sn5_1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn6_4 LSN IBIAS sn6_3 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn6_3 sn6_3 IBIAS sn6_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn6_2 sn6_2 IBIAS sn6_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn6_1 sn6_1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends boa_ls
