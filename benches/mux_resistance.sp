boa_mux on-resistance of each gate over the channel output range

* supply
vdd VDD 0 {vdd}

* selects from kit buffers, each input a DC level through 1 kOhm
vselin0 SELIN0 0 dc 0
vselin1 SELIN1 0 dc 0
vselin2 SELIN2 0 dc 0
vselin3 SELIN3 0 dc 0
rselin0 SELIN0 SELA0 1k
rselin1 SELIN1 SELA1 1k
rselin2 SELIN2 SELA2 1k
rselin3 SELIN3 SELA3 1k
xselbuf0 SELA0 0 0 VDD VDD SEL0 sky130_fd_sc_hd__buf_2
xselbuf1 SELA1 0 0 VDD VDD SEL1 sky130_fd_sc_hd__buf_2
xselbuf2 SELA2 0 0 VDD VDD SEL2 sky130_fd_sc_hd__buf_2
xselbuf3 SELA3 0 0 VDD VDD SEL3 sky130_fd_sc_hd__buf_2

* every channel side at the swept level, AIN 1 mV above it
* Each side is fed through 1 kOhm, and the resistance is taken from the
* pin voltages, so the source resistors drop out.
vlevel LEVEL 0 dc 0.81
vdelta TOP LEVEL dc 1m
rout0 LEVEL OUT0 1k
rout1 LEVEL OUT1 1k
rout2 LEVEL OUT2 1k
rout3 LEVEL OUT3 1k
rain TOP AIN 1k
xdut VDD 0 OUT0 OUT1 OUT2 OUT3 SEL0 SEL1 SEL2 SEL3 AIN boa_mux

* kick on a channel's OUT, in a second multiplexer
* Each channel's OUT is its follower's output resistance, about 1/gm at
* 0.5 uA, with its own 0.75 pF. Channel 1 holds AIN 0.6 V below channel 0,
* then channel 0 is selected after 2 us with no select, and released.
.param edge=1n
vkick0 KS0 0 {vdd/2 + 0.3}
vkick1 KS1 0 {vdd/2 - 0.3}
vkick2 KS2 0 {vdd/2}
rkick0 KS0 KOUT0 67k
rkick1 KS1 KOUT1 67k
rkick2 KS2 KOUT2 67k
rkick3 KS2 KOUT3 67k
ckick0 KOUT0 0 0.75p
ckick1 KOUT1 0 0.75p
ckick2 KOUT2 0 0.75p
ckick3 KOUT3 0 0.75p
vkicksel0 KIN0 0 pwl(0 0 4u 0 {4u + edge} {vdd} 6u {vdd} {6u + edge} 0)
vkicksel1 KIN1 0 pwl(0 {vdd} 2u {vdd} {2u + edge} 0)
rkicksel0 KIN0 KSELA0 1k
rkicksel1 KIN1 KSELA1 1k
xkickbuf0 KSELA0 0 0 VDD VDD KSEL0 sky130_fd_sc_hd__buf_2
xkickbuf1 KSELA1 0 0 VDD VDD KSEL1 sky130_fd_sc_hd__buf_2
xkick VDD 0 KOUT0 KOUT1 KOUT2 KOUT3 KSEL0 KSEL1 0 0 KAIN boa_mux

* tighter tolerances, since each resistance comes from a 1 mV difference
* and the kick from a few mV on levels near 1 V
.options reltol=1e-5 vntol=1e-8

.control
set num_threads=1
save v(vdd) v(out0) v(out1) v(out2) v(out3) v(ain) i(vdelta) v(kout0) v(kain)
op
let vdd_op = v(vdd)
if abs(v(kout0) - vdd_op / 2 - 0.3) > 1m
  echo "operating point failed: the kick bench's channel 0 is off its level"
else
  * sweep 0.5 to 1.15 V at 1.62 V, scaled to the corner's supply
  let level_low = 0.5 * vdd_op / 1.62
  let level_high = 1.15 * vdd_op / 1.62
  let level_step = (level_high - level_low) / 26

  * keep the levels as variables, which outlive the operating point's plot
  set select_on = $&vdd_op
  set level_low = $&level_low
  set level_high = $&level_high
  set level_step = $&level_step

  * gate 0
  alter vselin0 dc = $select_on
  dc vlevel $level_low $level_high $level_step
  let ron = (v(ain) - v(out0)) / (-i(vdelta))
  let ron_kohm = vecmax(ron) / 1000
  let ron_min_kohm = vecmin(ron) / 1000
  print ron_kohm ron_min_kohm
  alter vselin0 dc = 0

  * gate 1
  alter vselin1 dc = $select_on
  dc vlevel $level_low $level_high $level_step
  let ron = (v(ain) - v(out1)) / (-i(vdelta))
  let ron_kohm = vecmax(ron) / 1000
  let ron_min_kohm = vecmin(ron) / 1000
  print ron_kohm ron_min_kohm
  alter vselin1 dc = 0

  * gate 2
  alter vselin2 dc = $select_on
  dc vlevel $level_low $level_high $level_step
  let ron = (v(ain) - v(out2)) / (-i(vdelta))
  let ron_kohm = vecmax(ron) / 1000
  let ron_min_kohm = vecmin(ron) / 1000
  print ron_kohm ron_min_kohm
  alter vselin2 dc = 0

  * gate 3
  alter vselin3 dc = $select_on
  dc vlevel $level_low $level_high $level_step
  let ron = (v(ain) - v(out3)) / (-i(vdelta))
  let ron_kohm = vecmax(ron) / 1000
  let ron_min_kohm = vecmin(ron) / 1000
  print ron_kohm ron_min_kohm
  alter vselin3 dc = 0

  * kick on channel 0 when it is selected and when it is released
  tran 1n 8u
  let kout0_dev = v(kout0) - v(vdd) / 2 - 0.3
  meas tran kick_select_v min kout0_dev from=4u to=5u
  meas tran kick_release_v max kout0_dev from=6u to=7u
  meas tran release_low_v min kout0_dev from=6u to=7u
  let kick_select_mv = -kick_select_v * 1000
  let kick_release_mv = max(kick_release_v, -release_low_v) * 1000
  print kick_select_mv kick_release_mv
end
.endc
.end
