# boa-probe

boa-probe is a low-power recording channel for extracellular neural spikes on
SKY130. It takes a differential electrode signal biased at mid-supply and
drives a 2 pF ADC sampling capacitor with 54 dB of nominal midband gain, from
a 1.62 to 1.98 V supply at 0 to 70 C. The gain comes from ratioed cascode
current mirrors (1:5) and one common-source stage. A subthreshold gm-C servo
holds the high-impedance node X, and with it every DC level, so the channel
needs no input capacitor and no trim.

```
 INP -[LS]- LSP -+  PMOS pair, 1:5 high-swing cascode       +- fold mirror (1:1, low-voltage cascode) -+
                 |  NMOS mirrors (boa_core)                  |                                          |
 INN -[LS]- LSN -+-------------------------------------------+------------------------------------------+-- X
                                                                                                            |
      X -[MN_L diode, M2 common source, weak-inversion PMOS load (boa_cs)]- Y -[lvt follower, body on OUT (boa_buf)]- OUT -- 2 pF
      ^                                                                                                              |
      +---- PMOS actuator <- 20 pF MIM to VDD <- wide-range lvt OTA (VREF +, OUT -) (boa_servo) ---------------------+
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
| `top/` | `boa_channel.spice`, which wires the leaves (and `boa_channel_loop`, the same channel with the servo's sense input on its own port for the loop-gain bench) |
| `benches/` | one ngspice deck a bench, and the electrode model |
| `signoff/` | `channel.toml`, the copy of the locked limits, `pending` and the p-well junction model bridge |
| `doc/` | `design_review.rst`, `port_note.rst`, `design_notes.rst` |
| `tests/` | netlist rules and their cases, the spike-train generator and its output |

## Results

Every figure below comes from the schematic blocks, since the matched core
is not drawn yet. The run is `signoff run signoff/channel.toml` (whole: the
corners tt, ss_1v62_0c and ff_1v98_70c, and 30 fixed-seed mismatch samples at
tt where a row asks for them).

| Row | Limit | Result | Where |
|---|---|---|---|
| Midband gain at 1 kHz | 48 to 60 dB | 53.90 to 53.93 dB | all corners |
| Passband departure, 300 Hz to 7.9 kHz | at most 3 dB | 0.21 dB worst | ff_1v98_70c |
| Output DC from mid-supply | at most 150 mV | 51 mV worst | tt, 30 samples |
| CMRR at 1 kHz | at least 60 dB | 89.6 dB worst | tt, 30 samples |
| Input-referred noise, 300 Hz to 7.9 kHz (.noise) | at most 8 uVrms | 7.16 uVrms | tt |
| THD, 500 uVpp at 1 kHz | at most 1 % | 0.70 % worst | ss_1v62_0c |
| Supply current | at most 40 uA | 31.3 uA | tt |
| Spike train, recovered gain | 48 to 60 dB | 54.00 dB at tt, 53.95 to 54.02 dB | all corners |
| Servo loop phase margin | at least 60 deg | 90.2 deg worst | ss_1v62_0c |
| Power-up settling to within 150 mV | at most 1500 ms (own row) | 963 ms worst | ss_1v62_0c |
| Peak supply current after power-up | at most 40 uA (own row) | 31.7 uA worst | ff_1v98_70c |
| Gain sigma over mismatch (stretch) | at most 0.5 dB | 0.16 dB | tt, 30 samples |
| Noise (stretch) | at most 5 uVrms | 7.16 uVrms, missed | tt |

The high-pass corner is 35 Hz at tt (31 Hz at ss_1v62_0c, 45 Hz at
ff_1v98_70c) and the low-pass corner near 77 kHz at tt, both from the `ac`
bench.
The model agreement row, the drawn core and the extracted-core runs are not
built yet. `signoff/pending` lists them with everything else that is open.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine
(read `signoff help`). It runs every bench at its corners and samples and
holds each figure to the specification's limits in
`signoff/channel.limits.toml`. Its last line is the verdict, and only
SIGNOFF PASS is signed off. While items stay in `signoff/pending` the verdict
is SIGNOFF OPEN.

## Use

You need ngspice 45, the sky130A kit under `$PDK_ROOT`, Python 3, make and
`signoff`.

- `make sim` runs the spike train through the channel at tt and prints the
  recovered spike gain (`spike_gain_db`).
- `make test` runs the netlist rules, checks the generated spike train and
  runs `signoff run signoff/channel.toml` whole, as CI does.
- `signoff sim signoff/channel.toml BENCH --corner tt --samples 0` runs one
  bench at one corner while you work.

`.ci/run` installs the packages that the tests use, runs `make test` with an
empty HOME, prints `signoff/pending` and ends with a line `N passed, N
failed`. A whole run took 31 s on 8 cores here.
