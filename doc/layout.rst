boa_core layout
===============

``boa_core`` is the matched core of the channel. It holds the PMOS input pair
and the 1:5 cascode NMOS mirror bank of ``blocks/boa_core.spice``. The layout
is drawn by the Magic script ``layout/boa_core.tcl`` from the kit's device
generators, one generated device for each device of the schematic, with its
own wiring of plain rectangles and vias. The schematic is the reference, and
the layout adds only dummies and taps to it.

Building the layout
-------------------

Run ``make layout`` from the project's root. It runs Magic in batch on the
script and writes ``build/layout/boa_core.mag`` and
``build/layout/boa_core.gds``, with Magic's log in
``build/layout/boa_core.log``. The build takes a few seconds and prints the
cell's size. The GDS and all extraction output stay in ``build/`` and are
never committed.

Run ``make layout-plot`` to draw ``doc/boa_core_layout.png`` from the GDS with
KLayout's Python module (``$PYTHON_EXE``).

Floorplan
---------

.. figure:: boa_core_layout.png
   :width: 100%

   The built cell, drawn by ``make layout-plot`` from ``make layout``. Wells,
   diffusion, poly, li and metals 1 to 3 are shown.

The input pair stands on the left in one n-well, and the mirror bank fills
the right.

The pair has two rows of six W50 L5 units, 6.94 um apart, each unit
5.94 um wide and 50.8 um tall. The drain and source lines run between the two
rows, and the gate lines run above the upper row and below the lower row.
The two rows meet in the same columns with opposite sides, so each row has
its own INA and INB lines, joined at the right end of the pair. The n-well has a tap ring, and a tap strip stands between every two units.
Ring and strips are tied to TAIL.

The mirror bank has 14 columns, 13.9 um apart. Each column holds a W4 L2
cascode at the top, two W12 L20 devices below it, a wiring channel across the
middle of the bank, and two more W12 L20 devices at the bottom. The channel
carries 16 horizontal met2 tracks, the four gate tracks of INA and INB and
one track for each unit's middle node. OUTA, OUTB and NCAS run as met2 buses
along the top of the bank. A substrate tap ring surrounds the bank, and a
substrate tap strip stands between every two columns. Ring and strips are
VSS.

A met3 join on the left of the bank ties the two gate tracks of each side
together, and the pair's INA and INB drain lines meet those tracks there.

Ports
-----

Every port is labelled on metal in the top cell, numbered in the order of the
schematic's ``.subckt`` line. Each mirror unit's stack top also carries its
schematic name (``ia_t``, ``oa1_t`` and so on) as a plain label. The five
output units of a side are interchangeable to LVS, and the labels keep those
names in the extracted netlist, so that a bench can probe ``xcore.oa1_t``.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - TAIL
     - met2
     - middle line between the pair's rows, joined to the n-well ring
   * - LSP
     - met2
     - gate lines above and below the pair, joined by met3 on the left
   * - LSN
     - met2
     - gate lines above and below the pair, joined by met3 on the left
   * - OUTA
     - met2
     - bus along the top of the mirror bank
   * - OUTB
     - met2
     - bus along the top of the mirror bank
   * - NCAS
     - met2
     - bus along the top of the mirror bank, next to the cascodes
   * - VSS
     - met1
     - substrate tap ring and strips of the mirror bank

Unit order
----------

Input pair
~~~~~~~~~~

A is side A (gate LSP, drain INA), B is side B (gate LSN, drain INB) and D is
a dummy.

.. list-table::
   :header-rows: 1

   * - Row
     - Units, left to right
   * - upper
     - D A B B A D
   * - lower
     - D B A A B D

Each row holds two units of each side in ABBA order, and the lower row swaps
the sides. Both sides then have their centroid at the centre of the pair, so
a linear gradient in either direction shifts both sides alike and leaves no
offset. All units face the same way, so both sides also see the same source
and drain direction. The dummies at the row ends give the outer units a
device on each side, as the inner units have.

Mirror bank
~~~~~~~~~~~

Each mirror unit is split in two halves. The upper half is the cascode and
the upper two series devices, and the lower half is the lower two series
devices. The upper half of the unit in column c sits in the upper part of the
bank, and its lower half sits in the lower part of column 13 - c. The
channel track of that unit joins the two halves.

.. list-table::
   :header-rows: 1

   * - Column
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
   * - upper half
     - D
     - oa1
     - ob1
     - oa2
     - ob2
     - oa3
     - ia
     - ib
     - ob3
     - oa4
     - ob4
     - oa5
     - ob5
     - D
   * - lower half
     - D
     - ob5
     - oa5
     - ob4
     - oa4
     - ob3
     - ib
     - ia
     - oa3
     - ob2
     - oa2
     - ob1
     - oa1
     - D

The current of a unit is set by its four series devices together, so its
centroid is the mean of its two halves. Every unit, the single input unit of
each side included, then has its centroid at the centre of the bank, and a
linear gradient moves the input and output units of a side alike. Each side's
output units alternate with the other side's, and the two input units sit in
the middle columns. Every column holds one half of side A and one half of
side B, so both sides see the same surroundings. The cascodes follow the
upper halves. They hardly touch the ratio, since each only holds its stack's
drain voltage.

Dummies and taps
~~~~~~~~~~~~~~~~

The dummies of the pair have gate, drain and source on TAIL, in the well that
TAIL ties. The dummy columns of the mirror are whole units, cascode included,
with every terminal on VSS. LVS drops all of them as shorted devices.

The tap strips between units keep every diffusion within 15 um of a tap, the
latch-up distance that Magic's rules check (LU.2 and LU.3). A layout with a
ring alone fails those rules.

Area
----

The cell is 248.45 um wide and 112.80 um tall, as the build prints it. The
sign-off run gives ``boa_core.area_um2`` = 28039 um2. No limit applies to the
area, which is reported only.

Sign-off
--------

Run the whole check from the project's root after ``make layout``::

    make layout
    signoff run signoff/core.toml -j 2

The run writes ``build/signoff/core/report.json`` and ends in SIGNOFF PASS.
``signoff/core.toml`` is of kind analog and lists ``boa_core`` alone, with
the corners of ``signoff/channel.limits.toml``.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's KLayout deck and Magic's full rules
     - no violation
   * - LVS, Magic's extraction against ``blocks/boa_core.spice``
     - 68 devices and 7 ports match, after the 14 dummies are dropped
   * - Wiring capacitance (pex)
     - 1525 fF
   * - Mirror gain row (``mirror_gain``)
     - met at all three corners, worst 4.9785 at ss_1v62_0c
   * - Planted fault ``core_gate_open``
     - caught by LVS

While you draw, ``signoff extract signoff/core.toml boa_core`` runs the LVS
match in a few seconds and writes ``build/extracted/boa_core.spice``.

Mirror gain bench
-----------------

``benches/core_mirror.sp`` drives the extracted core with the channel's own
blocks, a 1 uA bias current and the supply. ``boa_bias`` gives NCAS and the
bias lines, ``boa_ls`` gives LSP and LSN from inputs at mid-supply, and
``boa_fold`` gives the tail current. OUTA sees the fold mirror's cascoded
diode input, as in the channel. OUTB sees the same load from a second
``boa_fold`` block, because in the channel OUTB drives node X, which only
the servo loop holds.

Only the TAIL port carries a side's input current, so the bench steers the
whole tail current into one side at a time, with the other side's input
0.6 V higher. It prints ``gain_a`` and ``gain_b`` as output current over tail
current there. At the idle point, with both inputs at mid-supply, it prints
``gain_idle`` as the sum of both output currents over the tail current. The
row ``mirror_gain`` holds all three values to 4.75 to 5.25. The bench prints
no figure when the tail current, the steering or the idle output levels are
out of range.

The figures below come from the extracted netlist in
``signoff run signoff/core.toml -j 2``, at the corner named in each row.

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_a
     - gain_b
     - gain_idle
     - Tail current
     - OUTA at idle
   * - tt
     - 4.9898
     - 4.9898
     - 4.9996
     - 2.976 uA
     - 0.721 V
   * - ss_1v62_0c
     - 4.9785
     - 4.9785
     - 4.9988
     - 2.955 uA
     - 0.487 V
   * - ff_1v98_70c
     - 4.9983
     - 4.9983
     - 5.0007
     - 2.991 uA
     - 0.983 V

The schematic core gives the same figures to four digits at each corner, in
``signoff sim signoff/core.toml core_mirror --corner CORNER --schematic``,
since the extraction adds capacitance only and the bench works at DC. The steered gains sit a little
lower than the idle one. With the whole tail current in one side, OUTA sits
about 0.3 V below INA at tt, against 0.1 V at idle, and the cascodes pass a
small part of that difference on to the drains of the stacks.

What was not run
~~~~~~~~~~~~~~~~

The bench runs without mismatch samples, so the figures show no random
offset of the ratio. Wire resistance is not extracted, and neither antenna
nor density rules are run on this cell. The blocks around the core in the
bench are their schematics.

Planted fault
-------------

``tests/faults/core_gate_open.patch`` drops the via that ties the upper gate
line of output unit oa3 to its INA track, so the gates of that unit's upper
two devices float. The ``[[fault]]`` entry of ``signoff/core.toml`` rebuilds
the layout with ``make layout`` and expects LVS to fail, which it does in
the sign-off run above.
