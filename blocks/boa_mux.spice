* boa_mux four-channel transmission-gate multiplexer
.subckt boa_mux VDD VSS OUT0 OUT1 OUT2 OUT3 SEL0 SEL1 SEL2 SEL3 AIN

* select inverters for the PMOS gates
* Minimum devices switch the 6 um PMOS gate within a nanosecond and add
* little to the selects that the kit's cells drive.
xinvn0 SELB0 SEL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp0 SELB0 SEL0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn1 SELB1 SEL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp1 SELB1 SEL1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn2 SELB2 SEL2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp2 SELB2 SEL2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn3 SELB3 SEL3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp3 SELB3 SEL3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* transmission gates, minimum length
* At 1.62 V and ss, 0 C neither device is strongly on near 0.87 V, where the
* NMOS with its body effect and the PMOS with its well on VDD both sit near
* threshold. W2 and W6 keep that peak under 100 kOhm, which AIN's 0.1 pF
* turns into a 10 ns time constant, and put about 10 fF on each OUT. The
* PMOS is three times wider to match the NMOS at tt and ff.
xn0 OUT0 SEL0 AIN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp0 OUT0 SELB0 AIN VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn1 OUT1 SEL1 AIN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 OUT1 SELB1 AIN VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn2 OUT2 SEL2 AIN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 OUT2 SELB2 AIN VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn3 OUT3 SEL3 AIN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 OUT3 SELB3 AIN VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends boa_mux
