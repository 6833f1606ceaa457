boa-probe array: supply current with the sequencer running
.include ../top/boa_array4.spice
.include ../build/array/boa_seq.spice
.include electrode.spice

* supply, bias and reference, one IBIAS for the whole array
vdd VDD 0 {vdd}
vcm VCM 0 {vdd/2}
ibias VDD IBIAS 1u
rvref VCM VREF 10k

* inputs at rest through the electrodes
xe0p IN0P VCM boa_electrode
xe0n IN0N VCM boa_electrode
xe1p IN1P VCM boa_electrode
xe1n IN1N VCM boa_electrode
xe2p IN2P VCM boa_electrode
xe2n IN2N VCM boa_electrode
xe3p IN3P VCM boa_electrode
xe3n IN3N VCM boa_electrode

* 500 kHz clock, reset and enable through kit buffers with 1 ns input edges
* Reset is held for the operating point and released after two clocks, so
* the sequencer starts from known registers and runs three frames. The
* buffers run from a supply of their own, so that VDD counts the array alone.
vdrv VDRV 0 {vdd}
vclka CLKA 0 pulse(0 {vdd} 1u 1n 1n 999n 2u)
vrsta RSTA 0 pwl(0 0 4.5u 0 4.501u {vdd})
vena ENA 0 pwl(0 0 4.5u 0 4.501u {vdd})
xclkbuf CLKA 0 0 VDRV VDRV CLK sky130_fd_sc_hd__buf_2
xrstbuf RSTA 0 0 VDRV VDRV RST_N sky130_fd_sc_hd__buf_2
xenbuf ENA 0 0 VDRV VDRV EN sky130_fd_sc_hd__buf_2

* array into the ADC sampling capacitor
xdut VDD 0 IN0P IN0N IN1P IN1N IN2P IN2N IN3P IN3N VREF IBIAS ADC CLK RST_N EN CH0 CH1 SAMPLE boa_array4
cadc ADC 0 2p

.control
set num_threads=1
save v(xdut.out0) v(xdut.out1) v(xdut.out2) v(xdut.out3) v(vdd) v(sample) i(vdd)
op
let outs = vector(4)
let outs[0] = v(xdut.out0)
let outs[1] = v(xdut.out1)
let outs[2] = v(xdut.out2)
let outs[3] = v(xdut.out3)
let worst_dc = vecmax(abs(outs - v(vdd) / 2))
if worst_dc > 0.3
  echo "operating point failed: a tile's OUT is not near mid-supply"
else
  * three frames after the release, then the mean supply current over them
  tran 20n 110u 0 100n
  meas tran samples_seen integ v(sample) from=10u to=110u
  meas tran idd_mean avg i(vdd) from=10u to=106u
  if samples_seen < 1e-6
    echo "measure failed: the sequencer gave no SAMPLE"
  else
    let array_idd_ua = -idd_mean * 1e6
    print array_idd_ua
  end
end
.endc
.end
