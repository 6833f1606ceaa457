Design review
=============

The channel plan was reviewed by reading before any design work, in three
parts: ordinary operation, limits and mode changes, and the budgets. Each
finding R1 to R9 was fixed in the plan and is covered by a run. A second
reading of the plan added case S1. The first landed channel was then read
as netlists and benches and run at extra corners and samples, which gave
F1 to F4. Unless a row names another command, the figures come from
``signoff run signoff/channel.toml`` (whole, the corners of
``signoff/channel.limits.toml``, the drawn core extracted and the other
blocks as schematics) or from ``signoff sim signoff/channel.toml BENCH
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
       crosses near 15 Hz.
     - ``ac`` at tt, ss_1v62_0c and ff_1v98_70c: f_low 119, 109 and
       125 Hz, passband_dev at most 0.86 dB (rows ``hp_corner`` and
       ``passband``). ``stability``: X servo crossover 154 Hz at tt.
   * - R2
     - The Y load runs into its knee at ss, so THD is about 3 %.
     - serious
     - Buffer follower in its own p-well with the body on OUT, sixteen W40
       L0.5 units at 0.5 uA. The Y load is in weak inversion (W100 L16
       units).
     - ``thd``: 0.04 % at tt, 0.21 % at ss_1v62_0c, 0.10 % at ff_1v98_70c.
       Load source-drain voltage 0.50 V at ss_1v62_0c (printed by ``thd``
       and ``dc``). The crossing with the passives low
       (``make crossings``, before the servo split): 0.25 %.
   * - R3
     - A plain servo OTA is overdriven by the output swing and adds a
       harmonic at OUT.
     - serious
     - The symmetric pair of R1 now serves the Y servo alone, whose share
       at OUT is scaled down by its 15 Hz crossover over the signal
       frequency. The X servo, which sets the corner, sees no more than
       2 mVpp (G2).
     - ``thd`` at tt: 0.04 % at 1 kHz, 0.07 % at 300 Hz. ``servo`` alone
       (``make servo-linearity``): Y servo output THD 5.7 to 8.3 % at
       +-125 mV and 1 kHz.
   * - R4
     - The gain table assumed a weak-inversion pfet slope, so the typical
       gain could land near 50.8 dB.
     - serious
     - Gain set from kit sweeps. The Y stage's Early voltage was also wrong
       (see ``doc/design_notes.rst``). The gain is set by the unit ratio of
       M2 to MN_L and the load, not by gm/I.
     - ``ac`` gain_1k: 53.80 dB at tt, 53.78 at ss_1v62_0c, 53.81 at
       ff_1v98_70c.
   * - R5
     - The noise allocation does not add up and the Y-load bias line was
       missing.
     - serious
     - Pair and fold devices of 1000 um2 a side, mirror units of four L20
       devices in series, L 80 bias sinks, a 1:1 Y-load bias line.
     - ``noise`` at tt: 6.44 uVrms (limit 8, stretch 5 missed), 5.54 uVrms
       before the X servo added 3.21 uVrms (G1). The bench prints the
       contribution of each device group (see F2).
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
     - ``powerup``: settles in 18 ms at tt, 39 ms at ss_1v62_0c and 6 ms
       at ff_1v98_70c, with a peak supply current of at most 34.0 uA.
   * - R8
     - Simulator defaults are the size of the servo's currents.
     - moderate
     - gmin and abstol at 1e-15 in ``[spice]`` of ``signoff/channel.toml``.
       A bench whose operating point fails prints no figure.
     - ``make options-check``: ``ac`` and ``dc`` (30 samples) at
       ff_1v98_70c, again from a copy of the configuration with 1e-16.
       OPTIONS_RESULT
   * - R9
     - The actuator's range depends on the fold's matching.
     - moderate
     - Fold devices of 1000 um2 a side. The actuator carries I_L (about
       1.9 uA) and covers 0.97 to 2.83 uA at every corner.
     - ``dc``, 30 samples at ss_1v62_0c: actuator gate 0.266 to 0.285 V,
       out_error at most 26 mV.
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
     - Row ``thd_mismatch_ss``, 30 samples at ss_1v62_0c: 0.20 to 0.30 %.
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
     - f_high and the output noise to 100 kHz are given in the datasheet,
       with advice on an anti-alias filter. A defined band limit is later
       work.
     - ``make datasheet-figures``: f_high 34.6 to 39.3 kHz, output noise to
       100 kHz 6.1 to 7.2 mVrms (12.2 to 14.2 uVrms at the input), in
       ``doc/datasheet.rst``.
   * - F4
     - The actuator covers only about +-8 mV of electrode DC offset, and
       recovery after power-up or an overload takes up to about a second.
     - moderate
     - Both are stated in the datasheet with their runs. The replica-line
       integrator (F1) shortened power-up. A fast-settle mode is later work.
     - ``make datasheet-figures``: the gain and passband rows hold from -16
       mV to beyond +20 mV of electrode offset, and recovery after a 20 mV,
       20 ms overload takes 11 to 18 ms. ``powerup``: at most 553 ms.
