# boa-probe

boa-probe is a low-power recording channel for extracellular neural spikes on
SKY130. It takes a differential electrode signal biased at mid-supply and
drives a 2 pF ADC sampling capacitor with 54 dB of nominal midband gain, from
a 1.62 to 1.98 V supply at 0 to 70 C. The gain comes from ratioed cascode
current mirrors (1:5) and one common-source stage. A subthreshold gm-C servo
holds the high-impedance node X, and with it every DC level, so the channel
needs no input capacitor and no trim. The matched core (the input pair and
its mirror bank) is drawn in Magic and runs extracted in every bench.

```
 INP -[LS]- LSP -+  PMOS pair, 1:5 high-swing cascode       +- fold mirror (1:1, low-voltage cascode) -+
                 |  NMOS mirrors (boa_core)                  |                                          |
 INN -[LS]- LSN -+-------------------------------------------+------------------------------------------+-- X
                                                                                                            |
      X -[MN_L diode, M2 common source, weak-inversion PMOS load (boa_cs)]- Y -[lvt follower, body on OUT (boa_buf)]- OUT -- 2 pF
      ^                                                                                                              |
      +---- PMOS actuator <- 20 pF MIM to PACT <- symmetric lvt OTA, 16:1 output (VREF +, OUT -) (boa_servo) --------+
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
| `blocks/` | the seven leaf cells, one hand-written subcircuit a file |
| `layout/` | `boa_core.tcl`, the Magic script that draws the matched core, and `plot_core.py`, which draws its picture |
| `top/` | `boa_channel.spice`, which wires the leaves (and `boa_channel_loop`, the same channel with the servo's sense input on its own port for the loop-gain bench) |
| `benches/` | one ngspice deck a bench, the electrode model, the noise breakdown and sampled noise scripts and the datasheet's curve decks |
| `model/` | `boa_channel.sv`, the real-number model, its benches and tests, `extract.py` (the model bench) and the long-record scripts |
| `signoff/` | `channel.toml` (the channel), `core.toml` (the drawn core), the copy of the locked limits, `pending` and the p-well junction model bridge |
| `doc/` | `datasheet.rst`, `design_review.rst`, `port_note.rst`, `design_notes.rst`, `layout.rst`, the plots and their scripts |
| `tests/` | netlist rules and the scripts' cases, the spike-train generator and its output, the planted faults, and `crossings.toml` and `curves.toml` for the runs outside CI |

## Results

`doc/datasheet.rst` gives every figure with its source and run. The matched
core `boa_core` is drawn and extracted (capacitance only), and every channel
bench runs with it. The other six blocks are schematics with estimated wire
loads, so signoff labels the channel's figures "schematic". The runs are
`signoff run signoff/channel.toml` and `signoff run signoff/core.toml`
(whole: the corners tt, ss_1v62_0c and ff_1v98_70c, and 30 fixed-seed
mismatch samples at tt where a row asks for them, at ss_1v62_0c for
`thd_mismatch_ss`). Both end in SIGNOFF PASS.

| Row | Limit | Result | Where | Source |
|---|---|---|---|---|
| Midband gain at 1 kHz | 48 to 60 dB | 53.95 to 54.06 dB | all corners | extracted core |
| Passband departure, 300 Hz to 7.9 kHz | at most 3 dB | 0.31 dB worst | ff_1v98_70c | extracted core |
| Output DC from mid-supply | at most 150 mV | 11.8 mV worst | tt, 30 samples | extracted core |
| CMRR at 1 kHz | at least 60 dB | 88.2 dB worst | tt, 30 samples | extracted core |
| Input-referred noise, 300 Hz to 7.9 kHz (.noise) | at most 8 uVrms | 5.54 uVrms | tt | extracted core |
| THD, 500 uVpp at 1 kHz | at most 1 % | 0.25 % worst | ss_1v62_0c | extracted core |
| THD under mismatch (own row) | at most 1 % | 0.30 % worst | ss_1v62_0c, 30 samples | extracted core |
| Supply current | at most 40 uA | 33.3 uA | tt | extracted core |
| Spike train on a 1 mVpp 20 Hz field potential and a 5 mV electrode offset, gain of each spike | 48 to 60 dB | 53.84 to 53.93 dB at tt, 53.40 dB worst | ss_1v62_0c | extracted core |
| Servo loop phase margin | at least 60 deg | 86.2 deg worst | ff_1v98_70c | extracted core |
| Model against transistors, 1 kHz gain | at most 0.5 dB | 0.14 dB worst | ff_1v98_70c | model and extracted core |
| Model's high-pass corner (own row) | at most 60 Hz | 23.3 to 32.9 Hz | all corners | model |
| Power-up settling to within 150 mV (own row) | at most 1500 ms | 553 ms worst | ss_1v62_0c | extracted core |
| Peak supply current after power-up (own row) | at most 40 uA | 33.5 uA worst | ff_1v98_70c | extracted core |
| Gain sigma over mismatch (stretch) | at most 0.5 dB | 0.11 dB | tt, 30 samples | extracted core |
| Noise (stretch) | at most 5 uVrms | 5.54 uVrms, missed | tt | extracted core |
| Core mirror gain (own row, `core.toml`) | 4.75 to 5.25 | 4.98 to 5.00 | all corners | extracted core alone |
| Core DRC and LVS (`core.toml`) | clean, match | clean, match | | layout |
| Core area (reported only) | | 28,039 um2 (248.5 x 112.8 um) | | layout |

The high-pass corner is 27 Hz at tt (23 Hz at ss_1v62_0c, 32 Hz at
ff_1v98_70c) and the low-pass corner 38 kHz at tt, both from the `ac` bench.
The datasheet adds the integration figures (PSRR, output noise to 100 kHz,
NEF, electrode offset range, overload recovery) and the model's long
records. `make crossings` runs every bench at 20 more corners;
`doc/design_notes.rst` has its results. The noise stretch row is missed, and
`doc/design_notes.rst` records the attempt.

The spike train row comes from `signoff sim signoff/channel.toml function
--corner tt,ss_1v62_0c,ff_1v98_70c --samples 0`, run once at each corner
after the bench moved onto the field potential. Each of its 16 spikes is
judged, and the spread between them (0.09 dB at tt, 0.51 dB at ss_1v62_0c,
0.11 dB at ff_1v98_70c) shows how much the field potential bends the gain.

The `sampled_noise` bench prints and gates nothing. It folds the output
noise density to 1 MHz into 300 Hz to 7.9 kHz as an ADC sampling OUT at
31.25 kS/s would, and refers each part to the input by the gain where it
lands. `signoff sim signoff/channel.toml sampled_noise --corner
tt,ss_1v62_0c,ff_1v98_70c --samples 0` gives these figures.

| Corner | In band (uVrms) | Aliases (uVrms) | Sampled, `sampled_irn_uv` (uVrms) |
|---|---|---|---|
| tt | 5.65 | 8.16 | 9.92 |
| ss_1v62_0c | 5.25 | 7.62 | 9.26 |
| ff_1v98_70c | 6.26 | 8.76 | 10.77 |

Its in-band figure is about 2 % above the `noise` row's, because the
`noise` bench's 20-a-decade sweep ends at 7.54 kHz.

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
- `make layout` builds the matched core from `layout/boa_core.tcl` into
  `build/layout/`, and `make layout-plot` redraws `doc/boa_core_layout.png`.
- `make test` runs `make sim` first, as on a fresh clone, then the netlist
  rules, the scripts' cases and the model's testbench, checks the generated
  spike train, builds the layout and runs
  `signoff run signoff/core.toml` and `signoff run signoff/channel.toml`
  whole, as CI does.
- `make model-test` runs the model's self-checking Icarus testbench.
- `make spikes-model` drives the one-second spike train through the model,
  and `make linearity` sweeps its 1 kHz amplitude up to 1 % THD.
- `make datasheet-figures` and `make plots` remake the datasheet's
  integration figures and plots, and `make thd-points`, `make plot-linearity`
  and `make plot-spikes` the model's plots.
- `make crossings` runs every bench at the corner crossings.

The long records, the datasheet runs and the crossings run outside CI and
take minutes each.
- `signoff sim signoff/channel.toml BENCH --corner tt --samples 0` runs one
  bench at one corner while you work.

`.ci/run` installs the packages that the tests use, runs `make test` with an
empty HOME, prints `signoff/pending` and ends with a line `N passed, N
failed`. A whole run on a clean clone took 268 s on 8 cores here.
