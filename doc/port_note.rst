Port note
=========

The boa-probe channel keeps the ratioed cascode-mirror current gain of the
amplifier in the micro-recording probe thesis (section 2.2.2 and the final
versions of section 2.2.6): a differential pair whose high-swing cascode NMOS
mirrors copy each side's current 1:5 into a high-impedance node, followed by a
voltage buffer. Every other change from that amplifier is listed here with its
reason.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Part
     - Original
     - boa-probe, and why
   * - Process and supply
     - Subthreshold design on a 2.2 V supply (section 2.1)
     - SKY130 (nfet_01v8, nfet_01v8_lvt, pfet_01v8, cap_mim_m3_1) on 1.62 to
       1.98 V at 0 to 70 C, the recording chip's supply.
   * - Input level shifters
     - PMOS source followers at the inputs, which move the level up
       (section 2.2.2, figures 2.8 and 2.9)
     - nfet_01v8_lvt followers that move the input common mode down by one
       VGS, so the PMOS pair keeps its headroom at 1.62 V with the
       electrodes at mid-supply.
   * - Node before the buffer
     - The "prebuff" node has no defined DC level, so the gain spread widely
       in Monte Carlo runs (section 2.2.5), and one version needs an external
       converter on it (sections 2.2.6 and 3.3)
     - Node X is loaded by the diode-connected MN_L of a common-source second
       stage, and two subthreshold gm-C servos hold every DC level without
       trim. The X servo compares X with XREF, a replica of one MN_L unit,
       and feeds X through a PMOS actuator. It removes the electrode and
       first-stage offset and sets the high-pass corner near 105 Hz, and it
       sees only about 2 mVpp of signal, so a plain pair is linear enough.
       The Y servo compares OUT with VREF at a crossover near 20 Hz and
       steers a trim pair at XREF, which sets the second stage's current
       against its load within about +-25 % either way.
       Both integrators return to bias lines near their working points, so
       the loops start there at power-up.
   * - Second stage
     - The mirror output drives the buffer directly
     - MN_L and M2 copy the X current into Y, where M2 and a weak-inversion
       PMOS load set the voltage gain. The load runs in weak inversion
       (W100 L16 units) so that its knee stays clear of the output swing.
       Two MIM units at Y set the low-pass corner near 15 kHz, so that an
       ADC sampling at 31.25 kS/s folds little noise into band.
   * - Mirror units
     - Single devices
     - Each unit is four L20 devices in series (L = 80 um) under its own
       cascode, because mirror flicker in strong inversion depends on
       length alone. The bank is drawn common-centroid with dummies
       (``doc/layout.rst``).
   * - Fold and tail
     - Folded cascode at the output mirror (section 2.2)
     - A PMOS tail and a 1:1 PMOS fold mirror with a low-voltage cascode
       biased from ``boa_bias``. A stacked PMOS cascode leaves no room for
       OUTA at 1.62 V.
   * - Output buffer
     - Source followers and class-AB buffers that shifted the DC level or
       lacked headroom (section 2.2.4, figure 2.5)
     - A class-A nfet_01v8_lvt source follower in its own p-well inside a
       deep n-well, with the body tied to OUT, at 0.5 uA. With no body
       effect and a wide device its VGS stays near 0.31 V at 1.62 V and
       0 C, which leaves the second stage's load its headroom, and its gain
       near 0.97, into a 2 pF ADC sampling capacitor.
   * - Bias
     - Bias voltages from outside the amplifier
     - ``boa_bias`` makes every bias line from one 1 uA current at IBIAS.
       No block is self-biased.
