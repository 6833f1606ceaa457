Design notes
============

Each entry records a design failure met while the first cut was built, its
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

Where the first cut differs from the plan's figures
---------------------------------------------------

* Gain at tt is 53.9 dB. The weak-inversion Y load sets it through its
  length (53.0 dB at 8 um, 53.9 dB at 16 um), and each step up costs THD at
  ss_1v62_0c.
* Noise at tt is 7.16 uVrms, not near 6. The level-shifter sinks (2.4 uVrms
  a side) and the mirror inputs (2.4 uVrms a side) exceed the plan's
  allocation of 2.9 and 2.8 uVrms for both sides together.
* Supply current is 31.3 uA at tt, close to the plan's 32 uA.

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
