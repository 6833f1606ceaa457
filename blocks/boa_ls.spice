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

* sinks, 2 uA a side from four bias units
* strong inversion keeps the sink's current noise small against the follower's gm
xsp1 LSP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp2 LSP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp3 LSP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp4 LSP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn1 LSN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn2 LSN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn3 LSN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn4 LSN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads
cw_lsp LSP VSS 30f
cw_lsn LSN VSS 30f

.ends boa_ls
