Design notes
============

Each entry records a design failure met while the channel was built, its
cause and the fix. Figures name the run that gave them. Runs marked
``signoff sim`` are ``signoff sim signoff/channel.toml BENCH --corner tt
--samples 0`` unless another corner is named.

Gain of the Y stage
-------------------

The plan set the Y stage's gain from an Early voltage of 7 V. Kit sweeps of
nfet_01v8 at L = 20 um gave an Early voltage near 20 V and a gm/gds of 330 to
390 at every length tried, so the first cut with long devices at Y gave about
62 dB at tt, above the 54 dB target. The budget's Early voltage was wrong.

The first fix raised I_L to 4.5 uA, which cut the first stage's gain. It
raised the input-referred noise to 8.35 uVrms (limit 8), because the noise of
the Y side refers to the input through gm2 / gm_L. That fix was dropped.

The second fix set the gain with a short Y load (pfet W10 L0.6, Early voltage
near 8 V). It gave 54.3 dB and 7.1 uVrms, but see the THD entry below.

Harmonic distortion at Y
------------------------

With the short Y load the ``thd`` bench gave 1.89 % at tt (limit 1 %), almost
all of it second harmonic at Y. The load sat 0.53 V from VDD, and the short
device's output conductance changes steeply with its source-drain voltage
there. Longer loads in moderate or strong inversion (W40 L4, W30 L4, W2 L20)
made it worse, from 1.4 % to 9.9 %, because their knees sit higher.

The fix puts the load in weak inversion, four W100 units at 0.5 uA each,
whose knee is near 0.1 V. MN_L grew to four units (I_L = 2 uA), so that M2
copies it 1:1. The buffer went to four W40 L0.5 followers, whose lower VGS
drops Y by 50 mV and gives the load 0.43 V at ss_1v62_0c. The ``thd`` bench
then gave 0.05 % at tt and 0.45 % at ss_1v62_0c, with 53.4 dB at tt and
L = 11 um, still with the development stub in place of the servo. The
plan's THD budget assumed the load stayed clear of its knee at every corner,
which the short load did not.

Noise of the mirror inputs
--------------------------

The first mirror units were single L20 devices, and ``noise`` gave
8.46 uVrms. In strong inversion a mirror device's flicker current depends on
its length and current alone, so each unit became two L20 devices in series
(L = 40 um). The noise fell to 7.1 uVrms. The NMOS cascode bias then had to
rise, so NCAS comes from two diodes in series at four times the mirror's
current density.

Side-A cascode at the slow corner
---------------------------------

With W3 mirror stacks the ``dc`` bench at ss_1v62_0c gave 44 mV across the
side-A NMOS cascode, which left it in triode. The L40 stack needed 0.4 V of
drain voltage at 1.5 uA. Doubling the stack's width to W6 lowered its knee to
about 0.3 V and gave the cascode 0.20 V at that corner, with no change of
noise (7.14 uVrms at tt), since the flicker of these devices does not depend
on width.

Y-load bias line
----------------

A first Y-load bias that mirrored a single diode at a 1:4 ratio added its
reference and sink noise at Y four times over. The line is now a 1:1 copy,
four sinks into four diodes of the load's own unit, so it adds no more noise
than the load.

Buffer level
------------

The first buffer follower (one narrow lvt unit) had a VGS near 0.45 V, which
lifted Y and squeezed the load. Wider units in weak inversion lowered VGS,
first two W20 L0.5 units and now four W40 L0.5 units.

P-well junction of the buffer in ngspice
----------------------------------------

With the combined library that signoff loads, every transient stalled on its
first steps, and a small test of the p-well to deep n-well diode alone lost
2.8 uA of its node's current at the operating point. The combined library's
``diode_pw2dn`` gives its series resistance as 900e-12 ohm per unit area with
the area in square micrometres, so the junction's series resistance is
7.5 pohm, and ngspice stops its Newton steps early on that node. The kit's own
ngspice model of the same junction without the series resistance
(``diode_pw2dn_noresistor``) solves correctly. The buffer uses it, through
``signoff/pw2dn_junction.spice``, which ties the model's corner factors to the
combined library's parameters and wraps it in a subcircuit, because signoff
calls every kit diode as a subcircuit. The 7.5 ohm that the junction loses is
far below anything at OUT.

Servo OTA linear range
----------------------

A single lvt pair needs about ten times its own Gm in degeneration to stay
within 10 % of its peak Gm over +-250 mV, and every diode level costs
headroom at 1.62 V. In OTA-alone decks at tt, one pair over three W4 L1
diodes reached only -114 to +94 mV, and over four W2 L2 diodes its tail went
into triode. A doublet of wide W40 L1 pairs reached +-320 mV at tt, but at
ff_1v98_70c the junction leakage of its wide devices (about 4 pA a junction
at 70 C) opened a dip in the middle of its Gm curve. The first cut is a
multi-tanh doublet of W6 L0.5 lvt units, each pair 5:1 in width and over
three diode levels, with tails of 130 pA. Alone at tt its Gm stays within
10 % of its peak from -342 to +292 mV. At ss_1v62_0c its tails keep only
40 mV and the range narrows to -124 to +40 mV.

Servo distortion at 1 kHz
-------------------------

With the OTA's output mirrors at 2:1 the loop crossed at 78 Hz, close to the
plan's 80 Hz, and ``thd`` gave 0.87 % at tt and 1.39 % at ss_1v62_0c (limit
1 %), almost all second harmonic. The actuator gate carried a second harmonic
of 6.8 % of its own fundamental. At 130 pA the tail and diode nodes of the OTA
have poles near 1 kHz, so its degeneration fails at the signal frequency and
the pairs work as plain pairs, with about +-60 mV of linear range, against the
output's +-113 mV. The plan's budget of 0.03 % for the servo's share assumed
a Gm that stays degenerated at 1 kHz, and it was wrong. More current would
speed the nodes up, but the diode stack leaves no headroom for the larger VGS.

The fix cuts Gm by six with three-unit series PMOS outputs in the OTA's
mirrors, since the servo's harmonic at OUT scales with the loop's crossover.
The crossover fell to 32 Hz and ``thd`` gave 0.47 % at tt, 0.63 % at
ss_1v62_0c and 0.24 % at ff_1v98_70c. A 3 kHz copy of the deck gave 0.23 % at
tt, so the servo's share still falls with frequency. The high-pass corner is
therefore 31 to 45 Hz, below the plan's 80 Hz, which leaves more margin on
the passband row and a slower power-up (963 ms at ss_1v62_0c).

The Y load's length was then raised from 11 to 16 um to bring the gain to
53.9 dB at tt. THD rose to 0.54 % at tt and 0.70 % at ss_1v62_0c. A length of
20 um gave 54.2 dB and 0.74 % at ss_1v62_0c, which leaves too little THD
margin for the corner crossings still to come.

Distortion under mismatch at the slow corner
--------------------------------------------

``thd`` at ss_1v62_0c with 30 mismatch samples reached 1.13 % on one
sample, against 0.70 % without mismatch. Two causes added up.

The servo OTA was the larger one. In a development deck that drove the OTA
alone with +-125 mV at OUT and held its output at the actuator gate's
working voltage, the multi-tanh doublet gave HD2 of 0.35 % at 10 Hz, 1.1 %
at 100 Hz and 19 % at 1 kHz at tt (28 % at ss_1v62_0c). The weak one-unit
branches of each 5:1 pair are slow at about 22 pA, so the two pairs no
longer cancel each other's even harmonics at 1 kHz. The servo's share at
OUT is about the loop crossover over the signal frequency times this
figure, which made it 0.35 % of the 0.54 % at tt. The doublet's offset was
also large (sigma 19 mV at OUT at ss_1v62_0c), because its load and mirror
mismatch refers to the input multiplied by the degeneration.

The Y load was the other. With OUT at mid-supply, the load keeps 0.43 V at
ss_1v62_0c, and a development sweep of VREF showed THD rising from 0.42 %
to 1.46 % as OUT rose by 120 mV.

The fixes:

* The buffer is now sixteen W40 L0.5 units at 0.5 uA. Its VGS at
  ss_1v62_0c falls from 0.375 V to 0.306 V, so the load keeps 0.50 V.
* The servo OTA is one symmetric lvt pair, three W4 L1 units a side over
  one diode level, with a 16:1 division in its output stacks. Alone it
  gives HD2 of 4 to 8 % and HD3 of 1.5 to 3 % at 1 kHz at the three
  corners, and Gm of 73 to 77 pS. The loop crosses at 23 to 33 Hz.
* The symmetric OTA delivers only about 10 pA at full drive, a quarter of
  the doublet's, so a gate that starts at VDD would take over 2 s to come
  down. The integrator capacitor now returns to PACT, the drain of one
  actuator branch run as a diode at 0.5 uA. The gate then starts within
  tens of millivolts of its working point, and ``powerup`` settles in 355
  to 553 ms over the three corners (963 ms before).

``signoff run signoff/channel.toml`` then gave THD of 0.03 % at tt, 0.25 %
at ss_1v62_0c and 0.07 % at ff_1v98_70c, and 0.20 to 0.32 % over 30 samples
at ss_1v62_0c (row ``thd_mismatch_ss``). OUT lies within 16 mV of
mid-supply on every sample at tt (51 mV before).

Two side effects remain. The larger follower adds about 0.4 pF of
gate-drain capacitance at Y, so f_high falls from 77 kHz to 38 kHz at tt.
The OTA's inner poles lag the loop a little at a few hundred hertz, so the
gain peaks 0.3 dB above the 1 kHz gain near 300 Hz. Both stay far inside
the passband row.

Noise attempt at the stretch row
--------------------------------

The stretch row asks for 5 uVrms. The noise bench now writes every
device's contribution, and ``benches/noise_groups.py`` sums them by device
group, so ``signoff sim signoff/channel.toml noise --corner tt`` prints the
breakdown below. The first column comes from the same script run on the
``.noise`` output of the previous channel (commit d000a1d), the second from
the schematic channel after the changes listed below it.

.. list-table::
   :header-rows: 1

   * - Group (both sides)
     - Before, uVrms
     - After, uVrms
   * - input pair
     - 3.12
     - 3.13
   * - mirror input units
     - 3.40
     - 2.49
   * - level-shifter followers
     - 2.66
     - 2.30
   * - fold
     - 1.81
     - 1.82
   * - second stage (MN_L, M2)
     - 1.44
     - 1.45
   * - level-shifter sinks
     - 3.40
     - 1.18
   * - mirror output units
     - 1.53
     - 1.13
   * - servo
     - 0.42
     - 0.88
   * - Y load and its bias line
     - 1.19
     - 0.77
   * - bias reference and other lines
     - 1.40
     - 0.14
   * - total
     - 7.16
     - 5.54

The changes, each within the supply current's budget:

* Every NMOS unit on IBIAS (reference, level-shifter sinks, Y-load line,
  buffer sink, cascode lines) is four W4 L20 devices in series. The sinks'
  gm halves and their flicker current falls four times.
* The level shifters run at 3 uA a side instead of 2 uA, which raises the
  followers' gm.
* Each mirror unit is four W12 L20 devices in series (L 80) at the same
  W/L, which halves the mirror flicker with no loss of headroom.

Supply current rose from 31.3 to 33.3 uA at tt. The stretch row stays out
of reach at 5.54 uVrms. The thermal noise of the pair, the mirror inputs
and the followers alone adds up to about 4.6 uVrms, and each of them falls
only with more current in the 1:5 core or the level shifters. A pair of
twice the width was tried in a development run and gave 5.34 uVrms, which
does not repay the doubled core. Over the corner crossings below, the
noise spans 5.07 to 6.24 uVrms.

Corner crossings
----------------

Every channel bench was run once at the crossings that the
specification's ranges allow, from a configuration that adds these corners
to ``signoff/channel.toml`` (``tests/crossings.toml``), with ``make crossings``,
which runs::

    signoff sim tests/crossings.toml ac dc cmrr thd stability function powerup supply noise lfp --corner CORNERS --samples 0

The corners are tt, ss, ff, sf and fs at 1.62 and 1.98 V and at 0 and
70 C, with the passives high for ss, low for ff and typical otherwise, plus
ss at 1.62 V and 0 C with the passives low and ff at 1.62 V and 70 C with
the passives high. The channel ran with its six extracted leaves, the servo
split in two and the trim pair of the last entry below. Every row held at
every crossing:

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst over the 20 crossings
     - Where
   * - gain_1k_db
     - 53.57 to 54.09
     - fs_1v62_70c (low)
   * - passband_dev_db
     - 1.46
     - ss_1v62_70c
   * - f_low_hz (row ``hp_corner``)
     - 83.6 to 127.0
     - ss_1v62_70c (low)
   * - f_high_hz (row ``lp_corner``)
     - 12,091 to 16,926
     - ss_1v62_70c (low)
   * - thd_pct
     - 0.23
     - fs_1v62_0c
   * - thd_pct at 300 Hz
     - 0.21
     - fs_1v62_0c
   * - lfp_thd_pct
     - 0.37
     - fs_1v62_0c
   * - phase_margin_deg
     - 75.2
     - ff_1v62_0c
   * - settle_ms
     - 19.2
     - ss_1v62_0c, passives low
   * - spike_gain_db
     - 53.53 to 54.07
     - fs_1v62_70c (low)
   * - irn_uv
     - 7.27
     - ff_1v62_70c
   * - idd_ua
     - 33.97
     - fs_1v98_70c
   * - side-A cascode VDS
     - 0.186 V
     - sf_1v62_0c
   * - out_error_mv at +-12 mV of second-stage offset (row ``trim_reach``)
     - 7.66
     - ss_1v98_70c
   * - Y servo's output from the nearer rail at those offsets
     - 0.41 V
     - sf_1v62_0c

The low-pass corner has the least margin: 12.09 kHz at ss_1v62_70c against
the 12 kHz of its own row, because R_Y is lowest there and the MIM at Y is
fixed. The passband row keeps 1.54 dB of margin at that crossing. The
high-pass corner comes next, 83.6 Hz against 80 Hz at the same crossing,
where the X servo's loop is slowest (118 Hz) and the Y loop, at 16 Hz,
pulls the nested corner below it.

The same configuration ran ``thd``, ``dc`` and ``cmrr`` with 30 mismatch
samples at fs_1v62_0c, sf_1v62_0c, ss_1v62_0c with the passives low,
ff_1v62_70c and ss_1v98_70c. The worst THD was 0.30 % (fs_1v62_0c), the
worst output offset 25.6 mV (ss_1v98_70c), the least CMRR 79.8 dB
(sf_1v62_0c), and the Y servo's output stayed at least 0.49 V from either
rail (sf_1v62_0c). No block stopped working or missed a row, so no crossing
became a row of its own.

The crossings before the servo split, on the channel with its core alone
drawn, gave a gain of 53.71 to 54.35 dB, a THD of at most 0.29 % and a noise
of 5.07 to 6.24 uVrms, and with 30 samples at five crossings a THD of at
most 0.35 %, an offset of at most 16.3 mV and a CMRR of at least 79.8 dB.

Model fault and the high-pass row
---------------------------------

The planted fault that cuts the integrator's MIM units to a tenth of their
width first met a row of 150 Hz on the model's high-pass corner, the plan's
limit, and was not caught: the corner rose only from 23 to 33 Hz to 75 to
97 Hz. The actuator's gate, 1280 um2 of PMOS, adds about 8 pF to the
integrator node, so the node's capacitance falls by about three, not ten.
The row now holds the corner at 60 Hz, about twice the design's 23 to
33 Hz. The servo's share of THD at 1 kHz scales with the corner, and at
60 Hz the 300 Hz point still lies within 0.2 dB of the 1 kHz gain.

With the servo split, the model carries both servos nested as in the
channel, and its row holds the corner within 80 to 200 Hz, the band of the
channel's own ``hp_corner`` row. The same fault, now on the X servo's
integrator, moves the model's corner to 409 to 429 Hz over the three
corners (``signoff sim`` on a patched copy), so the row still catches it.

Where the channel differs from the plan's figures
-------------------------------------------------

* Gain at tt is 53.8 dB. The weak-inversion Y load sets it through its
  length (53.0 dB at 8 um, 53.9 dB at 16 um with the first buffer), and
  each step up costs THD at ss_1v62_0c.
* Noise at tt is 6.44 uVrms, against the plan's 5.5 uVrms, because the X
  servo adds 3.2 uVrms (see the noise attempt and the servo split above).
* Supply current is 33.8 uA at tt, against the plan's 32 uA, because the
  level shifters run at 3 uA a side and the servo's replica and X
  reference lines take 0.5 uA each.
* The high-pass corner is 109 to 125 Hz, inside the 80 to 200 Hz band set
  for recordings on field potentials, and it is set by the X servo rather
  than by a servo on OUT.

Servo under a field potential
-----------------------------

A 500 uVpp 1 kHz tone riding on a 1 mVpp 20 Hz field potential reached
3.4 % THD at ss_1v62_0c in one window of the field potential's period. The
23 to 32 Hz high-pass corner passed the field potential to OUT at nearly
full gain (0.59 to 0.65 Vpp), and the Y load ran out of headroom at its
peaks. A higher corner needs a servo transconductor that stays linear over
the in-band swing, since the servo's share of THD grows as f_HP / f, and
the old OTA was linear over only about +-45 mV.

The first attempt degenerated an lvt pair with more diode levels at a
higher current (2 nA tail, W50 L1 units), in an OTA-alone deck. The Gm
stayed within 10 % of its peak over +-20, +-40, +-70 and +-110 mV at tt for
none to three diode levels, about +-25 mV a level, and at ss_1v62_0c two
levels left the tail only 72 mV. The +-250 mV that a 54 dB channel needs is
out of reach by stacking at 1.62 V.

The fix keeps the swing off the transconductor that sets the corner. The
servo is now two loops:

* The X servo compares X with XREF and drives the actuator. XREF is the VGS
  of one MN_L unit fed by a 0.84 load unit and a small trim device, so the
  X servo holds MN_L and M2 at four times that current. X moves by only
  1.6 to 1.8 mVpp for a 500 uVpp input, so a plain lvt pair at about 3 nA
  is linear there, and its Gm on the 20 pF integrator sets the high-pass
  corner.
* The Y servo is the former symmetric OTA. It compares OUT with VREF and
  drives the trim device at XREF, whose change reaches M2 four times over,
  so that M2 matches the Y load. Its loop crosses at 15 to 16 Hz, so its
  share of THD at 300 Hz is small although it sees the whole swing. Its
  10.8 pF integrator returns to PBL, near the trim's working gate voltage,
  so TRIM starts near its working point.

Each loop is stable on its own, and the channel's high-pass response is the
two first-order sections in cascade, so a 20 Hz field potential falls by a
second order. The first X servo was a five-transistor OTA, whose output
could not fall below its tail node (0.33 V at ss_1v62_0c). The actuator
needed a lower gate there, so OUT sat at 1.27 V. The X servo now reaches
the gate through mirrors on both sides, and its output swings from about
0.1 V to 0.3 V below VDD.

The results, from ``signoff sim signoff/channel.toml BENCH --corner
tt,ss_1v62_0c,ff_1v98_70c --samples 0``:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - High-pass corner (``ac``)
     - 23 to 33 Hz
     - 109 to 125 Hz
   * - Field potential at OUT (``lfp``, fp_out_pp)
     - 0.59 to 0.65 Vpp
     - 0.057 to 0.068 Vpp
   * - THD of the tone on the field potential, worst window (``lfp``)
     - 3.43 % (ss_1v62_0c)
     - 0.14, 0.39, 0.15 %
   * - THD at 300 Hz (``thd --at freq=300``)
     - 0.23, 0.29, 0.36 %
     - 0.07, 0.18, 0.13 %
   * - THD at 1 kHz (``thd``)
     - 0.03, 0.25, 0.07 %
     - 0.04, 0.21, 0.10 %
   * - Phase margin, X and Y servo (``stability``)
     - 86 deg (one loop)
     - 88 and 81 deg
   * - Power-up settling (``powerup``)
     - 355 to 553 ms
     - 6 to 39 ms

The servo-alone bench ``benches/servo.sp`` (``make servo-linearity``)
drives each transconductor's sense input at 1 kHz, with its loop closed at
DC through 1 GOhm, and takes its output current from the slope of its
integrator's voltage. Its figures are in the table below.

.. list-table::
   :header-rows: 1

   * - Figure (``make servo-linearity``)
     - tt
     - ss_1v62_0c
     - ff_1v98_70c
   * - X servo, Gm at +-10 mV against +-1 mV
     - 0.994
     - 0.993
     - 0.996
   * - X servo, output THD at +-1 mV
     - 0.008 %
     - 0.013 %
     - 0.013 %
   * - X servo, output THD at +-10 mV
     - 0.23 %
     - 0.29 %
     - 0.21 %
   * - Y servo, Gm at +-125 mV against +-1 mV
     - 0.80
     - 0.78
     - 0.84
   * - Y servo, Gm at +-250 mV against +-1 mV
     - 0.55
     - 0.52
     - 0.60
   * - Y servo, output THD at +-125 mV
     - 7.7 %
     - 8.3 %
     - 5.7 %

The X servo is linear over the few millivolts that X carries. The Y servo
is not linear over the output swing, and its low crossover is what keeps
its share small.

Gain after the servo split
--------------------------

In the first form of the split the trim device sat at Y, and the gain at tt
fell from 54.0 to 52.8 dB. M2 carried 5 % more than the load and the trim
device sourced the difference into Y, so its current and its output
conductance cut R_Y. A reference diode of the full MN_L width (trim near
zero) gave 53.2 dB, but on 30 samples at ss_1v62_0c the trim ran off its
range and OUT moved by up to 207 mV (limit 150 mV). The trim then moved to
XREF, where a W10 device near 50 nA reached M2 four times over and added
nothing at Y (see the reach of the trim below for its present form). The
gain is 53.8 dB at every corner, and ``gds`` of the Y node (M2 81 nS, load
139 nS, trim none) gives R_Y of 4.5 MOhm.

Noise after the servo split
---------------------------

``noise`` at tt rose from 5.54 to 6.44 uVrms. The X servo's group is
3.21 uVrms, nearly all the shot noise of its pair and mirrors at a few
nanoamperes a branch, which reaches X within the loop's bandwidth. For a
given corner this noise scales as the square root of kT over the
integrator capacitor, so halving its power needs another 20 pF of MIM. The
mirror devices cannot be made quieter in weak inversion, and a lower
actuator gm/I would push the actuator gate below the servo's output range
at 1.62 V. The row keeps 1.5 uVrms of margin at tt.

The ``noise`` bench's sweep of 20 points a decade ended at 7.54 kHz, so
the figure left out the top of the band. It now sweeps 400 linear points
from 300 Hz to 7.9 kHz, which adds about 2 % to the figure.

Low-pass corner
---------------

The low-pass corner was 34 to 41 kHz, set by Y's own capacitance of about
1.1 pF. Three 20x20 MIM units at Y (2.4 pF) gave 11.9 to 12.7 kHz, with
12.0 kHz at ss_1v62_0c, at the edge of the 12 to 20 kHz target. Two units
give 15.0 to 15.4 kHz, and the 7.9 kHz point stays about 1 dB below the
1 kHz gain.

Simulator options on the new servo
----------------------------------

``make options-check`` ran ``ac`` and ``dc`` (30 samples) at ff_1v98_70c
once with ``signoff/channel.toml`` and once from a copy with gmin and
abstol at 1e-16. The high-pass corner moved from 125.2526 to 125.2533 Hz
and the worst output offset from 21.567 to 21.562 mV, both by less than
0.1 %.

Drawing the leaves
------------------

* The Y load units and the reference source of ``boa_cs`` were first drawn
  as five W20 fingers each. The kit's models are binned by finger width,
  and the channel's ``ac`` bench on a copy of the schematic with the loads
  split that way gave 53.56 dB at tt against 53.80 dB. Every PMOS of
  ``boa_cs`` and the PBL diodes of ``boa_bias`` are now single fingers of
  their schematic width, and the extracted line ratios match the
  schematic's to four digits. A five-finger PBL line had lowered its ratio
  by 3.7 %, to 0.954 at ss_1v62_0c.
* Magic extracts about 80 fF between the plates of each 30x30 MIM unit
  beside the kit's device, so both integrators read about 4.6 % above their
  schematic values. With the servo drawn the high-pass corner falls by about
  5 Hz, and with the second stage drawn the wiring at Y (about 200 fF
  against the old 40 fF estimate) lowers the low-pass corner from 15.4 to
  14.5 kHz at tt. Both stay inside their rows.
* The buffer's deep n-well junctions have no extraction device in the kit's
  Magic rules, so its LVS cannot match the schematic's ``dpw`` and ``ddn``.
  The schematic keeps them, the channel keeps the buffer's schematic, and
  ``make buf-devices`` matches every other device (see ``signoff/pending``).
* Four leaves exceed their area budgets: the level shifters by their
  dummies (9,096 against 8,000 um2), the second stage and the bias by their
  gates alone (9,164 and 9,564 um2 of gate against 10,000 um2 each), and the
  servo by its 17 MIM units (18,829 against 12,000 um2), whose array sets its
  size with every device beneath it.
* The servo's planted fault first cut the integrator in the schematic alone.
  With the servo drawn, the channel simulates the extracted servo, so the
  fault no longer moved the model's corner and was not caught. The patch now
  cuts the integrator in the schematic and in the layout script alike, and
  its fault entry rebuilds the layout.

Coupling in the channel macro
-----------------------------

The first draw of the macro gave 0.055 to 0.071 dB more gain at 1 kHz than
the channel on its extracted leaves (``signoff run signoff/macro.toml``
against ``signoff sim signoff/channel.toml ac``). Y ran along the channel
about 6 um below the met4 bus of the servo's X integrator gate, and the
extraction gave 3.2 fF between them, a feedback path around the second stage
and the servo. A VSS strip in met4 over the VSS rail, and the gap's VDD line
doubled in met4, now stand between them. The coupling fell to 0.03 fF and the
difference to under 0.001 dB at every corner.

Multiplexer on-resistance at the slow corner
--------------------------------------------

At 1.62 V, ss and 0 C, neither device of a transmission gate is strongly on
near 0.87 V. The NMOS carries its body effect and the PMOS has its well on
VDD, so both sit near threshold. A draft of ``benches/mux_resistance.sp``,
run by ``signoff sim`` at ss_1v62_0c on a draft schematic with W1 L0.15
devices, gave 253 kOhm there against 2.7 kOhm at 0.5 V. W2 NMOS and W6 PMOS
devices give 78 kOhm (``signoff run signoff/boa_mux.toml``), which AIN's
0.1 pF makes an 8 ns time constant. Wider devices would lower the peak
further but add charge at each OUT, and the settling needs no lower value.

Kick of the driver's input on a channel's OUT
---------------------------------------------

With lvt W10 L1 pair units, ``drv_settling`` on the drawn driver
(``signoff run signoff/boa_drv.toml``) showed a kick of 54 to 63 mV on the
newly selected channel's OUT after a 0.6 V step. About two thirds of it was
the driver's gate charge. The pair's units went to L0.5, which halves their
gate area. The kick fell to 41 to 46 mV, and the settling times and margins
moved by under 2 %. Whether the channel's follower recovers from it within a
slot is for the array's memory row, which is not built yet.

Settling bench timing
---------------------

The first draft of the settling bench took a held level after its select had
already fallen, while AIN floated in the dead clock, and read 12 mV of error
on a step that had settled. Each held level is now taken 0.1 us before its
select falls.

Simulator tolerance in the multiplexer and driver benches
---------------------------------------------------------

At ngspice's default relative tolerance of 1e-3, the settling errors read
0.1 to 1 uV of numerical noise, and the release kick in ``mux_resistance``
moved from 0.86 to 1.73 mV at ss_1v62_0c with the tolerance. Both benches
now run at reltol 1e-5 and vntol 1e-8. At ss_1v62_0c and ff_1v98_70c, a run
of the multiplexer bench at 1e-6 moved its kicks by under 1 %.

Driver layout: tap strips and the MIM's via
--------------------------------------------

The first drawn driver failed LVS because its two n-tap strips met only
through the n-well, and its three substrate strips only through the
substrate. Each set is now joined in met1. It also failed DRC rule capm.8,
since the via that drops the MIM's bottom plate to VSS stood under the
capacitor's top plate. It now stands beside it.

Benches
-------

* A save list leaves ngspice's ``.noise`` without its data, so the ``noise``
  bench saves nothing.
* After ``tran``, vectors made at the operating point stay in the first plot
  and are read as ``op1.NAME``.
* A one-point ``ac`` run makes ``meas ... at=1k`` fail, so ``cmrr`` sweeps
  three points around 1 kHz.
* In the development stub of the servo, the integrator's sign was once
  reversed, which drove OUT to a rail. The benches' operating-point check
  caught it.

Reach of the Y servo's trim
---------------------------

The trim was one W10 L16 PMOS beside a 0.84 load unit at XREF. It can only
add current, and the Y servo held it near 50 nA, so it could take the X
reference current, and with it M2's, down by only about 9 %. A sample whose
second stage needed more drove TRIM to VDD, turned the trim off, and left
OUT below VREF by the second stage's open-loop offset. The out_dc row ran
30 samples at tt alone, which rarely meet such a sample. The runs that
showed it:

* ``signoff sim signoff/channel.toml dc --corner ff_1v98_70c --samples 1400
  --schematic``: 7 samples with the Y servo's output at VDD, 3 with OUT more
  than 150 mV from mid-supply, the worst at -339.0 mV (sample 840).
* ``make dc-spread`` (1000 samples at ff_1v98_70c, six leaves extracted):
  -210.2 mV worst (sample 919), 3 samples beyond 150 mV and 6 with the trim
  at its end (row ``trim_range``).
* ``signoff sim signoff/channel.toml dc --at skew=...``, whose ``skew``
  source in series with the X servo's sense input makes the X servo hold X
  off XREF as a VGS mismatch in the second stage would. The trim gave out
  between +6 and +8 mV at every corner, and at +12 mV OUT sat 730, 635 and
  769 mV low at tt, ss_1v62_0c and ff_1v98_70c. Read through that curve, the
  1393 samples of the first run that kept their trim spread with a sigma of
  2.4 mV of such an offset, so the worst of 1400 sat near 9 mV.

Three attempts followed, each run on a copy of the schematic with
``signoff sim --schematic``:

1. A larger single trim, W30 beside a W64 source or W20 beside a W74 one.
   The trim's gm grows with its current, so the Y loop crossed at 41 and
   29 Hz at tt, with margins of 68 and 74.5 deg. The two high-pass
   sections then form one second-order section, whose -3 dB point fell to
   92 and 102 Hz at tt (84.6 Hz on one of 30 samples for W30), too close
   to the 80 Hz of the ``hp_corner`` row at the corner crossings.
2. Two W20 L8 units in series beside a W74 source, the upper on PBL as a
   current limit and the lower on TRIM. Such a pair steers its current along
   a sigmoid with half a single device's gm/I at its middle, and reaches
   either way by half its limit. It held -10 to +14 mV at the three corners,
   but at ss_1v62_0c -12 mV left OUT 157 mV high. The Y loop crossed at 19.5
   Hz at tt.
3. Two W24 L8 units beside a W72 source. It held +-12 mV at all 20
   crossings of ``tests/crossings.toml`` with the trim at least 0.39 V from
   a rail, and kept OUT within 150 mV at +-14 mV at the three corners. The Y
   loop crossed at 22 Hz at tt and 26 Hz at ff_1v98_70c. THD at 300 Hz and
   on a field potential moved by under 0.05 %, noise by under 0.01 uVrms,
   and power-up got faster.

The drawn trim is the third attempt at the same W/L, two W21 L7 units,
which fit side by side under the reference source in its column. The
rows ``trim_reach`` and ``trim_reach_rail`` hold +-12 mV of ``skew``, about
five sigma, at every corner, and ``trim_range`` holds every sample of the
out_dc row off the rails. After the change:

* ``make dc-spread``: 26.3 mV worst (sample 336), no sample with the trim
  at its end, the Y servo's output at least 0.85 V from either rail. TRIM
  stayed within -18 to +93 mV of PBL, against -46 and +140 mV at -12 and
  +12 mV of ``skew`` at that corner.
* ``signoff run signoff/channel.toml``: at +-12 mV OUT stays within 7.0 mV
  of mid-supply and the trim at least 0.45 V from a rail. The Y loop crosses
  at 18.6 to 25.3 Hz with a margin of at least 76.1 deg (80.9 deg before),
  and the high-pass corner is 98.8 to 106.7 Hz (104.6 to 119.7 Hz before).
