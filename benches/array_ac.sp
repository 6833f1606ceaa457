boa-probe array: each tile's gain and corner, and crosstalk between tiles
.include ../top/boa_array4.spice
.include ../build/array/boa_seq.spice
.include electrode.spice

* supply, bias and reference, one IBIAS for the whole array
vdd VDD 0 {vdd}
vcm VCM 0 {vdd/2}
ibias VDD IBIAS 1u
rvref VCM VREF 10k

* each tile's electrodes, one tile driven at a time (aggressor)
.param aggressor=0
vs0p T0P VCM dc 0 ac {0.5 * (aggressor == 0)}
vs0n T0N VCM dc 0 ac {0.5 * (aggressor == 0)} 180
vs1p T1P VCM dc 0 ac {0.5 * (aggressor == 1)}
vs1n T1N VCM dc 0 ac {0.5 * (aggressor == 1)} 180
vs2p T2P VCM dc 0 ac {0.5 * (aggressor == 2)}
vs2n T2N VCM dc 0 ac {0.5 * (aggressor == 2)} 180
vs3p T3P VCM dc 0 ac {0.5 * (aggressor == 3)}
vs3n T3N VCM dc 0 ac {0.5 * (aggressor == 3)} 180
xe0p IN0P T0P boa_electrode
xe0n IN0N T0N boa_electrode
xe1p IN1P T1P boa_electrode
xe1n IN1N T1N boa_electrode
xe2p IN2P T2P boa_electrode
xe2n IN2N T2N boa_electrode
xe3p IN3P T3P boa_electrode
xe3n IN3N T3N boa_electrode

* sequencer held in reset through 1 kOhm sources, so every select is off
vclk CLKS 0 0
vrst RSTS 0 0
ven ENS 0 0
rclk CLKS CLK 1k
rrst RSTS RST_N 1k
ren ENS EN 1k

* array into the ADC sampling capacitor
xdut VDD 0 IN0P IN0N IN1P IN1N IN2P IN2N IN3P IN3N VREF IBIAS ADC CLK RST_N EN CH0 CH1 SAMPLE boa_array4
cadc ADC 0 2p

.control
set num_threads=1
save v(xdut.out0) v(xdut.out1) v(xdut.out2) v(xdut.out3) v(vdd) v(t0p) v(t0n) v(t1p) v(t1n) v(t2p) v(t2n) v(t3p) v(t3n) i(vdd)
op
let supply_op_ua = -i(vdd) * 1e6
let outs = vector(4)
let outs[0] = v(xdut.out0)
let outs[1] = v(xdut.out1)
let outs[2] = v(xdut.out2)
let outs[3] = v(xdut.out3)
let worst_dc = vecmax(abs(outs - v(vdd) / 2))
if worst_dc > 0.3
  echo "operating point failed: a tile's OUT is not near mid-supply"
else
  * drive each tile in turn; read its own gain and corner, and every other tile's OUT
  let crosstalk = vector(12)
  let gains = vector(4)
  let corners = vector(4)
  let pair = 0
  let k = 0
  while k < 4
    set tile = $&k
    alterparam aggressor = $tile
    reset
    ac dec 20 10 100k
    let vin = v(t{$tile}p) - v(t{$tile}n)
    let own = db(v(xdut.out{$tile}) / vin)
    meas ac own_1k find own at=1k
    let own_3db = own_1k - 3
    meas ac own_hp when own=own_3db rise=1
    let op1.gains[$tile] = own_1k
    let op1.corners[$tile] = own_hp
    let victim = 0
    while victim < 4
      if victim <> $tile
        set other = $&victim
        let leak = db(v(xdut.out{$other}) / vin)
        meas ac leak_1k find leak at=1k
        let op1.crosstalk[op1.pair] = leak_1k - own_1k
        let op1.pair = op1.pair + 1
      end
      let victim = victim + 1
    end
    setplot op1
    let k = k + 1
  end

  * report each tile, then the worst crosstalk
  let k = 0
  while k < 4
    let tile_gain_db = gains[k]
    let tile_hp_hz = corners[k]
    print tile_gain_db tile_hp_hz
    let k = k + 1
  end
  let crosstalk_db = vecmax(crosstalk)
  print crosstalk_db supply_op_ua
end
.endc
.end
