boa_drv settling into the ADC sampling capacitor through the multiplexer
.include ../blocks/boa_bias.spice
.include ../blocks/boa_mux.spice

* supply and bias lines
* The bias block has its own supply source, so that the driver's ammeter
* counts the driver alone, with its own bias branch.
vdd VDD 0 {vdd}
ibias VDD IBIAS 1u
xbias VDD 0 IBIAS PBT PBL NCAS PCAS VDD VDD boa_bias

* four channel outputs, 0.6 V and 125 mV apart around mid-supply
* Each OUT is its follower's output resistance, about 1/gm at 0.5 uA,
* with its own 0.75 pF.
vchannel0 LEVEL0 0 {vdd/2 - 0.3} ac 1
vchannel1 LEVEL1 0 {vdd/2 + 0.3}
vchannel2 LEVEL2 0 {vdd/2 - 0.0625}
vchannel3 LEVEL3 0 {vdd/2 + 0.0625}
rchannel0 LEVEL0 OUT0 67k
rchannel1 LEVEL1 OUT1 67k
rchannel2 LEVEL2 OUT2 67k
rchannel3 LEVEL3 OUT3 67k
cchannel0 OUT0 0 0.75p
cchannel1 OUT1 0 0.75p
cchannel2 OUT2 0 0.75p
cchannel3 OUT3 0 0.75p

* selects from kit buffers with 1 ns input edges
* Slot n starts at 82n us: 2 us with no select, as the sequencer's first
* clock, then one select for 80 us, ten slots of the array. The channel
* order is 0 1 0 2 3 2: 0.6 V up and down, 0.24 V up, 125 mV up and down.
.param edge=1n
vselin0 SELIN0 0 pwl(0 {vdd} 80u {vdd} {80u + edge} 0 164u 0 {164u + edge} {vdd} 244u {vdd} {244u + edge} 0)
vselin1 SELIN1 0 pwl(0 0 82u 0 {82u + edge} {vdd} 162u {vdd} {162u + edge} 0)
vselin2 SELIN2 0 pwl(0 0 246u 0 {246u + edge} {vdd} 326u {vdd} {326u + edge} 0 410u 0 {410u + edge} {vdd} 490u {vdd} {490u + edge} 0)
vselin3 SELIN3 0 pwl(0 0 328u 0 {328u + edge} {vdd} 408u {vdd} {408u + edge} 0)
rselin0 SELIN0 SELA0 1k
rselin1 SELIN1 SELA1 1k
rselin2 SELIN2 SELA2 1k
rselin3 SELIN3 SELA3 1k
xselbuf0 SELA0 0 0 VDD VDD SEL0 sky130_fd_sc_hd__buf_2
xselbuf1 SELA1 0 0 VDD VDD SEL1 sky130_fd_sc_hd__buf_2
xselbuf2 SELA2 0 0 VDD VDD SEL2 sky130_fd_sc_hd__buf_2
xselbuf3 SELA3 0 0 VDD VDD SEL3 sky130_fd_sc_hd__buf_2
xmux VDD 0 OUT0 OUT1 OUT2 OUT3 SEL0 SEL1 SEL2 SEL3 AIN boa_mux

* driver into the ADC sampling capacitor, with its own supply ammeter
vdriver VDD VDRIVER 0
xdut VDRIVER 0 AIN ADC PBT PCAS boa_drv
cadc ADC 0 2p

* tighter tolerances, since the row resolves 0.5 mV on levels near 1.2 V,
* finer than the simulator's default relative tolerance of 1e-3
.options reltol=1e-5 vntol=1e-8

.control
set num_threads=1
save v(adc) v(ain) v(vdd) v(level0) v(level1) v(out1) i(vdriver)
op
let vdd_op = v(vdd)
let follow_error = abs(v(adc) - v(ain))
if (follow_error > 20m) or (abs(v(ain) - vdd_op / 2 + 0.3) > 1m)
  echo "operating point failed: ADC does not follow channel 0"
else
  * keep the three channel levels as variables, which outlive this plot
  let level_low = v(level0)
  let level_mid = vdd_op / 2
  let level_high = v(level1)
  set level_low = $&level_low
  set level_mid = $&level_mid
  set level_high = $&level_high

  * channel slots, each sample 6 us after its select rises
  tran 20n 490u 0 20n

  * sample and settled level of each slot
  meas tran sample1 find v(adc) at=88u
  meas tran final1 find v(adc) at=161.9u
  meas tran sample2 find v(adc) at=170u
  meas tran final2 find v(adc) at=243.9u
  meas tran sample3 find v(adc) at=252u
  meas tran final3 find v(adc) at=325.9u
  meas tran sample4 find v(adc) at=334u
  meas tran final4 find v(adc) at=407.9u
  meas tran sample5 find v(adc) at=416u
  meas tran final5 find v(adc) at=489.9u

  * settling error of each step, signed and as judged
  let up_600mv_error_mv = (sample1 - final1) * 1000
  let down_600mv_error_mv = (sample2 - final2) * 1000
  let up_238mv_error_mv = (sample3 - final3) * 1000
  let up_125mv_error_mv = (sample4 - final4) * 1000
  let down_125mv_error_mv = (sample5 - final5) * 1000
  print up_600mv_error_mv down_600mv_error_mv up_238mv_error_mv up_125mv_error_mv down_125mv_error_mv
  let settling_error_mv = abs(up_600mv_error_mv)
  print settling_error_mv
  let settling_error_mv = abs(down_600mv_error_mv)
  print settling_error_mv
  let settling_error_mv = abs(up_238mv_error_mv)
  print settling_error_mv
  let settling_error_mv = abs(up_125mv_error_mv)
  print settling_error_mv
  let settling_error_mv = abs(down_125mv_error_mv)
  print settling_error_mv

  * time from each select to within 0.5 mV of the settled level
  let up_600mv_band = final1 - 0.5m
  let down_600mv_band = final2 + 0.5m
  let up_125mv_band = final4 - 0.5m
  let down_125mv_band = final5 + 0.5m
  meas tran up_600mv_last when v(adc)=up_600mv_band cross=last from=82u to=161u
  meas tran down_600mv_last when v(adc)=down_600mv_band cross=last from=164u to=243u
  meas tran up_125mv_last when v(adc)=up_125mv_band cross=last from=328u to=407u
  meas tran down_125mv_last when v(adc)=down_125mv_band cross=last from=410u to=489u
  let up_600mv_settle_us = (up_600mv_last - 82u) * 1e6
  let down_600mv_settle_us = (down_600mv_last - 164u) * 1e6
  let up_125mv_settle_us = (up_125mv_last - 328u) * 1e6
  let down_125mv_settle_us = (down_125mv_last - 410u) * 1e6
  print up_600mv_settle_us down_600mv_settle_us up_125mv_settle_us down_125mv_settle_us

  * offset at each settled level, ADC against the channel's source
  let offset_low_mv = (final2 - (v(vdd)[0] / 2 - 0.3)) * 1000
  let offset_high_mv = (final1 - (v(vdd)[0] / 2 + 0.3)) * 1000
  let offset_mid_low_mv = (final3 - (v(vdd)[0] / 2 - 0.0625)) * 1000
  let offset_mid_high_mv = (final4 - (v(vdd)[0] / 2 + 0.0625)) * 1000
  print offset_low_mv offset_mid_low_mv offset_mid_high_mv offset_high_mv

  * kick on channel 1's OUT when AIN, 0.6 V lower, meets it
  meas tran out1_lowest min v(out1) from=82u to=84u
  let channel_kick_mv = (v(vdd)[0] / 2 + 0.3 - out1_lowest) * 1000
  print channel_kick_mv

  * supply current of the driver while it holds channel 1
  meas tran driver_current avg i(vdriver) from=100u to=160u
  let supply_ua = driver_current * 1e6
  print supply_ua

  * loop gain from the closed loop, T = H / (1 - H) with H = ADC / AIN
  * The driver closes its loop inside the cell, where ADC is the pair's
  * inverting gate, so H = T / (1 + T) and the loop need not be broken.
  * The margin is taken at the low, middle and high channel levels, with
  * the 2 pF and with no load.
  foreach load 2p 1e-18
    alter cadc = $load
    foreach level $level_low $level_mid $level_high
      alter vchannel0 dc = $level
      op
      ac dec 40 10 100meg
      let loop_gain = v(adc) / v(ain) / (1 - v(adc) / v(ain))
      let loop_db = db(loop_gain)
      let loop_phase = 180 * cph(loop_gain) / pi
      meas ac crossover_hz when loop_db=0 fall=1
      meas ac phase_at_crossover find loop_phase when loop_db=0 fall=1
      meas ac loop_gain_db find loop_db at=10
      let crossover_mhz = crossover_hz / 1e6
      if $load = 2p
        let phase_margin_deg = 180 + phase_at_crossover
        print phase_margin_deg crossover_mhz loop_gain_db
      else
        let unloaded_phase_margin_deg = 180 + phase_at_crossover
        let unloaded_crossover_mhz = crossover_mhz
        print unloaded_phase_margin_deg unloaded_crossover_mhz
      end
    end
  end
end
.endc
.end
