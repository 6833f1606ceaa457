* boa_drv ADC driver, folded-cascode unity-gain follower
.subckt boa_drv VDD VSS AIN ADC PBT PCAS

* tail bias, one PBT unit into a weak-inversion diode
* The tail sits only 60 mV above VSS when AIN is at 0.5 V at ss, 0 C, so
* it runs in weak inversion, where it keeps its current down to 3 UT.
xbias_source NB PBT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbias_diode NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* tail, three diode units for 1.5 uA
xtail1 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail2 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail3 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* input pair, two lvt W10 L0.5 units a side
* lvt in weak inversion leaves the tail its 60 mV at the bottom of the range,
* and the NMOS pair folds into PMOS, which leaves room at the top. L0.5
* keeps the gate charge that AIN takes from a channel's OUT small: a 0.6 V
* step kicks OUT by about 40 mV, against 55 mV with L1.
xina1 FA AIN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xina2 FA AIN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinb1 FB ADC TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinb2 FB ADC TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* fold sources, four PBT units a side for 2 uA
* 2 uA against the 1.5 uA tail keeps both cascodes on while the pair slews
xfa1 FA PBT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfa2 FA PBT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfa3 FA PBT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfa4 FA PBT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfb1 FB PBT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfb2 FB PBT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfb3 FB PBT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfb4 FB PBT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascodes, gate from PCAS
* W20 L1 leaves the fold sources 0.2 V at 1.62 V, above their 0.15 V knee.
* Each is drawn as four W5 fingers, drains on the two shared stripes.
xcasa D PCAS FA VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=2.9 as=4.35 pd=21.16 ps=31.74
xcasb ADC PCAS FB VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=2.9 as=4.35 pd=21.16 ps=31.74

* output mirror, two W2 L6 units a side at 1.25 uA
* L6 sets the loop gain near 50 dB, and the small gate area keeps the
* mirror pole at D far enough above the unity-gain frequency without a load
xmird1 D D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmird2 D D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmiro1 ADC D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmiro2 ADC D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* compensation, about 1 pF at ADC
* The output node sets the dominant pole, so without the ADC's 2 pF this
* capacitor alone holds the phase margin above 70 deg.
xcomp ADC VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends boa_drv
