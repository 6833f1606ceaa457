boa-probe recording channel
===========================

boa-probe is a DC-coupled recording channel for extracellular neural spikes
on SKY130. It takes a differential electrode signal biased at mid-supply and
drives a 2 pF ADC sampling capacitor with 54 dB of midband gain, from a 1.62
to 1.98 V supply at 0 to 70 C, on 33 uA. The gain comes from a PMOS input
pair whose currents ratioed cascode mirrors copy 1:5 into node X, and from
one common-source stage. A subthreshold gm-C servo compares the output with
VREF and feeds a correcting current into X. It holds every DC level, removes
the electrode offset without an input capacitor or trim, and sets the
high-pass corner.

Block diagram
-------------

::

   INP -[level shifter]- LSP -+ PMOS pair, 1:5 cascode NMOS mirrors (boa_core)  -+- fold mirror (boa_fold) -+
                              |                                                 |                         |
   INN -[level shifter]- LSN -+-------------------------------------------------+-------------------------+- X
                                                                                                          |
       X -[MN_L diode, M2 common source, weak-inversion PMOS load (boa_cs)]- Y -[lvt follower (boa_buf)]- OUT -- 2 pF
       ^                                                                                                   |
       +-- PMOS actuator <- 20 pF integrator on PACT <- symmetric lvt OTA, VREF +, OUT - (boa_servo) -------+

The level shifters (``boa_ls``) move the input common mode down by one lvt
VGS so that the PMOS pair has headroom at 1.62 V. ``boa_bias`` makes every
bias line from the 1 uA at IBIAS. The matched core ``boa_core`` is drawn in
Magic (``doc/layout.rst``); the other blocks are schematics.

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

* **extracted** means the channel with the drawn ``boa_core`` extracted
  (capacitance only) and the other six blocks as schematics with estimated
  wire loads. Signoff labels these figures "schematic", because not every
  block is drawn.
* **schematic** means every block as a schematic.
* **model** means the real-number model ``model/boa_channel.sv``, with its
  parameters from block benches at the same corner.
* **layout** means the drawn core alone.

The runs are:

* A: ``signoff run signoff/channel.toml`` (every row, the three corners).
* B: ``signoff run signoff/core.toml`` (the drawn core alone).
* C: ``make datasheet-figures``, which runs the ``psrr``, ``overload``,
  curve and offset benches at the three corners.
* D: ``make crossings``, every bench at 20 more corners (every process
  corner at both supply ends and both temperatures, and the passives at their
  other extreme), and ``thd``, ``dc`` and ``cmrr`` on 30 samples at five of
  them.
* E: ``make spikes-model`` and ``make linearity``, the model's long records.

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
     - 53.95
     - 54.01
     - 54.06
     - dB
     - extracted, A
   * - Gain over 30 mismatch samples at tt
     -
     - 53.81
     -
     - 54.21
     - dB
     - extracted, A
   * - Gain sigma over mismatch (stretch)
     - at most 0.5
     -
     - 0.11
     -
     - dB
     - extracted, A
   * - Passband departure, 300 Hz to 7.9 kHz
     - at most 3
     - 0.28
     - 0.30
     - 0.31
     - dB
     - extracted, A
   * - Output DC from mid-supply, 30 samples at tt
     - at most 150
     - 0.1
     - 3.5 (mean)
     - 11.8
     - mV
     - extracted, A
   * - CMRR at 1 kHz, 30 samples at tt
     - at least 60
     - 88.2
     - 98.0 (mean)
     - 103.7
     - dB
     - extracted, A
   * - Input-referred noise, 300 Hz to 7.9 kHz
     - at most 8 (tt)
     - 5.15
     - 5.54
     - 6.14
     - uVrms
     - extracted, A at tt, C at the others
   * - Input-referred noise (stretch)
     - at most 5
     -
     - 5.54, missed
     -
     - uVrms
     - extracted, A
   * - THD, 500 uVpp differential at 1 kHz
     - at most 1
     - 0.031
     - 0.031
     - 0.25
     - %
     - extracted, A
   * - THD, 30 samples at ss_1v62_0c
     - at most 1
     - 0.22
     -
     - 0.30
     - %
     - extracted, A
   * - Supply current
     - at most 40 (tt)
     - 33.0
     - 33.3
     - 33.5
     - uA
     - extracted, A at tt, C at the others
   * - Spike train, recovered gain
     - 48 to 60
     - 53.90
     - 53.93
     - 53.97
     - dB
     - extracted, A
   * - Servo loop phase margin
     - at least 60
     - 86.2
     - 86.5
     - 86.8
     - deg
     - extracted, A
   * - Model against transistors, 1 kHz gain
     - at most 0.5
     - 0.08
     - 0.09
     - 0.14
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
``doc/design_notes.rst`` gives the attempt and the breakdown.

Over the 20 crossings of run D, on the same extracted netlist, the gain
stays within 53.71 to 54.35 dB, the passband within 0.33 dB, THD at most
0.29 % (fs_1v62_0c), the noise 5.07 to 6.24 uVrms, the phase margin at least
85.8 deg and power-up at most 558 ms. With 30 samples at five of them, THD
stays at most 0.35 %, the output within 16.3 mV of mid-supply and CMRR at
least 79.8 dB.

.. figure:: plot_gain.png
   :width: 90%

   Gain against frequency at the three corners, extracted (``make plots``).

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
   * - High-pass corner (-3 dB)
     - 22.5
     - 26.8
     - 31.9
     - Hz
     - extracted, A (``ac``)
   * - Low-pass corner (-3 dB)
     - 39.3
     - 37.7
     - 34.6
     - kHz
     - extracted, C
   * - Output noise, 10 Hz to 100 kHz
     - 6.10
     - 6.57
     - 7.19
     - mVrms
     - extracted, C
   * - The same, referred to the input by the 1 kHz gain
     - 12.2
     - 13.1
     - 14.2
     - uVrms
     - extracted, C
   * - Noise efficiency factor, 300 Hz to 7.9 kHz
     - 14.4
     - 14.1
     - 13.7
     -
     - extracted, C
   * - PSRR at 1 kHz
     - 54.7
     - 61.0
     - 60.8
     - dB
     - extracted, C
   * - Electrode DC offset held, negative side
     - -16
     - -18
     - beyond -20
     - mV
     - extracted, C
   * - Electrode DC offset held, positive side
     - beyond 20
     - beyond 20
     - beyond 20
     - mV
     - extracted, C
   * - Power-up, supply ramp to OUT within 150 mV of mid-supply
     - 553
     - 452
     - 355
     - ms
     - extracted, A
   * - Peak supply current after power-up
     - 33.0
     - 33.3
     - 33.5
     - uA
     - extracted, A
   * - Recovery after a 20 mV, 20 ms input overload
     - 10.9
     - 14.3
     - 17.6
     - ms
     - extracted, C

The low-pass corner is set by the mirrors' gate capacitance and the Y node,
not by a designed filter. An ADC that samples at tens of kS/s folds the
output noise between 7.9 kHz and its Nyquist frequency into band: the
channel's noise to 100 kHz is about 2.4 times its in-band noise. Place an
anti-alias filter ahead of the ADC, or sample fast and filter digitally.

The offset rows give the largest electrode DC offset in 1 mV steps, up to
20 mV either way, at which the gain and passband rows still hold (``ac`` at
``offset``). The servo's actuator nears the end of its range first on the
negative side, where the high-pass corner falls below 10 Hz from -12 mV at
ss_1v62_0c before the rows fail.

PSRR is lowest at ss_1v62_0c, because the second stage's PMOS load, whose
gate follows VDD, has the least headroom there and its output conductance
carries the supply onto Y. Above the high-pass corner the servo does not
correct it.

After an overload the servo's integrator has moved only as far as its
10 pA output allows during the overload, so recovery takes about as long as
the overload did, less than the 20 ms here.

.. figure:: plot_noise.png
   :width: 90%

   Input-referred noise density at tt, extracted (``make plots``).

Noise by device group
---------------------

The ``noise`` bench prints each device group's share of the input-referred
noise at tt (run A). The extracted core loses its device names, so its pair
and mirror bank appear together.

.. list-table::
   :header-rows: 1

   * - Group (both sides)
     - uVrms, 300 Hz to 7.9 kHz
   * - core: input pair and 1:5 mirror bank
     - 4.15
   * - level-shifter followers
     - 2.30
   * - fold mirror
     - 1.82
   * - second stage (MN_L, M2)
     - 1.45
   * - level-shifter sinks
     - 1.18
   * - servo and its replica line
     - 0.88
   * - Y load and its bias line
     - 0.77
   * - bias lines
     - 0.14
   * - total
     - 5.54

The real-number model
---------------------

``model/boa_channel.sv`` is one module with a real input (the differential
input in volts) and a real output (OUT less its reference, in volts), run at
a 1 us step in Icarus. Its equations are those of the channel:

* midband gain = LS_GAIN x CORE_GM x Y_RES x BUF_GAIN (level shifter, the
  pair's transconductance through the 1:5 mirrors, the second stage's
  transresistance, the buffer);
* high-pass corner = SERVO_GM_HZ x Y_RES x BUF_GAIN, from the servo's
  integrating transconductance;
* one low-pass corner LP_HZ, the -3 dB point of the core's and the second
  stage's poles;
* an output offset OFFSET_V, the servo's balance point;
* an input noise NOISE_VHZ, white, drawn by ``$dist_normal`` at a fixed seed;
* a third-order compression x - C3 x^3 at the input.

The model bench (``model`` in ``signoff/channel.toml``, run A) simulates, at
each corner, the level shifters and core into X, the second stage with the
buffer and servo, the channel's ``noise`` bench for the density and its
``thd`` bench, to which C3 is fitted. It then runs the model at 1 kHz and
the whole channel's ``ac`` bench, and prints their distance.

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
     - 4.28
     - 4.60
     - 5.06
     - MOhm
   * - BUF_GAIN
     - 0.988
     - 0.988
     - 0.987
     - V/V
   * - High-pass corner
     - 23.3
     - 27.7
     - 32.9
     - Hz
   * - LP_HZ
     - 40.3
     - 38.8
     - 35.7
     - kHz
   * - OFFSET_V
     - 5.4
     - 1.0
     - -6.3
     - mV
   * - NOISE_VHZ
     - 59
     - 64
     - 70
     - nV/sqrt(Hz)
   * - Model gain at 1 kHz
     - 53.87
     - 53.92
     - 53.93
     - dB
   * - Transistor gain at 1 kHz
     - 53.95
     - 54.01
     - 54.06
     - dB

The model's gain lies 0.08 to 0.14 dB below the channel's, because each
block bench holds its neighbours' nodes a little differently from the
channel. Its high-pass corner is 0.7 to 1.0 Hz above the channel's.

The model's long records (run E, tt parameters from
``model/params_tt.txt``):

.. list-table::
   :header-rows: 1

   * - Record
     - Figure
     - Result
   * - One-second spike train, 95 spikes of 60 to 100 uV
     - recovered gain
     - 53.89 dB
   * -
     - mean spike peak at OUT
     - 38.1 mV
   * -
     - spike peak over output noise, model band (to 39 kHz)
     - 13.8 dB
   * -
     - spike peak over output noise, 300 Hz to 7.9 kHz
     - 22.9 dB
   * - Linearity sweep at 1 kHz, from 100 uVpp
     - 1 % THD point, model
     - 2.8 mVpp
   * -
     - 1 % THD point, transistors (``make thd-points``)
     - between 1 and 2 mVpp at tt and ss_1v62_0c

The model's compression is a cubic fitted at 500 uVpp, where the channel's
distortion is mostly second harmonic from the Y stage. It therefore
understates the THD above about 1 mVpp, where the output nears its swing
limit of about 1.2 Vpp at ss_1v62_0c. Use the transistor points there.

.. figure:: plot_linearity.png
   :width: 90%

   THD against input amplitude, model and transistors (``make
   plot-linearity``).

.. figure:: plot_spikes.png
   :width: 90%

   A stretch of the one-second spike train through the model, with noise
   (``make plot-spikes``).

Layout
------

.. figure:: boa_core_layout.png
   :width: 90%

   The drawn matched core (``make layout-plot``).

The pair is drawn common-centroid in two ABBA rows with dummies, and the
mirror bank interdigitated around one centroid with a dummy column on each
side. ``doc/layout.rst`` gives the floorplan.

What was not run
----------------

* Only ``boa_core`` is drawn. The other blocks, the wiring between blocks
  and the 20 pF integrator are schematics with estimated loads, so the
  channel's area is not known yet.
* Extraction is capacitance only.
* ngspice has no periodic noise. The noise figures come from ``.noise`` at
  the operating point, and transient benches are noiseless.
* PSRR, overload, the offset range and the noise to 100 kHz were run at the
  three corners only, and without mismatch.
* Mismatch was run at tt for the gain, offset and CMRR rows, and at
  ss_1v62_0c for THD, plus the five crossings of run D.
