# boa-probe

boa-probe is a low-power recording channel for extracellular neural spikes on
SKY130. It takes a differential electrode signal biased at mid-supply and
drives a 2 pF ADC sampling capacitor with 54 dB of nominal midband gain
(53.8 dB as built), from a 1.62 to 1.98 V supply at 0 to 70 C. The gain
comes from ratioed cascode current mirrors (1:5) and one common-source
stage. Two subthreshold gm-C servos hold every DC level, so the channel
needs no input capacitor and no trim. The X servo holds the high-impedance
node X and sets the high-pass corner near 105 Hz, and the Y servo holds OUT
at VREF. Two MIM units at Y set the low-pass corner near 14 kHz. Every
leaf is drawn in Magic, and the channel's benches run on the extracted
leaves, all but the buffer, whose deep n-well junctions the kit's
extraction cannot match (see `signoff/pending`). The channel is also drawn
as one macro, `boa_channel`, from those leaves.

```
 INP -[LS]- LSP -+  PMOS pair, 1:5 high-swing cascode       +- fold mirror (1:1, low-voltage cascode) -+
                 |  NMOS mirrors (boa_core)                  |                                          |
 INN -[LS]- LSN -+-------------------------------------------+------------------------------------------+-- X
                                                                                                            |
      X -[MN_L diode, M2 common source, weak-inversion PMOS load, 1.6 pF MIM (boa_cs)]- Y -[lvt follower, body on OUT (boa_buf)]- OUT -- 2 pF
      ^                                    ^ XREF (one MN_L unit and its trim)                                                  |
      |                                    |                                                                                    |
      +- PMOS actuator <- 20 pF <- X servo: lvt pair, X against XREF ---+                                                      |
                                           Y servo: symmetric lvt OTA, OUT against VREF -> 10.8 pF -> trim at XREF <-----------+
```

The four-channel array `boa_array4` (`top/boa_array4.spice`) puts four
such channels on one shared bias and multiplexes them onto one ADC input.
Its memory and settling rows are not built yet (see `signoff/pending`).

```
 IN0P/N -[channel tile 0]- OUT0 -+
 IN1P/N -[channel tile 1]- OUT1 -+-[boa_mux: four transmission gates]- AIN -[boa_drv: ADC driver]- ADC (2 pF)
 IN2P/N -[channel tile 2]- OUT2 -+            ^
 IN3P/N -[channel tile 3]- OUT3 -+            | SEL[3:0], one-hot, low in the first clock of each slot
            ^ PBT NCAS PCAS IBIAS        boa_seq (gate netlist): CLK, RST_N, EN -> SEL[3:0], CH[1:0], SAMPLE
 IBIAS -[boa_bias_shared]
```

## Ports

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | electrode signal, common mode at mid-supply |
| OUT | output | to the ADC sampling capacitor (2 pF), DC level at VREF |
| VREF | input | mid-supply reference, fed through 10 kOhm; draws no DC current |
| IBIAS | input | 1.0 uA sunk by the channel from a source tied to VDD |

## Files

| Folder | Contents |
|---|---|
| `blocks/` | the seven leaf cells of the channel, and the array's shared and tile bias blocks, multiplexer `boa_mux` and ADC driver `boa_drv`, one hand-written subcircuit a file |
| `layout/` | one Magic script a drawn cell (`boa_core.tcl`, the six other leaves of the channel, `boa_mux.tcl` and `boa_drv.tcl`, and `boa_channel.tcl` for the macro), their shared paint helpers in `paint.tcl`, and `plot_core.py`, which draws the pictures |
| `top/` | `boa_channel.spice`, which wires the leaves (and `boa_channel_loop`, the same channel with each servo's sense input on its own port for the loop-gain bench), and `boa_array4.spice`, the four-channel array |
| `benches/` | one ngspice deck a bench, the electrode model, the noise breakdown, sampled noise and windowed THD scripts and the datasheet's curve decks |
| `model/` | `boa_channel.sv`, the real-number model, its benches and tests, `extract.py` (the model bench) and the long-record scripts |
| `signoff/` | `channel.toml` (the channel), `core.toml` and one configuration for each other drawn leaf, `macro.toml` (the drawn channel macro), `array.toml` (the four-channel array's rows), the copy of the locked limits, `pending` and the p-well junction model bridge |
| `doc/` | `datasheet.rst`, `design_review.rst`, `port_note.rst`, `design_notes.rst`, `layout.rst`, the plots and their scripts |
| `rtl/` | the sequencer `boa_seq.sv` of the four-channel array, its reset test, its bench around four channel models and `run_bench.sh` |
| `flow/` | the sequencer's flow script through the stock OpenROAD flow, its design configuration and SDC, its timing and figures scripts and its netlist writer |
| `tests/` | netlist rules and the scripts' cases, the spike-train generator and its output, the planted faults, the stand-in configurations `buf_devices.toml` and `macro_devices.toml`, and `crossings.toml` and `curves.toml` for the runs outside CI |

## Results

`doc/datasheet.rst` gives every figure with its source and run. Six of the
seven leaves run extracted (capacitance only) in every channel bench; the
buffer stays a schematic with its junction diodes, so signoff labels the
channel's figures "schematic". The runs are `signoff run` on each
configuration in `signoff/` (whole: the corners tt, ss_1v62_0c and
ff_1v98_70c, and 30 fixed-seed mismatch samples where a row asks for
them: at each of the three corners for the output DC, CMRR and trim range
rows, at tt for the gain sigma and at ss_1v62_0c for `thd_mismatch_ss`). Every configuration ends in
SIGNOFF PASS except `boa_buf.toml` and `macro.toml`, which end in SIGNOFF
OPEN on their LVS items, held in `signoff/pending` as tool items with their
stand-ins.

| Row | Limit | Result | Where | Source |
|---|---|---|---|---|
| Midband gain at 1 kHz | 48 to 60 dB | 53.80 to 53.83 dB | all corners | extracted leaves |
| Passband departure, 300 Hz to 7.9 kHz | at most 3 dB | 1.08 dB worst | ss_1v62_0c | extracted leaves |
| Output DC from mid-supply | at most 150 mV | 24.6 mV worst | ff_1v98_70c, 30 samples at each corner | extracted leaves |
| CMRR at 1 kHz | at least 60 dB | 80.6 dB worst | ss_1v62_0c, 30 samples at each corner | extracted leaves |
| Input-referred noise, 300 Hz to 7.9 kHz (.noise) | at most 8 uVrms | 6.39 uVrms | tt | extracted leaves |
| THD, 500 uVpp at 1 kHz | at most 1 % | 0.19 % worst | ss_1v62_0c | extracted leaves |
| THD under mismatch (own row) | at most 1 % | 0.26 % worst | ss_1v62_0c, 30 samples | extracted leaves |
| Supply current | at most 40 uA | 33.8 uA | tt | extracted leaves |
| Spike train on a 1 mVpp 20 Hz field potential and a 5 mV electrode offset, gain of each of 16 spikes | 48 to 60 dB | 53.78 to 53.79 dB at tt, 53.76 to 53.82 dB | all corners | extracted leaves |
| Servo loop phase margin, the smaller of the two servos | at least 60 deg | 76.1 deg worst | ff_1v98_70c | extracted leaves |
| Model against transistors, 1 kHz gain | at most 0.5 dB | 0.026 dB worst | ss_1v62_0c | model and extracted leaves |
| High-pass corner (own row) | 80 to 200 Hz | 98.8 to 106.7 Hz | all corners | extracted leaves |
| Low-pass corner (own row) | 12 to 20 kHz | 14.2 to 14.5 kHz | all corners | extracted leaves |
| THD of a 500 uVpp 1 kHz tone on a 1 mVpp 20 Hz field potential, worst window (own row) | at most 1 % | 0.36 % worst | ss_1v62_0c | extracted leaves |
| THD, 500 uVpp at 300 Hz (own row) | at most 1 % | 0.18 % worst | ss_1v62_0c | extracted leaves |
| Model's high-pass corner (own row) | 80 to 200 Hz | 121.1 to 137.4 Hz | all corners | model |
| Model against transistors, THD at 1.5 mVpp (own row) | at most 3 dB | 2.99 dB worst | ss_1v62_0c | model and extracted leaves |
| Power-up settling to within 150 mV (own row) | at most 1500 ms | 12.2 ms worst | ss_1v62_0c | extracted leaves |
| Peak supply current after power-up (own row) | at most 40 uA | 34.0 uA worst | ff_1v98_70c | extracted leaves |
| Distance of the Y servo's output from the nearer rail, every out_dc sample (own row) | at least 0.1 V | 0.52 V worst | ss_1v62_0c, 30 samples at each corner | extracted leaves |
| Output DC with a 12 mV second-stage offset of either sign (own row) | at most 150 mV | 7.0 mV worst | ff_1v98_70c | extracted leaves |
| Distance of the Y servo's output from the nearer rail at the same offsets (own row) | at least 0.1 V | 0.45 V worst | ss_1v62_0c | extracted leaves |
| Gain sigma over mismatch (stretch) | at most 0.5 dB | 0.18 dB | tt, 30 samples | extracted leaves |
| Noise (stretch) | at most 5 uVrms | 6.39 uVrms, missed | tt | extracted leaves |
| Core mirror gain (own row, `core.toml`) | 4.75 to 5.25 | 4.98 to 5.00 | all corners | extracted core alone |
| Core DRC and LVS (`core.toml`) | clean, match | clean, match | | layout |
| Core area (reported only) | | 28,039 um2 (248.5 x 112.8 um) | | layout |
| Leaf rows, DRC and LVS (`boa_ls`, `boa_fold`, `boa_cs`, `boa_servo`, `boa_buf`, `boa_bias` configurations) | own limits, clean, match | every row met, DRC clean, LVS match; the buffer's LVS open on its junction diodes, 68 devices match without them (`make buf-devices`) | all corners | extracted leaf alone |
| Macro gain at 1 kHz (`macro.toml`) | 48 to 60 dB | 53.80 to 53.83 dB | all corners | extracted macro |
| Gain change, whole macro against leaves extracted | at most 0.2 dB | 0.0008 dB worst | ss_1v62_0c | extracted macro and leaves |
| Macro DRC and LVS (`macro.toml`, `make macro-devices`) | clean, match | DRC clean; LVS open on the buffer's junction diodes, 310 devices and 7 ports match without them | | layout |
| Macro area (reported only) | at most 100,000 um2 (budget) | 93,806 um2 (428.88 x 218.72 um) | | layout |
| Multiplexer on-resistance over 0.5 to 1.15 V (own row, `boa_mux.toml`) | at most 250 kOhm | 78.4 kOhm worst | ss_1v62_0c | extracted multiplexer |
| ADC driver settling error 6 us after a select into 2 pF (own row, `boa_drv.toml`) | at most 0.5 mV | below tolerance; within 0.5 mV by 2.15 us | all corners | extracted driver and multiplexer |
| Four-channel array, each tile's gain and high-pass corner (`array.toml`) | 48 to 60 dB, 80 to 200 Hz | 53.80 to 53.83 dB, 98.9 to 107.1 Hz | all corners | transistor-level array |
| Four-channel array, worst crosstalk at 1 kHz (`array.toml`) | at most -60 dB | -86.9 dB | ff_1v98_70c | transistor-level array |
| Four-channel array, supply current over three frames with the sequencer running (`array.toml`) | at most 140 uA | 132.2 uA | tt | transistor-level array |
| Sequencer reset test, bench around four channel models, routed DRC (`array.toml`) | 0 failures, 0 violations | 0, 0, 0 | | RTL and routed netlist |
| Sequencer slack with a 5 % derate, setup and hold (`array.toml`) | at least 0 ns | 1597.1 and 0.66 ns (slow), 1598.9 and 0.16 ns (fast) | ss 1.60 V and ff 1.95 V Liberty | routed netlist |

The datasheet adds the recording figures (the electrode offset held over
30 samples at ss_1v62_0c, the noise with the aliases of an ADC at
31.25 kS/s, 7.24 uVrms at tt), the integration figures (PSRR, output noise
to 100 kHz, NEF, overload recovery) and the model's long records. The
noise stretch row is missed, and `doc/design_notes.rst` records the
attempts. `make crossings` runs every bench at 20 more corners, and every
row held there (`doc/design_notes.rst`).

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine
(read `signoff help`). It runs every bench at its corners and samples and
holds each figure to the specification's limits in
`signoff/channel.limits.toml`. Its last line is the verdict, and only
SIGNOFF PASS is signed off. While items stay in `signoff/pending` the verdict
is SIGNOFF OPEN.

## Use

You need ngspice 45, Magic, Netgen, KLayout, Icarus Verilog, the sky130A kit
under `$PDK_ROOT`, Python 3 with numpy, make and `signoff`. The plot scripts
also need matplotlib (`python3 -m pip install matplotlib`).

- `make sim` runs the spike train on a field potential and an electrode
  offset through the channel at tt, and prints the gain of each spike
  (`spike_gain_db`), taken from the difference of a run with the spikes and
  one without.
- `make layout` builds every drawn leaf and the channel macro from their
  scripts in `layout/` into `build/layout/`, and `make layout-plot` redraws
  the layout pictures in `doc/`.
- `make buf-devices` and `make macro-devices` match the drawn buffer and the
  drawn macro against their schematics without the buffer's deep n-well
  junction diodes, which the kit's extraction cannot make (see
  `signoff/pending`).
- `make seq-test` runs the sequencer's reset test and its bench around four
  channel models, `make flow` runs the sequencer through the stock OpenROAD
  flow into `build/flow` and writes its gate netlist as the kit's standard
  cells in `build/boa_seq.spice`, and `make array-model` runs four channel
  models and the sequencer on a one-second record of four spike trains and
  prints each channel's sampled spike gain and 1 kHz gain.
- `make test` runs `make sim` first, as on a fresh clone, then the netlist
  rules, the scripts' cases and the model's testbench, checks the generated
  spike train, builds the layout and runs `signoff run` whole on every
  configuration in `signoff/`, as CI does.
- `make model-test` runs the model's self-checking Icarus testbench.
- `make spikes-model` drives the one-second spike train through the model,
  and `make linearity` sweeps its 1 kHz amplitude up to 1 % THD.
- `make datasheet-figures` and `make plots` remake the datasheet's
  integration figures and plots, and `make thd-points`, `make plot-linearity`
  and `make plot-spikes` the model's plots.
- `make crossings` runs every bench at the corner crossings.
- `make offset-range` runs `ac`, `dc` and `thd` at electrode offsets of
  -12 to +12 mV on 30 samples at ss_1v62_0c, `make servo-linearity` drives
  both servo transconductors alone, and `make options-check` reruns `ac` and
  `dc` at ff_1v98_70c with the simulator's tolerances ten times tighter.
- `make dc-spread` runs the `dc` bench on 1000 mismatch samples at
  ff_1v98_70c and prints the worst output offset and how many samples leave
  the Y servo's trim at its end (`DC_SAMPLES` sets the count).

The long records, the datasheet runs and the crossings run outside CI and
take minutes each.
- `signoff sim signoff/channel.toml BENCH --corner tt --samples 0` runs one
  bench at one corner while you work.

`.ci/run` installs the packages that the tests use, runs `make test` with an
empty HOME, prints `signoff/pending` and ends with a line `N passed, N
failed`. A whole run on a clean clone took 1395 s on 8 cores here. The test
runner prints each case's time. The configurations took these times in that
run:

| Configuration | Time (s) |
|---|---|
| `core.toml` | 29 |
| `boa_ls.toml`, `boa_fold.toml`, `boa_cs.toml`, `boa_buf.toml`, `boa_bias.toml`, `boa_mux.toml` | 6 to 9 each |
| `boa_servo.toml` | 14 |
| `boa_drv.toml` | 21 |
| `channel.toml` (the output DC and CMRR rows on 30 samples at each of three corners) | 591 |
| `macro.toml` | 36 |
| `array.toml` (the sequencer's flow, the array's `.ac` bench and its clocked supply run) | 333 |
| `make array-netlist` (the sequencer's flow, for the array's benches) | 81 |
| `make buf-devices` and `make macro-devices` (stand-ins) | 17 and 84 |
