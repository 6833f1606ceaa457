boa-probe recording channel
===========================

boa-probe is a DC-coupled recording channel for extracellular neural spikes
on SKY130. It takes a differential electrode signal biased at mid-supply and
drives a 2 pF ADC sampling capacitor with 53.8 dB of midband gain (the
specification's 54 +/- 6 dB), from a 1.62 to 1.98 V supply at 0 to 70 C, on
34 uA. The gain comes from a PMOS input pair whose currents ratioed cascode
mirrors copy 1:5 into node X, and from one common-source stage. Two
subthreshold gm-C servos hold every DC level and remove the electrode offset
without an input capacitor or trim. The X servo holds X against a replica of
the second stage's input diode and sets the high-pass corner near 105 Hz, so
field potentials reach OUT 18 to 20 dB down. The Y servo holds OUT at VREF.
A MIM capacitor at Y sets the low-pass corner near 14 kHz, which limits the
noise that an ADC at 31.25 kS/s folds into band.

Block diagram
-------------

::

   INP -[level shifter]- LSP -+ PMOS pair, 1:5 cascode NMOS mirrors (boa_core)  -+- fold mirror (boa_fold) -+
                              |                                                 |                         |
   INN -[level shifter]- LSN -+-------------------------------------------------+-------------------------+- X
                                                                                                          |
       X -[MN_L diode, M2 common source, PMOS load, 1.6 pF MIM (boa_cs)]- Y -[lvt follower (boa_buf)]- OUT -- 2 pF
       ^                                   XREF (one MN_L unit, trim)                                     |
       |                                    |        ^                                                   |
       +-- PMOS actuator <- 20 pF <- X servo: X against XREF                                             |
                                                      +-- trim <- 10.8 pF <- Y servo: OUT against VREF --+

The level shifters (``boa_ls``) move the input common mode down by one lvt
VGS so that the PMOS pair has headroom at 1.62 V. ``boa_bias`` makes every
bias line from the 1 uA at IBIAS. Both servos sit in ``boa_servo``, and the
X reference with its trim pair in ``boa_cs``. The X servo sees only the
few millivolts that X carries, so a plain lvt pair serves it linearly. The Y
servo sees the whole output swing but crosses near 20 Hz, so its share of
the distortion in band stays small. Its trim pair steers the X reference
current by up to about 25 % either way, which covers the second stage's
spread over mismatch with room to spare. Every leaf is drawn in Magic
(``doc/layout.rst``), and the channel is drawn as one macro from them.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - INP, INN
     - input
     - electrode signal, common mode at mid-supply
   * - OUT
     - output
     - to the ADC sampling capacitor (2 pF), DC level at VREF
   * - VREF
     - input
     - mid-supply reference, draws no DC current
   * - IBIAS
     - input
     - 1.0 uA sunk by the channel from a source tied to VDD

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - 0 to 70 C
   * - Bias current at IBIAS
     - 1.0 uA from VDD
   * - VREF and input common mode
     - VDD / 2, VREF through 10 kOhm in every bench
   * - Source
     - two electrodes, each 10 kOhm in series with 1 nF shunted by 100 MOhm
   * - Load
     - 2 pF

Every figure below was simulated under these conditions with the kit's
models at three corners: tt (1.8 V, 27 C), ss_1v62_0c (slow, 1.62 V, 0 C,
passives high) and ff_1v98_70c (fast, 1.98 V, 70 C, passives low). Where a
row asks for mismatch, 30 fixed-seed samples were run.

Sources of the figures
----------------------

Each figure names its source and the run that made it.

* **extracted** means the channel with six of its seven leaves extracted
  from their drawn layouts (capacitance only) and the buffer ``boa_buf`` as
  its schematic, with its deep n-well junction diodes, which the kit's
  extraction cannot make. Signoff labels these figures "schematic", because
  one leaf is a schematic.
* **schematic** means every block as a schematic.
* **model** means the real-number model ``model/boa_channel.sv``, with its
  parameters from block benches at the same corner.
* **layout** means a drawn cell alone, or the drawn macro.

The runs are:

* A: ``signoff run signoff/channel.toml`` (every row, the three corners).
* B: ``signoff run signoff/core.toml`` (the drawn core alone).
* C: ``make datasheet-figures``, which runs the ``psrr``, ``overload``,
  curve and offset benches at the three corners.
* D: ``make crossings``, every bench at 20 more corners (every process
  corner at both supply ends and both temperatures, and the passives at their
  other extreme), and ``thd``, ``dc`` and ``cmrr`` on 30 samples at five of
  them.
* E: ``make spikes-model``, ``make linearity`` and ``make thd-points``, the
  model's long records and the transistor THD points beside them.
* F: ``signoff sim signoff/channel.toml BENCH --corner
  tt,ss_1v62_0c,ff_1v98_70c --samples 0`` for a bench that no row runs at
  every corner (``noise`` and ``supply`` away from tt, ``sampled_noise``).
* G: ``make offset-range``, ``ac``, ``dc`` and ``thd`` at electrode offsets
  of -12, -8, 8 and 12 mV on 30 samples at ss_1v62_0c.
* H: ``make servo-linearity``, both servo transconductors alone.
* I: ``signoff run signoff/macro.toml`` and ``make macro-devices``, the
  whole channel drawn as one macro and extracted.
* J: ``signoff run signoff/array.toml``, the four-channel array's sequencer
  (its reset test, its bench around four channel models and its flow).
* K: ``make array-model``, four channel models and the sequencer, with the
  tt parameters of ``model/params_tt.txt``, noiseless.
* L: ``signoff run signoff/boa_mux.toml`` and ``signoff run
  signoff/boa_drv.toml``, the array's multiplexer and ADC driver alone.
* M: ``signoff run signoff/array.toml``, the array's ``.ac`` bench on the
  transistor-level array.

Specification figures
---------------------

Min and max are over the three corners unless the row names samples.

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 10 10 10 18

   * - Figure
     - Limit
     - Min
     - Typ (tt)
     - Max
     - Unit
     - Source, run
   * - Midband gain at 1 kHz
     - 48 to 60
     - 53.80
     - 53.81
     - 53.83
     - dB
     - extracted, A
   * - Gain over 30 mismatch samples at tt (``cmrr`` differential gain)
     - 
     - 53.48
     - 
     - 54.21
     - dB
     - extracted, A
   * - Gain sigma over mismatch (stretch)
     - at most 0.5
     - 
     - 0.18
     - 
     - dB
     - extracted, A
   * - Passband departure, 300 Hz to 7.9 kHz
     - at most 3
     - 1.02
     - 1.02
     - 1.08
     - dB
     - extracted, A
   * - Output DC from mid-supply, 30 samples at each corner
     - at most 150
     - 0.1
     - 5.7 (mean at tt)
     - 24.6
     - mV
     - extracted, A
   * - CMRR at 1 kHz, 30 samples at each corner
     - at least 60
     - 80.6
     - 97.9 (mean at tt)
     - 111.3
     - dB
     - extracted, A
   * - Input-referred noise, 300 Hz to 7.9 kHz
     - at most 8 (tt)
     - 5.81
     - 6.39
     - 7.22
     - uVrms
     - extracted, A at tt, F at the others
   * - Input-referred noise (stretch)
     - at most 5
     - 
     - 6.39, missed
     - 
     - uVrms
     - extracted, A
   * - THD, 500 uVpp differential at 1 kHz
     - at most 1
     - 0.063
     - 0.063
     - 0.19
     - %
     - extracted, A
   * - THD, 30 samples at ss_1v62_0c
     - at most 1
     - 0.13
     - 
     - 0.26
     - %
     - extracted, A
   * - Supply current
     - at most 40 (tt)
     - 33.5
     - 33.8
     - 34.0
     - uA
     - extracted, A at tt, F at the others
   * - Spike train on a field potential, gain of each of 16 spikes
     - 48 to 60
     - 53.76
     - 53.78 to 53.79
     - 53.82
     - dB
     - extracted, A
   * - Servo loop phase margin, the smaller of the X and Y servos
     - at least 60
     - 76.1
     - 77.3
     - 78.3
     - deg
     - extracted, A
   * - Model against transistors, 1 kHz gain
     - at most 0.5
     - 0.000
     - 0.003
     - 0.026
     - dB
     - model and extracted, A
   * - Core mirror gain on real loads
     - 4.75 to 5.25
     - 4.98
     - 4.99
     - 5.00
     - A/A
     - layout, B
   * - Core DRC and LVS
     - clean, match
     - 
     - clean, match
     - 
     - 
     - layout, B
   * - Core area (reported only)
     - 
     - 
     - 28,039 (248.5 x 112.8)
     - 
     - um2
     - layout, B

The stretch noise row is out of reach at this supply current:
``doc/design_notes.rst`` gives the attempts and the breakdown. The noise
rose from 5.54 to 6.44 uVrms at tt when the X servo took over the high-pass
corner, since its shot noise reaches X within the loop's bandwidth, and is
6.39 uVrms with the leaves drawn.

Over the 20 crossings of run D, on the same netlist, every row holds: the
gain stays within 53.57 to 54.09 dB, the passband within 1.46 dB, THD at most
0.23 % (0.37 % on the field potential), the noise 5.77 to 7.27 uVrms, the
phase margin at least 75.2 deg, the high-pass corner 84 to 127 Hz, the
low-pass corner 12.1 to 16.9 kHz and the output within 7.7 mV of mid-supply
with 12 mV of second-stage offset. With 30 samples at five of them, THD
stays at most 0.30 %, the output within 25.6 mV of mid-supply and CMRR at
least 79.8 dB. ``doc/design_notes.rst`` gives where each worst case lies.

.. figure:: plot_gain.png
   :width: 90%

   Gain against frequency at the three corners, extracted (``make plots``).

Output level under mismatch
---------------------------

The Y servo holds OUT at VREF through a trim pair at XREF, which steers the
second stage's current by up to about 25 % either way. The ``dc`` bench's
``skew`` parameter stands for a second-stage mismatch with a source of 12 mV, about five times
the spread over mismatch, in series with the X servo's sense input. These
rows are the project's own, in run A:

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 10 10 10 18

   * - Figure
     - Limit
     - ss_1v62_0c
     - tt
     - ff_1v98_70c
     - Unit
     - Source, run
   * - Y servo's output from the nearer rail, worst of 30 samples
     - at least 0.1
     - 0.52
     - 0.76
     - 0.87
     - V
     - extracted, A (``trim_range``)
   * - Output DC from mid-supply with 12 mV of second-stage offset, worse sign
     - at most 150
     - 5.1
     - 0.7
     - 7.0
     - mV
     - extracted, A (``trim_reach``)
   * - Y servo's output from the nearer rail at the same offsets
     - at least 0.1
     - 0.45
     - 0.71
     - 0.80
     - V
     - extracted, A (``trim_reach_rail``)

Over 1000 samples at ff_1v98_70c (``make dc-spread``), OUT stays within
26.3 mV of mid-supply and the Y servo's output at least 0.85 V from either
rail.

Recording conditions
--------------------

These rows are the project's own. They hold the channel under the inputs
that a recording brings, in run A at the three corners.

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 10 10 10 18

   * - Figure
     - Limit
     - ss_1v62_0c
     - tt
     - ff_1v98_70c
     - Unit
     - Source, run
   * - High-pass corner (-3 dB from the 1 kHz gain)
     - 80 to 200
     - 98.8
     - 105.0
     - 106.7
     - Hz
     - extracted, A (``hp_corner``)
   * - Low-pass corner (-3 dB from the 1 kHz gain)
     - 12 to 20
     - 14.21
     - 14.48
     - 14.31
     - kHz
     - extracted, A (``lp_corner``)
   * - THD of a 500 uVpp 1 kHz tone on a 1 mVpp 20 Hz field potential, worst of four windows
     - at most 1
     - 0.36
     - 0.20
     - 0.20
     - %
     - extracted, A (``thd_field_potential``)
   * - The field potential alone at OUT
     - 
     - 65
     - 55
     - 47
     - mVpp
     - extracted, A (``lfp``)
   * - THD, 500 uVpp differential at 300 Hz
     - at most 1
     - 0.18
     - 0.073
     - 0.14
     - %
     - extracted, A (``thd_300hz``)
   * - Power-up, supply ramp to OUT within 150 mV of mid-supply
     - at most 1500
     - 12.2
     - 5.3
     - 11.6
     - ms
     - extracted, A
   * - Peak supply current after power-up
     - at most 40
     - 33.5
     - 33.8
     - 34.0
     - uA
     - extracted, A
   * - Model's high-pass corner
     - 80 to 200
     - 121.1
     - 131.4
     - 137.4
     - Hz
     - model, A
   * - Model against transistors, THD at 1.5 mVpp and 1 kHz
     - at most 3
     - 2.99
     - 1.98
     - 1.61
     - dB
     - model and extracted, A

The field-potential bench (``benches/lfp.sp``) runs twice, with the tone
and without it, and ``benches/tone_windows.py`` takes the tone's THD from
the difference over one tone period in four windows, 1, 13, 26 and 38 ms
into the field potential's second period. Before the servo was split, the
same case gave 3.4 % at ss_1v62_0c.

The high-pass response is that of the two servos nested, a second order
below the corner, so a 20 Hz field potential reaches OUT 18 to 20 dB below
the 1 kHz gain (``make plots``, gain curve). The X servo's own loop crosses
at 139 to 162 Hz and the Y servo's at 19 to 25 Hz (``stability``, run F).

Electrode offset
----------------

The X servo's PMOS actuator takes up the electrode offset and the first
stage's own offset at X. It only sources current, so the range is wider on
the positive side. Run G holds these on every one of 30 samples at
ss_1v62_0c:

.. list-table::
   :header-rows: 1

   * - Electrode offset
     - -12 mV
     - -8 mV
     - +8 mV
     - +12 mV
   * - Gain at 1 kHz, dB
     - 53.40 to 54.20
     - 53.43 to 54.23
     - 53.38 to 54.15
     - 53.32 to 54.08
   * - Passband departure, dB
     - at most 1.16
     - at most 1.13
     - at most 1.05
     - at most 1.03
   * - Output DC from mid-supply, mV
     - at most 16.6
     - at most 16.6
     - at most 16.6
     - at most 16.6
   * - THD at 1 kHz, %
     - at most 0.25
     - at most 0.25
     - at most 0.26
     - at most 0.26
   * - High-pass corner, Hz
     - 32 to 47
     - 56 to 73
     - 116 to 137
     - 126 to 148

So the channel holds an electrode offset of +-12 mV on every sample with the
specification's rows met, but on the negative side the high-pass corner
falls as the actuator's current falls: below the 80 Hz of the ``hp_corner``
row at -8 mV. Field potentials then reach OUT less attenuated. At
nominal, the gain and passband rows hold from -16 mV (ss_1v62_0c) or -18 mV
(tt) to beyond +20 mV (run C). A wider range needs a bidirectional
actuator.

Integration figures
-------------------

These figures bind no row, but you need them to place the channel beside an
ADC.

.. list-table::
   :header-rows: 1
   :widths: 36 12 12 12 10 18

   * - Figure
     - ss_1v62_0c
     - tt
     - ff_1v98_70c
     - Unit
     - Source, run
   * - Input-referred noise, 300 Hz to 7.9 kHz, with the aliases of an ADC at 31.25 kS/s
     - 6.59
     - 7.24
     - 8.14
     - uVrms
     - extracted, F (``sampled_noise``)
   * - The part of it folded in from above 15.6 kHz
     - 3.11
     - 3.41
     - 3.75
     - uVrms
     - extracted, F
   * - Output noise, 10 Hz to 100 kHz
     - 4.90
     - 5.39
     - 6.07
     - mVrms
     - extracted, C
   * - The same, referred to the input by the 1 kHz gain
     - 10.0
     - 11.0
     - 12.3
     - uVrms
     - extracted, C
   * - Noise efficiency factor, 300 Hz to 7.9 kHz
     - 16.1
     - 16.2
     - 16.1
     -
     - extracted, C
   * - PSRR at 1 kHz
     - 53.8
     - 63.2
     - 63.4
     - dB
     - extracted, C
   * - Recovery after a 20 mV, 20 ms input overload
     - 5.5
     - 4.9
     - 4.6
     - ms
     - extracted, C
   * - X servo's input swing for 500 uVpp at 1 kHz
     - 1.82
     - 1.77
     - 1.72
     - mVpp
     - extracted, A (``thd``)

``benches/sampled_noise.py`` folds the output noise density of ``.noise``,
from 10 Hz to 1 MHz, into 300 Hz to 7.9 kHz as an ADC sampling OUT at
31.25 kS/s would, and refers each part to the input by the gain at the
frequency where it lands. It leaves out the ADC's own noise. Before the
capacitor at Y the same figure was 9.9 uVrms at tt, on the channel with only
its core drawn.

PSRR is lowest at ss_1v62_0c, because the second stage's PMOS load, whose
gate follows VDD, has the least headroom there and its output conductance
carries the supply onto Y. Above the high-pass corner the servos do not
correct it.

After an overload the X servo takes up the first stage's excursion within
a few of its time constants, so recovery takes about 5 ms.

Servo transconductors alone (run H), driven at 1 kHz with each loop closed
at DC through 1 GOhm:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_1v62_0c
     - tt
     - ff_1v98_70c
   * - X servo, Gm at +-10 mV against +-1 mV
     - 0.993
     - 0.994
     - 0.996
   * - X servo, output THD at +-1 mV
     - 0.013 %
     - 0.008 %
     - 0.014 %
   * - Y servo, Gm at +-125 mV against +-1 mV
     - 0.81
     - 0.83
     - 0.86
   * - Y servo, Gm at +-250 mV against +-1 mV
     - 0.57
     - 0.60
     - 0.64

.. figure:: plot_noise.png
   :width: 90%

   Input-referred noise density at tt, extracted (``make plots``).

Noise by block
--------------

The ``noise`` bench prints each block's share of the input-referred noise
at tt (run A). The extracted leaves lose their device names, so the shares
come by block.

.. list-table::
   :header-rows: 1

   * - Block
     - uVrms, 300 Hz to 7.9 kHz
   * - core: input pair and 1:5 mirror bank
     - 4.23
   * - servos and their replica and reference lines
     - 3.03
   * - level shifters
     - 2.64
   * - fold mirror and tail
     - 1.85
   * - second stage, its load and its X reference
     - 1.57
   * - bias lines
     - 0.90
   * - buffer
     - 0.01
   * - total
     - 6.39

The real-number model
---------------------

``model/boa_channel.sv`` is one module with a real input (the differential
input in volts) and a real output (OUT less its reference, in volts), run at
a 1 us step in Icarus. Its equations are those of the channel:

* midband gain = LS_GAIN x CORE_GM x Y_RES x BUF_GAIN (level shifter, the
  pair's transconductance through the 1:5 mirrors, the second stage's
  transresistance, the buffer);
* the X servo, which moves X's current towards the Y servo's demand at the
  rate of its own corner X_SERVO_HZ;
* the Y servo, which integrates OUT's distance from its balance point at
  SERVO_GM_HZ x Y_RES x BUF_GAIN, its current clipped at SERVO_I_MAX;
* so a high-pass response s^2 / (s^2 + a s + a b), with a and b the X and Y
  servos' corners;
* one low-pass corner LP_HZ, the -3 dB point of the core's and the second
  stage's poles;
* second- and third-order terms A2 and A3 at Y, fitted with their signs to
  the ``thd`` bench's HD2, HD3 and phases at 500 uVpp, less the knees'
  share;
* knees where the second stage's gain halves, and a swing clip, from a
  swing bench;
* an output offset OFFSET_V, the Y servo's balance point;
* an input noise NOISE_VHZ, white, drawn by ``$dist_normal`` at a fixed seed.

The model bench (``model`` in ``signoff/channel.toml``, run A) simulates, at
each corner, the level shifters and core into X, the second stage with the
buffer and both servos (each loop broken in turn for its corner), the Y
servo's transconductor alone, the swing of the second stage and buffer, the
channel's ``noise`` bench for the density and its ``thd`` bench for the fit.
It then runs the model at 1 kHz against the channel's ``ac`` bench, and at
1.5 mVpp, a tone not used in the fit, against the ``thd`` bench.

.. list-table::
   :header-rows: 1

   * - Parameter
     - ss_1v62_0c
     - tt
     - ff_1v98_70c
     - Unit
   * - LS_GAIN
     - 0.841
     - 0.848
     - 0.852
     - V/V
   * - CORE_GM
     - 139
     - 129
     - 117
     - uS
   * - Y_RES
     - 4.27
     - 4.59
     - 5.05
     - MOhm
   * - BUF_GAIN
     - 0.988
     - 0.988
     - 0.987
     - V/V
   * - X_SERVO_HZ
     - 139.2
     - 152.5
     - 161.8
     - Hz
   * - Y servo corner (SERVO_GM_HZ x Y_RES x BUF_GAIN)
     - 18.6
     - 21.7
     - 25.3
     - Hz
   * - SERVO_I_MAX
     - 8.4
     - 10.0
     - 11.9
     - pA
   * - High-pass corner
     - 121.1
     - 131.4
     - 137.4
     - Hz
   * - LP_HZ
     - 13.8
     - 14.0
     - 13.8
     - kHz
   * - OFFSET_V
     - 5.0
     - 0.6
     - -6.8
     - mV
   * - NOISE_VHZ
     - 67
     - 73
     - 83
     - nV/sqrt(Hz)
   * - A2
     - -9.1
     - 5.1
     - 9.4
     - 1/V
   * - A3
     - -2.62e4
     - -1.23e4
     - -8.26e3
     - 1/V2
   * - Model gain at 1 kHz
     - 53.77
     - 53.81
     - 53.83
     - dB
   * - Transistor gain at 1 kHz
     - 53.80
     - 53.81
     - 53.83
     - dB
   * - Model THD at 1.5 mVpp and 1 kHz
     - 3.49
     - 0.40
     - 0.37
     - %
   * - Transistor THD at 1.5 mVpp and 1 kHz
     - 2.47
     - 0.32
     - 0.31
     - %

The model's high-pass corner lies 22 to 31 Hz above the channel's ``ac``
figure. The model takes each servo's corner from that servo's loop in the
block bench, while the channel's corner is read off the whole response.

The model's long records (run E, tt parameters from
``model/params_tt.txt``):

.. list-table::
   :header-rows: 1

   * - Record
     - Figure
     - Result
   * - One-second spike train on a 1 mVpp 20 Hz field potential and a 5 mV
       electrode offset, 60 to 100 uV spikes
     - gain in 300 Hz to 7.9 kHz
     - 53.78 dB
   * -
     - spike peak over output noise, model band
     - 17.0 dB
   * -
     - spike peak over output noise, 300 Hz to 7.9 kHz
     - 22.0 dB
   * - Linearity sweep at 1 kHz, from 100 uVpp
     - 1 % THD point, model
     - 1.785 mVpp
   * -
     - 1 % THD, transistors (``make thd-points``)
     - between 1 and 2 mVpp at tt (0.12 % at 1 mVpp, 1.09 % at 2 mVpp),
       just above 1 mVpp at ss_1v62_0c (0.77 % at 1 mVpp)

.. figure:: plot_linearity.png
   :width: 90%

   THD against input amplitude, model and transistors (``make
   plot-linearity``).

.. figure:: plot_spikes.png
   :width: 90%

   A stretch of the one-second spike train on its field potential through the
   model, with noise (``make plot-spikes``).

Layout
------

.. figure:: boa_channel_layout.png
   :width: 100%

   The channel drawn as one macro, 428.88 x 218.72 um (``make layout-plot``).

Every leaf is drawn in Magic from the kit's device generators with the
matching it needs, and the channel is one macro of the seven leaves,
93,806 um2 (run I). ``doc/layout.rst`` gives each leaf's floorplan, area and
checks.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Source, run
   * - Macro area
     - 93,806 um2 (budget 100,000)
     - layout, I
   * - Macro DRC
     - no violation
     - layout, I
   * - Macro LVS
     - open on the buffer's junction diodes, which the kit's extraction
       cannot make; 310 devices and 7 ports match without them
     - layout, I
   * - Macro gain at 1 kHz, whole macro extracted
     - 53.80 to 53.83 dB
     - extracted macro, I
   * - Gain change, whole macro against leaves extracted
     - at most 0.0008 dB (budget 0.2 dB)
     - extracted macro and leaves, I and A

Four-channel array
------------------

``boa_array4`` (``top/boa_array4.spice``) holds four channel tiles on one
shared bias, the multiplexer ``boa_mux``, the ADC driver ``boa_drv`` and the
sequencer ``boa_seq`` as its routed gate netlist of the kit's standard
cells. The shared block ``boa_bias_shared`` makes only the reference on
IBIAS, PBT, NCAS and PCAS, from one 1.0 uA at IBIAS for the whole array.
Each tile's own ``boa_bias_tile`` makes its Y-load line PBL and its servo
lines ISRV and PACT, so that no integrator returns to a node that another
tile drives.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - IN0P, IN0N to IN3P, IN3N
     - input
     - each tile's electrode signal, common mode at mid-supply
   * - VREF
     - input
     - mid-supply reference, through 10 kOhm
   * - IBIAS
     - input
     - 1.0 uA for the whole array, sunk from a source tied to VDD
   * - ADC
     - output
     - to the ADC's 2 pF sampling capacitor
   * - CLK, RST_N, EN
     - input
     - the sequencer's 500 kHz clock, reset and enable
   * - CH[1:0], SAMPLE
     - output
     - the channel on ADC, and the sample strobe

Run M is ``signoff run signoff/array.toml``. Its ``array_ac`` bench runs
the transistor-level array (drawn leaves extracted, the bias blocks and the
buffer as schematics) in ``.ac`` with the sequencer held in reset, driving
one tile at a time. Its ``array_supply`` bench runs the array for 110 us
from the operating point, with the sequencer's gate netlist clocked at
500 kHz through kit buffers and released from reset after two clocks, and
takes the mean supply current over three frames.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_1v62_0c
     - tt
     - ff_1v98_70c
     - Run
   * - Each tile's gain at 1 kHz
     - 48 to 60 dB
     - 53.80
     - 53.81
     - 53.83
     - M
   * - Each tile's high-pass corner
     - 80 to 200 Hz
     - 98.9
     - 105.3
     - 107.1
     - M
   * - Worst continuous crosstalk at 1 kHz, every pair of tiles
     - at most -60 dB
     - -88.1
     - -88.4
     - -86.9
     - M
   * - Array supply current, three frames with the sequencer running, IBIAS included
     - at most 140 uA (tt)
     -
     - 132.2
     -
     - M
   * - Array supply current at the operating point, sequencer in reset
     -
     - 131.1
     - 132.0
     - 132.9
     - M

The tiles are identical without mismatch, so the four tiles give the same
gain and corner. The clocked transients that would judge the memory
between samples and the settling at ADC are not built yet
(``signoff/pending``). The sampled gain comes from the model (run K). The
model's run of the power-up with the sequencer is not made yet.

Four-channel array: sequencer
-----------------------------

The sequencer ``boa_seq`` (``rtl/boa_seq.sv``) will multiplex the four
channels of a four-channel array onto one ADC input. Each channel gets a
slot of four clocks, channels 0 to 3 in turn. At the 500 kHz clock a slot is
8 us, so each channel is sampled at 31.25 kS/s.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - CLK
     - input
     - 500 kHz clock, rising edge
   * - RST_N
     - input
     - active-low reset, may change at any time
   * - EN
     - input
     - enable, may change at any time
   * - SEL[3:0]
     - output
     - one-hot gate select of the multiplexer, low on each slot's first clock
   * - CH[1:0]
     - output
     - the channel of the present slot
   * - SAMPLE
     - output
     - high on each slot's last clock

.. list-table::
   :header-rows: 1

   * - Clock of the slot
     - 0
     - 1
     - 2
     - 3
   * - SEL
     - 0000
     - bit CH
     - bit CH
     - bit CH
   * - SAMPLE
     - 0
     - 0
     - 0
     - 1

While RST_N or EN is low, every output is low. Their release passes two
flip-flops, so slot 0 starts on the second rising edge after both are high and
SEL[0] rises one clock later. Every output comes from a flip-flop, so SEL does
not glitch. Take the ADC's sample while SAMPLE is high, for example on CLK's
falling edge in that clock, when SEL and CH are steady.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Run
   * - Reset test failures, RTL and routed netlist
     - 0 and 0
     - J
   * - Failures of the bench around four channel models
     - 0
     - J
   * - DRC and antenna violations after routing
     - 0 and 0
     - J
   * - Worst setup and hold slack, ss 1.60 V -40 C, 5 % derate
     - 1597.1 ns and 0.66 ns
     - J
   * - Worst setup and hold slack, ff 1.95 V -40 C, 5 % derate
     - 1598.9 ns and 0.16 ns
     - J
   * - Standard-cell area
     - 599 um2 in a 60 x 60 um die, 59 cells with 16 tap cells
     - J (``make flow``)
   * - Spike gain of each channel from its samples, one-second record of four
       seeded spike trains on field potentials
     - 53.78 dB on each channel
     - K
   * - Sampled gain at 1 kHz, 500 uVpp
     - 53.78 dB on each channel, as the model without the sequencer
     - K

The kit has no sky130hd Liberty at 0 C or 70 C, so the slack figures use the
-40 C views at 1.60 and 1.95 V, and both use the flow's one nominal
extraction.

Four-channel array: multiplexer and ADC driver
----------------------------------------------

The multiplexer ``boa_mux`` and the ADC driver ``boa_drv`` are drawn and
signed off alone (run L: ``signoff run signoff/boa_mux.toml`` and
``signoff run signoff/boa_drv.toml``, extracted, at the three corners).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_1v62_0c
     - tt
     - ff_1v98_70c
   * - Multiplexer on-resistance over 0.5 to 1.15 V at 1.62 V, scaled to the supply
     - 1.18 to 78.4 kOhm
     - 0.76 to 4.57 kOhm
     - 0.59 to 1.07 kOhm
   * - Kick on the selected channel's OUT after a 0.6 V step, multiplexer and driver, channel modelled as 67 kOhm and 0.75 pF
     - 40.9 mV
     - 43.9 mV
     - 46.2 mV
   * - Driver supply current, its own bias branch included
     - 4.43 uA
     - 4.45 uA
     - 4.46 uA
   * - Driver settling error 6 us after a select (limit 0.5 mV)
     - below the simulator's tolerance
     - below the simulator's tolerance
     - below the simulator's tolerance
   * - Time to within 0.5 mV after a 0.6 V step, worse direction
     - 2.15 us
     - 2.02 us
     - 1.99 us
   * - Driver phase margin, 2 pF / no load, worst level
     - 84.8 / 76.2 deg
     - 84.6 / 74.8 deg
     - 84.5 / 73.6 deg
   * - Driver offset over the range, systematic
     - +0.57 to -0.96 mV
     - +0.17 to -1.19 mV
     - -0.18 to -1.45 mV
   * - Driver offset sigma, 30 samples at tt
     - not run
     - 2.2 mV
     - not run
   * - Area (``make layout``)
     - multiplexer 244 um2, driver 2,080 um2
     -
     -

What was not run
----------------

* The channel's benches run on the extracted leaves, without the wiring
  between them, which only the macro carries (run I). The buffer runs as its
  schematic.
* Extraction is capacitance only.
* ngspice has no periodic noise. The noise figures come from ``.noise`` at
  the operating point, and transient benches are noiseless.
* PSRR, overload and the noise to 100 kHz were run at the three corners
  only, and without mismatch. The offset range over mismatch was run at
  ss_1v62_0c only.
* The field-potential and 300 Hz rows were run without mismatch.
* The output DC over 1000 samples (``make dc-spread``) was run at
  ff_1v98_70c only. At the other corners the trim's reach rests on 30
  samples and on the ``dc`` bench's ``skew`` source, which stands for the
  second stage's mismatch as one VGS difference.
