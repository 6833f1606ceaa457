Design review
=============

The channel plan was reviewed by reading before any design work, in three
parts: ordinary operation, limits and mode changes, and the budgets. Each
finding R1 to R9 was fixed in the plan and is covered by a run. A second
reading of the plan added case S1. The first landed channel was then read
as netlists and benches and run at extra corners and samples, which gave
F1 to F4, and the second landed channel under the inputs that a recording
brings (spikes and tones on field potentials, electrode offsets, an ADC),
which gave G1 to G5. The plan of the four-channel array was read
before any work on it, which gave P1 to P5. Unless a row names another command, the figures come from
``signoff run signoff/channel.toml`` (whole, the corners of
``signoff/channel.limits.toml``, six leaves extracted and the buffer as
its schematic) or from ``signoff sim signoff/channel.toml BENCH
--corner CORNER --samples 0``.

.. list-table::
   :header-rows: 1
   :widths: 6 26 9 27 32

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run, and its figure
   * - R1
     - A plain subthreshold servo OTA puts the high-pass corner near 400 Hz,
       so the passband fails at 300 Hz.
     - serious
     - The corner is now set by the X servo, a plain lvt pair at about
       3 nA on 20 pF of MIM, which sees only the few millivolts at X (see
       G1 and G2). The Y servo, the symmetric pair with the 16:1 division,
       crosses near 20 Hz.
     - ``ac`` at tt, ss_1v62_0c and ff_1v98_70c: f_low 105, 99 and
       107 Hz, passband_dev at most 1.08 dB (rows ``hp_corner`` and
       ``passband``). ``stability``: X servo crossover 152 Hz at tt.
   * - R2
     - The Y load runs into its knee at ss, so THD is about 3 %.
     - serious
     - Buffer follower in its own p-well with the body on OUT, sixteen W40
       L0.5 units at 0.5 uA. The Y load is in weak inversion (W100 L16
       units).
     - ``thd``: 0.06 % at tt, 0.19 % at ss_1v62_0c, 0.12 % at ff_1v98_70c.
       Load source-drain voltage 0.50 V at ss_1v62_0c (printed by ``thd``
       and ``dc``). The crossing with the passives low
       (``make crossings``, before the servo split): 0.25 %.
   * - R3
     - A plain servo OTA is overdriven by the output swing and adds a
       harmonic at OUT.
     - serious
     - The symmetric pair of R1 now serves the Y servo alone, whose share
       at OUT is scaled down by its 19 to 25 Hz crossover over the signal
       frequency. The X servo, which sets the corner, sees no more than
       2 mVpp (G2).
     - ``thd`` at tt: 0.06 % at 1 kHz, 0.07 % at 300 Hz. ``servo`` alone
       (``make servo-linearity``): Y servo output THD 3.4 to 5.1 % at
       +-125 mV and 1 kHz.
   * - R4
     - The gain table assumed a weak-inversion pfet slope, so the typical
       gain could land near 50.8 dB.
     - serious
     - Gain set from kit sweeps. The Y stage's Early voltage was also wrong
       (see ``doc/design_notes.rst``). The gain is set by the unit ratio of
       M2 to MN_L and the load, not by gm/I.
     - ``ac`` gain_1k: 53.81 dB at tt, 53.80 at ss_1v62_0c, 53.83 at
       ff_1v98_70c.
   * - R5
     - The noise allocation does not add up and the Y-load bias line was
       missing.
     - serious
     - Pair and fold devices of 1000 um2 a side, mirror units of four L20
       devices in series, L 80 bias sinks, a 1:1 Y-load bias line.
     - ``noise`` at tt: 6.39 uVrms (limit 8, stretch 5 missed), 5.54 uVrms
       before the X servo added about 3 uVrms (G1). The bench prints the
       contribution of each block (see F2).
   * - R6
     - A stacked PMOS cascode fold puts OUTA below VSS at 1.62 V.
     - moderate
     - Low-voltage fold cascode biased from ``boa_bias``. Mirror stacks keep
       W/L 0.15 so that the side-A cascode keeps room.
     - ``dc`` at ss_1v62_0c: OUTA 0.49 V, X 0.65 V, side-A cascode 0.20 V,
       side-B cascode 0.36 V. Least side-A cascode over the crossings:
       0.185 V at sf_1v62_0c.
   * - R7
     - Power-up takes about a second and could surge with the integrator
       capacitor on VSS.
     - moderate
     - The X servo's integrator returns to PACT, a replica of one actuator
       branch, and the Y servo's to PBL, so both start near their working
       points with the actuator near its working current. A ``powerup``
       bench with rows of the project's own.
     - ``powerup``: settles in 5 ms at tt, 12 ms at ss_1v62_0c and 12 ms
       at ff_1v98_70c, with a peak supply current of at most 34.0 uA.
   * - R8
     - Simulator defaults are the size of the servo's currents.
     - moderate
     - gmin and abstol at 1e-15 in ``[spice]`` of ``signoff/channel.toml``.
       A bench whose operating point fails prints no figure.
     - ``make options-check``: ``ac`` and ``dc`` (30 samples) at
       ff_1v98_70c, again from a copy of the configuration with 1e-16,
       on the present servos and trim: the high-pass corner moved from
       106.7438 to 106.7447 Hz and the worst out_error from 24.564 to
       24.559 mV.
   * - R9
     - The actuator's range depends on the fold's matching.
     - moderate
     - Fold devices of 1000 um2 a side. The actuator carries I_L (about
       1.9 uA) and covers 0.97 to 2.83 uA at every corner.
     - ``dc``, 30 samples at ss_1v62_0c: actuator gate 0.262 to 0.282 V,
       out_error at most 16.6 mV.
   * - S1
     - Gain, passband and noise are bound with the extracted core, but the
       ``ac`` and ``noise`` benches ran on the schematic core.
     - moderate
     - ``boa_core`` is drawn (``doc/layout.rst``) and carries its layout key
       in ``signoff/channel.toml``, so every channel row runs on the
       extracted core. ``signoff/core.toml`` holds its DRC, LVS and mirror
       gain.
     - ``signoff run signoff/channel.toml``: gain, passband and noise as
       above, extracted core. ``signoff run signoff/core.toml``: SIGNOFF
       PASS.
   * - F1
     - ``thd`` at ss_1v62_0c reached 1.13 % on one of 30 mismatch samples,
       where the servo's offset lifted OUT by 29 mV and squeezed the Y
       load.
     - serious
     - The servo OTA's doublet distorted at 1 kHz and had a large offset.
       It became a symmetric pair with a replica-line integrator, and the
       buffer's VGS fell by 70 mV (``doc/design_notes.rst``).
     - Row ``thd_mismatch_ss``, 30 samples at ss_1v62_0c: 0.13 to 0.26 %.
       ``make crossings``, 30 samples at four more corners: at most 0.37 %
       (fs_1v62_0c).
   * - F2
     - Noise had 10 % margin, and most of it was not the input pair.
     - moderate
     - L 80 sinks and mirror stacks, level shifters at 3 uA a side. The
       stretch row stays out of reach.
     - ``noise`` at tt: 5.54 uVrms, from 7.16, with the breakdown by group
       in ``doc/design_notes.rst``.
   * - F3
     - The low-pass corner is set by parasitics, and an ADC folds the
       output noise above 7.9 kHz into band.
     - moderate
     - Two 20x20 MIM units at Y set the corner near 15 kHz. The
       ``sampled_noise`` bench folds the output noise to 1 MHz into band as
       an ADC at 31.25 kS/s would, through ``benches/sampled_noise.py``.
     - Row ``lp_corner`` (12 to 20 kHz): 14.2 to 14.5 kHz. ``sampled_noise``
       at tt: 7.24 uVrms with the aliases (6.39 in band, 3.41 aliased).
       Passband row with both corners at their ends: at most 1.08 dB.
   * - F4
     - The actuator covers only about +-8 mV of electrode DC offset, and
       recovery after power-up or an overload takes up to about a second.
     - moderate
     - Both are stated in the datasheet with their runs. Both servos'
       integrators return to bias lines near their working points (R7).
     - ``make datasheet-figures``: the gain and passband rows hold from -16
       mV (ss_1v62_0c) to beyond +20 mV of electrode offset, and recovery
       after a 20 mV, 20 ms overload takes about 5 ms. ``powerup``: at
       most 12 ms. See G3 for the range over mismatch.
   * - G1
     - A 500 uVpp 1 kHz tone on a 1 mVpp 20 Hz field potential reached
       3.4 % THD at ss_1v62_0c, because the 23 to 32 Hz corner passed the
       field potential at nearly full gain and the Y load ran out of
       headroom.
     - serious
     - The high-pass corner rose to 99 to 107 Hz, set by an X servo that
       sees only X's few millivolts, and a Y servo at about 20 Hz holds the
       output level. The field potential reaches OUT 18 to 20 dB down.
     - Row ``thd_field_potential`` (``benches/lfp.sp``, four windows over
       the field potential's period, the tone taken as the difference from
       a run without it, through ``benches/tone_windows.py``): 0.20 % at
       tt, 0.36 % at ss_1v62_0c, 0.20 % at ff_1v98_70c. Row ``hp_corner``.
   * - G2
     - The servo OTA was linear over only about +-45 mV against +-125 mV in
       band, so it rectified the tone and its THD share grew as f_HP / f.
     - serious
     - The swing is kept off the transconductor that sets the corner: the
       X servo compares X with XREF and sees 1.6 to 1.8 mVpp. The Y servo
       sees the whole swing, but its crossover near 20 Hz keeps its share
       small. A stack of diode levels for +-250 mV of linear range did not
       fit at 1.62 V (``doc/design_notes.rst``).
     - Row ``thd_300hz``: 0.07 % at tt, 0.18 % at ss_1v62_0c, 0.14 % at
       ff_1v98_70c. ``thd`` prints the X servo's input swing. ``make
       servo-linearity``: the X servo's Gm at +-10 mV is within 0.7 % of
       its small-signal Gm. ``servo_stability``: 76 deg (Y) and 87 deg (X).
       ``powerup``: at most 12 ms. R8 rerun as above.
   * - G3
     - The electrode offset range was stated without mismatch.
     - moderate
     - ``dc`` and ``thd`` take an ``offset`` parameter, and ``make
       offset-range`` runs ``ac``, ``dc`` and ``thd`` at -12, -8, 8 and
       12 mV on 30 samples at ss_1v62_0c. The range is stated in the
       datasheet.
     - At +-12 mV on every sample: gain 53.32 to 54.23 dB, passband at most
       1.16 dB, OUT within 16.6 mV of mid-supply, THD at most 0.26 %. The
       high-pass corner falls to 56 to 73 Hz at -8 mV and 32 to 47 Hz at
       -12 mV, as the actuator's current falls.
   * - G4
     - The model fitted all its distortion as third harmonic and had no
       servo or swing limit, so its 1 % THD point was 2.8 mVpp against 1 to
       2 mVpp.
     - moderate
     - Second- and third-order terms fitted with their signs from the
       ``thd`` bench's HD2, HD3 and phases, output knees and swing from a
       swing bench, the Y servo's current limit from a servo bench, and
       the nested X and Y servos, each corner from its loop in a block
       bench.
     - Row ``model_thd`` (model against transistors at 1.5 mVpp and 1 kHz,
       a tone not used in the fit): 1.98 dB at tt, 2.99 dB at ss_1v62_0c,
       1.61 dB at ff_1v98_70c. Row ``model_hp_corner``
       (80 to 200 Hz): 121.1 to 137.4 Hz. ``make linearity``: 1 % THD at
       1.785 mVpp in the model at tt, against 0.12 % at 1 mVpp and 1.09 % at
       2 mVpp on the transistors (``make thd-points``).
   * - G5
     - The function rows drove spikes on a quiet electrode, so they
       repeated the ``ac`` gain.
     - moderate
     - The spike train rides on a 1 mVpp 20 Hz field potential and a 5 mV
       electrode offset. The bench runs with and without the spikes and
       takes each spike's gain from the difference, slot by slot.
     - Rows ``function_tt`` and ``function`` on 16 spikes at each corner:
       53.76 to 53.82 dB. On a copy with the
       buffer's body on VSS (``tests/faults/buffer_body_on_vss.patch``),
       ``signoff sim ... function --corner ss_1v62_0c`` read 52.43 to
       52.58 dB, with a spread of 0.15 dB.
   * - P1
     - One shared bias block would starve each servo's tail and couple the
       channels through the servo and Y-load lines.
     - serious
     - The shared block is to make only PBT, NCAS, PCAS and the IBIAS
       reference, and each tile keeps its own servo branches and PBL line.
     - ``signoff run signoff/array.toml``, ``array_ac`` on the
       transistor-level array: each tile's high-pass corner 98.9 to
       107.1 Hz, and the worst crosstalk between tiles -86.9 dB at 1 kHz
       (rows ``array_tile_hp_corner`` and ``array_crosstalk``). The
       shared-PBL fault is not built yet.
   * - P2
     - Switching the 2 pF ADC capacitor straight onto a channel's OUT would
       kick the follower and leave a memory that a settling row cannot see.
     - serious
     - One ADC driver after the multiplexer, and the memory judged against
       a run with the aggressor at VREF.
     - ``signoff run signoff/boa_drv.toml``: the driver, fed through the
       drawn multiplexer, settles 2 pF to within 0.5 mV in 2.15 us at worst
       on 4.45 uA. ``signoff run signoff/boa_mux.toml``: on-resistance at
       most 78.4 kOhm. The array's memory and settling rows are not built
       yet and stand in ``signoff/pending``.
   * - P3
     - A +-20 mV electrode offset target is out of reach with a PMOS
       actuator that only sources current.
     - serious
     - The range is stated over mismatch, at least +-8 mV (G3).
     - ``make offset-range``: every row of the specification holds at
       +-12 mV on 30 samples at ss_1v62_0c (G3).
   * - P4
     - Transistor-level array runs would take hours a corner.
     - serious
     - Array transients are to stay within 0.3 ms from the operating point,
       and long records go to the model.
     - ``make array-model`` carries the one-second record of four spike
       trains through the sequencer (53.78 dB on each channel). The
       transistor-level array runs ``.ac`` (about 70 s a corner) and one
       clocked transient of 110 us at tt for the supply row (about 3.5 CPU
       minutes): 132.2 uA. The memory and settling transients are not built
       yet.
   * - P5
     - A missing dead clock between slots is a fault that no analog row
       catches.
     - serious
     - The sequencer's bench around four channel models checks break before
       make, and its failure count is a row.
     - Row ``seq_slots`` in ``signoff/array.toml``: 0 failures, and the
       planted ``tests/faults/seq_no_dead_clock.patch`` gives 32.
   * - M1
     - At ff_1v98_70c, 1 sample in 200 left the one-sided trim off and OUT
       up to 339 mV low.
     - serious
     - A series trim pair steering +-25 %.
     - ``make dc-spread``: no sample of 1000 at its end. Rows
       ``trim_range``, ``trim_reach``.
