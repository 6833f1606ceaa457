======
Layout
======

Every leaf of the channel is drawn by a short Magic Tcl script under
``layout/``, from the kit's device generators, one generated device for
each device of the leaf's schematic, with its own wiring of plain
rectangles and vias. The scripts share a few paint helpers in
``layout/paint.tcl``. ``make layout`` builds every drawn cell into
``build/layout/`` and prints each cell's size. The GDS and all extraction
output stay in ``build/`` and are never committed. Each drawn leaf has a
configuration of kind analog of its own in ``signoff/``, with DRC, LVS and
one row on that leaf alone, and the channel's benches run on the extracted
leaves that ``signoff/channel.toml`` lists with a layout key.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - Budget (um2)
     - Configuration
   * - ``boa_core``
     - 248.45 x 112.80
     - 28,025
     - 28,000
     - ``signoff/core.toml``
   * - ``boa_ls``
     - 89.40 x 101.75
     - 9,096
     - 8,000
     - ``signoff/boa_ls.toml``
   * - ``boa_fold``
     - 56.35 x 66.60
     - 3,753
     - 5,000
     - ``signoff/boa_fold.toml``
   * - ``boa_cs``
     - 116.80 x 102.92
     - 12,020
     - 10,000
     - ``signoff/boa_cs.toml``
   * - ``boa_servo``
     - 192.72 x 97.70
     - 18,829
     - 12,000
     - ``signoff/boa_servo.toml``
   * - ``boa_bias``
     - 84.34 x 151.39
     - 12,768
     - 10,000
     - ``signoff/boa_bias.toml``
   * - ``boa_mux``
     - 19.40 x 12.60
     - 244
     - none
     - ``signoff/boa_mux.toml``
   * - ``boa_drv``
     - 44.36 x 46.90
     - 2,080
     - none
     - ``signoff/boa_drv.toml``
   * - ``boa_buf``
     - 92.86 x 24.88
     - 2,310
     - 3,000
     - ``signoff/boa_buf.toml``

The sizes are those that ``make layout`` prints, 86,800 um2 for the seven
leaves. The channel macro ``boa_channel``, at the end of this guide, places
them in 93,806 um2, within its budget of 100,000 um2. The multiplexer and
the ADC driver belong to the four-channel array, outside the channel
macro. The level shifters, the second stage, the servo and the bias take
more than their budgets: the level shifters by their dummies, the second
stage and the bias by their gates alone (9,106 and 9,564 um2), and the
servo by its 17 MIM units of 30x30 um, which set its size with the devices
beneath them.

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

boa_ls layout
=============

``boa_ls`` holds the two input level shifters of ``blocks/boa_ls.spice``.
Each side is a follower of four W25 L8 lvt units, fed by six bias stacks of
four W4 L20 devices in series on the IBIAS gate line. ``layout/boa_ls.tcl``
draws it from the kit's device generators, one generated device for each
device of the schematic, with dummies, taps and its own wiring.

Floorplan
---------

The follower row stands on top, and the sink array fills the rest of the
cell below it.

The follower row holds ten units 8.98 um apart. Each unit is 8.58 um wide and
25.57 um tall, with its source stripe on the left, its drain stripe on the
right and its gate contact on top. Met2 lines for LSP, LSN and VDD run across
the row, and the INP and INN lines run in met3 near its top. Substrate tap
strips run along the row above and below it.

The sink array holds seven pairs of rows. Each row is one bias stack, 81.45 um
long, whose four units share their contacts 20.29 um apart. Its foot (VSS) is
on the left and its top on the right. The two rows of a pair face each other
with their gate lines, 0.3 um apart, and a substrate tap strip runs under
each pair and over the last. A VSS strip on the left joins the tap strips.
Each gate line meets the IBIAS trunk (met2) on the left. Each stack top meets
its side's trunk (met2) on the right, which rises to its side's line in the
follower row.

Unit order
~~~~~~~~~~

P is the INP side, N the INN side and D a dummy.

.. list-table::
   :header-rows: 1

   * - Array
     - Units
   * - follower row, left to right
     - D P N N P P N N P D
   * - sink pairs, bottom to top, lower row first
     - D P, N N, P P, N N, P P, N N, P D

Both orders are ABBA, so each side has its centroid at the centre of its
array, and a linear gradient shifts both sides alike. All follower units face
the same way, so both sides see the same source and drain direction. Every
sink row has a tap strip on one side and its partner's gate line on the
other. The dummy rows give the outer real rows the partner that the inner rows
have, and the dummy units do the same at the ends of the follower row.

The dummies have every terminal on VSS, and LVS drops them as shorted
devices. The tap strips keep every diffusion within 15 um of a tap, the
latch-up distance that Magic's rules check.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - VDD
     - met2
     - line across the middle of the follower row
   * - VSS
     - met1
     - substrate strip on the left of the sink array
   * - INP, INN
     - met3
     - lines near the top of the follower row
   * - LSP, LSN
     - met2
     - lines across the bottom of the follower row, joined to their trunks
   * - IBIAS
     - met2
     - trunk on the left of the sink array

Area
----

The cell is 89.40 um wide and 101.75 um tall, 9,096 um2 as ``make layout``
prints it. The sign-off run gives ``boa_ls.area_um2`` = 9144.3. The two dummy
units and the two dummy rows hold about 1,200 um2 of device area, which puts
the cell over the 8,000 um2 that the channel macro's budget gives the level
shifters.

Sign-off
--------

Run the whole check from the project's root::

    make layout
    signoff run signoff/boa_ls.toml

The run writes ``build/signoff/boa_ls/report.json`` and ends in SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's KLayout deck and Magic's full rules
     - no violation
   * - LVS, Magic's extraction against ``blocks/boa_ls.spice``
     - 56 devices and 7 ports match, after the 10 dummy devices are dropped
   * - Wiring capacitance (pex)
     - 431 fF
   * - Offset row (``ls_side_offset``, -2 to 2 mV)
     - met at all three corners, below 2e-9 mV

``benches/ls_follower.sp`` drives the extracted level shifters from inputs
at mid-supply through the electrode model. ``boa_bias`` gives IBIAS from
1 uA, and the core's input pair with its mirrors and two fold blocks loads
LSP and LSN, as in the core's mirror bench. The bench prints each side's
shift and gain at 1 kHz, and the followers' current. The row judges
``offset_mv``, the difference between the two sides' shifts. The figures
below come from the extracted netlist in ``signoff run signoff/boa_ls.toml``.
Both sides give the same values.

.. list-table::
   :header-rows: 1

   * - Corner
     - Shift
     - Gain at 1 kHz
     - Current, both sides
   * - tt
     - 493.79 mV
     - 0.8491
     - 5.973 uA
   * - ss_1v62_0c
     - 512.16 mV
     - 0.8416
     - 5.945 uA
   * - ff_1v98_70c
     - 467.10 mV
     - 0.8527
     - 5.985 uA

A lost or added unit hardly moves the gain, and the shift spans 45 mV over
the corners, so only the offset between the sides can catch a unit. In
``signoff sim`` runs of the bench at the three corners on copies of the
schematic, one follower unit lost gives 10.5 to 12.0 mV and one added
-7.9 to -9.0 mV. One sink stack lost gives -6.5 to -7.4 mV and one added
5.6 to 6.4 mV. A copy of the layout with one follower unit left out gives
10.5 to 12.0 mV on its extracted netlist.

The bench runs without mismatch samples. Wire resistance is not extracted,
and neither antenna nor density rules are run. The blocks around the level
shifters in the bench are their schematics.

boa_buf layout
==============

``boa_buf`` holds the class-A source follower of ``blocks/boa_buf.spice``.
It has sixteen W40 L0.5 lvt units with the body on OUT, in one isolated
p-well inside a deep n-well, and a sink of four W4 L20 devices in series on
the IBIAS gate line. ``layout/boa_buf.tcl`` draws it from the kit's device
generators, one generated device for each device of the schematic.

Floorplan
---------

The deep n-well runs along the top of the cell, and the sink lies under it.

The p-well is 90 um by 16 um, the area (1440 um2) and perimeter (212 um) of
the schematic's junction diode ``dpw``. The deep n-well is 1.03 um larger on
each side. An n-well ring covers its edge, 0.4 um outside and 1.03 um inside
as the kit's rules ask, and carries an n-tap ring tied to VDD. In the p-well,
each follower unit is four fingers of W10, 3.45 um wide, and stands between
two p-tap strips tied to OUT, 5.53 um apart. Each unit's outer and middle
stripes are sources, tied to the OUT line. Its two other stripes are drains,
tied to the VDD line. Its gate contacts join above the stripes and meet the
Y line. The three lines run in met2 across the p-well, and the VDD line meets
the n-tap ring on both sides.

The sink is one row of four units, 81.45 um long, with a substrate tap strip
(VSS) between it and the n-well ring. Its foot joins that strip. Its gate
line, along the bottom edge of the cell, is IBIAS. A met2 line takes its top
up across the ring to the OUT line.

The p-tap strips keep every diffusion in the p-well within 15 um of a tap,
as Magic's latch-up rules ask. The sixteen units are in parallel, so their
order does not matter.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - VDD
     - met2
     - line across the p-well, joined to the n-tap ring on both sides
   * - VSS
     - met1
     - substrate strip above the sink
   * - Y
     - met2
     - line over the units' gate contacts
   * - OUT
     - met2
     - line across the units' sources, joined to the p-tap strips and the sink
   * - IBIAS
     - met1
     - the sink's gate line along the bottom edge

Area
----

The cell is 92.86 um wide and 24.88 um tall, 2,310 um2 as ``make layout``
prints it. The sign-off run gives ``boa_buf.area_um2`` = 2312.2, within the
3,000 um2 that the channel macro's budget gives the buffer.

Sign-off
--------

Run the whole check from the project's root::

    make layout
    signoff run signoff/boa_buf.toml
    make buf-devices

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's KLayout deck and Magic's full rules
     - no violation
   * - LVS, Magic's extraction against ``blocks/boa_buf.spice``
     - fails: the junction diodes ``dpw`` and ``ddn`` have no partner
   * - LVS against the schematic without ``dpw`` and ``ddn`` (``make buf-devices``)
     - 68 devices match
   * - Wiring capacitance (pex)
     - 585 fF
   * - Input capacitance row (``buf_input_capacitance``, 195 to 212 fF)
     - met at all three corners

Magic's extraction for the kit has no device for the p-well to deep n-well
junction. It has one for the deep n-well to substrate junction only under
the photodiode marker. It gives both junctions as capacitance alone, so LVS
finds no partner for the schematic's two diodes and lists nothing else. The
rows ``boa_buf:lvs:boa_buf`` and ``boa_buf_in_channel`` in
``signoff/pending`` hold this item open, and ``make buf-devices``
(``tests/buf_devices.toml``) stands in for it: it matches every other device
against a copy of the schematic without the two diodes, written into
``build/``. The channel keeps the buffer's schematic with its diodes in
every bench, since the extracted buffer carries the p-well junction only as
a fixed capacitance.

The extracted netlist carries 260 fF between OUT and VDD. The schematic's
``dpw`` gives 478 fF at the tt operating point in ngspice. The drawn deep
n-well is 92.06 by 18.06 um, 1662.6 um2 with a perimeter of 220.2 um,
against ``ddn``'s area of 1900 um2 and perimeter of 220 um.

``benches/buf_follower.sp`` drives Y from a 1 MOhm source at 0.3 V above
mid-supply. ``boa_bias`` gives IBIAS from 1 uA, and OUT drives the ADC's 2 pF.
The bench prints the shift from Y to OUT, the follower's current, the gain
into 2 pF at 1 kHz and 100 kHz, and ``cin_ff``, the capacitance at Y from the
source current at 1 kHz. The figures below come from the extracted netlist in
``signoff run signoff/boa_buf.toml``.

.. list-table::
   :header-rows: 1

   * - Corner
     - cin_ff
     - Shift
     - Current
     - Gain, 1 kHz
     - Gain, 100 kHz
   * - tt
     - 203.33 fF
     - 244.70 mV
     - 0.5005 uA
     - 0.9873
     - 0.9779
   * - ss_1v62_0c
     - 197.89 fF
     - 307.09 mV
     - 0.4998 uA
     - 0.9877
     - 0.9797
   * - ff_1v98_70c
     - 209.45 fF
     - 159.81 mV
     - 0.5012 uA
     - 0.9866
     - 0.9746

Below threshold the follower's gm, gain and bandwidth hardly depend on how
many units share the 0.5 uA, but each unit adds its gate capacitance at Y.
The schematic gives 167.0 to 178.6 fF over the corners. In ``signoff sim``
runs on copies of the schematic, 15 or 17 units move it by 10.7 to 11.1 fF.
A copy of the layout with one unit left out gives 185.8 to 196.6 fF, under
the row's 195 fF at tt and ss_1v62_0c.

The bench runs without mismatch samples. It loads OUT with the ADC's 2 pF
alone, without the servo's sense gates. Wire resistance is not extracted,
and neither antenna nor density rules are run.

boa_fold layout
===============

``boa_fold`` holds the PMOS tail source, the 1:1 fold mirror and its two
low-voltage cascodes of ``blocks/boa_fold.spice``. The Magic script
``layout/boa_fold.tcl`` draws it from the kit's device generators, one
generated device for each device of the schematic, with dummies and taps
added.

Floorplan
---------

The cell has three rows in one n-well on VDD. A tap ring surrounds it, and a
tap strip runs between every two rows.

.. list-table::
   :header-rows: 1

   * - Row, bottom to top
     - Devices, left to right
     - Gate line
   * - lower mirror row
     - D B A A B D
     - OUTA, below the row
   * - middle row
     - CA D T T T T T T D CB
     - PBT and PCAS, above the row
   * - upper mirror row
     - D A B B A D
     - OUTA, above the row

A is a unit of the fold's diode side (drain FA) and B a unit of its output
side (drain FB). Each of the eight units is one W50 L5 device drawn as two
W25 L5 fingers around its drain, so that its two sources face its
neighbours. T is a W8 L4 tail unit, CA and CB are the W40 L1 cascodes, each
drawn as four W10 L1 fingers, and D is a dummy.

Neighbouring units share their source contact on VDD, so the fingers of a
mirror row stand 5.29 um apart with no gap. Each row holds two units of each
side in ABBA order, and the lower row swaps the sides, as in the input pair
of ``boa_core``. Both sides then have their centroid at the centre of the
cell in both directions, so a linear gradient moves both sides alike and
leaves the fold's ratio at one. A one-finger dummy at each row end gives the
outer fingers a gate on each side.

The six tail units share their contacts in one diffusion, between two
dummies, on the mirror's vertical axis and between its two rows, so that the
tail's centroid lies within 1.2 um of the mirror's. The two cascodes sit at
the ends of the middle row, mirrored about the centre. They hardly touch the
ratio, since each only holds its mirror device's drain voltage.

Every unit is 25 um tall or less between two tap strips, which keeps every
diffusion within the 15 um latch-up distance that Magic's rules check.

Wiring
~~~~~~

Each mirror row carries an FA and an FB line in M2 across its units. M3
columns at the sides join the rows: OUTA and FA on the left, where the
cascode CA meets them, and FB on the right, where CB meets it. X leaves CB's
drains on M2 at the right edge, and TAIL leaves the tail's drains on M2 in
the middle row. The dummies have gate, drain and source on VDD, and LVS drops
them.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - VDD
     - met1
     - bottom of the tap ring
   * - TAIL
     - met2
     - line over the tail's drains
   * - OUTA
     - met3
     - left column
   * - X
     - met2
     - right edge of the middle row
   * - PBT
     - met1
     - gate line of the tail
   * - PCAS
     - met2
     - line over the middle row, joining both cascode gates

Area
----

The cell is 56.35 um wide and 66.60 um tall, as the build prints it, or
3,753 um2 against the fold's 5,000 um2 in the macro's budget. The sign-off
run gives ``boa_fold.area_um2`` = 3753 um2.

Sign-off
--------

Run the whole check from the project's root after ``make layout``::

    signoff run signoff/boa_fold.toml

The run ends in SIGNOFF PASS. ``signoff/boa_fold.toml`` is of kind analog
and lists ``boa_fold`` alone, at the corners tt, ss_1v62_0c and ff_1v98_70c.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's KLayout deck and Magic's full rules
     - no violation
   * - LVS, Magic's extraction against ``blocks/boa_fold.spice``
     - 16 devices and 6 ports match, after the 6 dummies are dropped
   * - Wiring capacitance (pex)
     - 609 fF
   * - Fold ratio row (``fold_ratio``)
     - met at all three corners, worst 0.9851 at ss_1v62_0c

``benches/fold_mirror.sp`` drives the extracted fold with the channel's own
blocks at idle: ``boa_bias`` for PBT and PCAS, ``boa_ls`` and ``boa_core``
for the tail's load and OUTA's current, and ``boa_cs``, whose MN_L diode
takes the fold's output at X. OUTB sees the diode input of a second fold
block, as in ``benches/core_mirror.sp``. The bench prints the fold's output
current over its diode current, and the tail current over three times IBIAS
(six units, each copying the 0.5 uA line), both as ``ratio``. The row
``fold_ratio`` holds both to 0.95 to 1.05. A lost or extra fold unit moves
the fold's ratio by 25 to 33 %, and a tail unit the tail's by 17 %. The bench
prints no figure when the fold current, the tail current or a node level is
out of range. The figures below come from the extracted netlist in
``signoff run signoff/boa_fold.toml``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fold ratio
     - Tail ratio
     - Fold current
     - OUTA
     - X
   * - tt
     - 1.0000
     - 0.9919
     - 7.438 uA
     - 0.722 V
     - 0.732 V
   * - ss_1v62_0c
     - 0.9999
     - 0.9851
     - 7.386 uA
     - 0.488 V
     - 0.756 V
   * - ff_1v98_70c
     - 1.0001
     - 0.9971
     - 7.479 uA
     - 0.984 V
     - 0.705 V

X sits above its level in the channel (about 0.62 V), since MN_L carries the
whole 7.4 uA here. The bench runs without mismatch samples, so the figures
show no random offset of the ratio. Wire resistance is not extracted, and
neither antenna nor density rules are run on this cell.

boa_bias layout
===============

``boa_bias`` holds the reference and every bias line of
``blocks/boa_bias.spice``. The Magic script ``layout/boa_bias.tcl`` draws it
from the kit's device generators, one generated device for each device of
the schematic, with taps added.

Floorplan
---------

The NMOS devices fill the lower part of the cell, in a substrate tap ring on
VSS, and the PMOS devices the upper part, in one n-well with a tap ring on
VDD.

.. list-table::
   :header-rows: 1

   * - Part, bottom to top
     - Contents
   * - IBIAS array
     - nine rows, each a stack of four W4 L20 devices in series
   * - NCAS diodes
     - two W1 L20 devices in series, on the left half
   * - small PMOS column, on the left of the well
     - the ISRV stack and the PBT diode on one diffusion, then the NCAS source and the PCAS diode
   * - PBL line, the rest of the well
     - the four W100 L16 diodes side by side, a tap strip between every two

Both reference units and every sink on IBIAS stand in one array, all with
the same orientation, drain on the left and VSS on the right. Each row is a
whole stack, whose four devices share their contacts. Rows pair up around a
shared gate contact, and a substrate tap strip runs between pairs, so each
row lies next to a tap strip.

.. list-table::
   :header-rows: 1

   * - Row
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - Unit
     - PBL
     - PBT
     - reference
     - PBL
     - PCAS
     - PBL
     - reference
     - PACT
     - PBL

Rows 2 and 6 lie at the same distance either side of row 4, so the
reference's centroid is the array's centre, and the four PBL units average to
within 0.2 um of it. PCAS takes the centre row, and PBT and PACT the rows
next to the ends, about 15 um either side of it. The PBL units take the two
end rows, since the Y servo trims their error. Every row spans the same
columns, so all lines share one centroid across the array. The array has no
dummy rows, to save area.

The four PBL diodes are one group, each drawn as a single W100 L16 finger
like the Y load units of ``boa_cs``, so that the line copies the load's own
unit. Tap strips on both sides of every unit keep each diffusion within the
latch-up distance. The small column groups the servo line's ISRV stack with
the PBT diode, whose gate it shares, and the cascode lines' NCAS source and
PCAS diode next to it, over the NCAS diodes.

M3 columns over the left end of the array carry IBIAS, PBT, PBL, NCAS, PCAS,
ISRV and PACT, in the schematic's port order, from the foot of the cell to
the last row that each line reaches. M2 stubs join each row's drain, each
gate contact line and each small device to its column, and an M2 line joins
the four PBL gates. Each reference unit's drain meets its gate contact line
in M1.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - VDD
     - met1
     - top of the well ring
   * - VSS
     - met1
     - bottom of the substrate ring
   * - IBIAS, PBT, PBL, NCAS, PCAS, ISRV, PACT
     - met3
     - foot of their columns, left to right, at the bottom edge

Area
----

The cell is 84.34 um wide and 151.39 um tall, as the build prints it, or
12,768 um2. The sign-off run gives ``boa_bias.area_um2`` = 12779 um2. The
macro's budget gives the bias 10,000 um2, which the schematic's gates alone
nearly fill: the PBL diodes take 6,400 um2, the 36 W4 L20 devices of the
array 2,880 um2 and the small devices 284 um2, or 9,564 um2 in all, which is
75 % of the drawn cell.

Sign-off
--------

Run the whole check from the project's root after ``make layout``::

    signoff run signoff/boa_bias.toml

The run ends in SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's KLayout deck and Magic's full rules
     - no violation
   * - LVS, Magic's extraction against ``blocks/boa_bias.spice``
     - 50 devices and 9 ports match
   * - Wiring capacitance (pex)
     - 1428 fF
   * - Line ratio row (``bias_line_ratio``)
     - met at all three corners, from 0.9702 (ISRV at ss_1v62_0c) to 1.0349 (PBL at ff_1v98_70c)

``benches/bias_lines.sp`` drives the extracted bias with the blocks that its
lines feed, at idle: ``boa_fold``, ``boa_core`` and ``boa_ls`` on PBT, PCAS,
NCAS and IBIAS, ``boa_cs`` on PBL, and ``boa_servo`` on ISRV and PACT. IBIAS
is 1 uA from a source tied to VDD. The second stage's X input sits at VSS,
and its TRIM input at VDD, so that only its X reference source, 0.72 load
unit, draws from PBL, through an ammeter on that block's supply. The bench prints each line's current over its
share of IBIAS as ``ratio``, and the row holds every value to 0.95 to 1.05.

.. list-table::
   :header-rows: 1

   * - Line
     - Current taken
     - Share of IBIAS
   * - PBT
     - the fold's tail, six units
     - 3
   * - PBL
     - the X reference source, 0.72 load unit
     - 0.36
   * - PACT
     - the actuator replica
     - 0.5
   * - ISRV
     - the servo's reference diode
     - 0.11
   * - all sinks, the reference and the NCAS diodes
     - the bias's own VSS return
     - 5

A lost or extra PBL unit moves its line by 20 to 26 %, a reference unit every
line by a third or more, an ISRV unit its line by 18 to 25 %, and a PCAS sink
unit the VSS return by 10 %. These shifts come from schematic copies with the
unit removed or added, run with ``signoff sim ... --schematic``. The figures
below come from the extracted netlist in ``signoff run
signoff/boa_bias.toml``.

.. list-table::
   :header-rows: 1

   * - Corner
     - PBT
     - PBL
     - PACT
     - ISRV
     - VSS return
   * - tt
     - 0.9919
     - 1.0145
     - 0.9968
     - 0.9903
     - 0.9988
   * - ss_1v62_0c
     - 0.9851
     - 0.9932
     - 0.9863
     - 0.9702
     - 0.9953
   * - ff_1v98_70c
     - 0.9971
     - 1.0349
     - 0.9993
     - 1.0124
     - 1.0008

The bench runs without mismatch samples. Wire resistance is not extracted,
and neither antenna nor density rules are run on this cell. The NCAS and
PCAS voltages are printed but not judged.

boa_cs layout
=============

``boa_cs`` is the second stage: MN_L, M2 and the X reference diode, the Y
loads with the reference source and the trim pair, and the two low-pass MIM units
at Y. The Magic script ``layout/boa_cs.tcl`` draws it from the kit's device
generators, one generated device for each device of ``blocks/boa_cs.spice``.

Floorplan
---------

The NMOS units stand in one column on the left, and the PMOS units fill an
n-well on the right.

The NMOS column holds eleven W7 L20 units, bottom to top D a b a b r b a b a D,
where a is an MN_L unit, b an M2 unit, r the X reference diode and D a dummy.
Every MN_L unit has M2 units beside it, and both sides have their centroid at
the reference diode in the middle. A linear gradient along the column then
moves MN_L, M2 and the reference alike, so it leaves both the 1:1 copy and
the 4:1 ratio that the X servo holds alone. The dummies give the end units
the same neighbours as the inner ones. The drain and gate tracks run in
met2 on the left of the column, the sources join the substrate ring on the
right, and a substrate ring surrounds the column.

The n-well holds five PMOS columns, left to right L1, L2, REF, L3 and L4.
Each load is one W100 L16 finger, and the W72 L16 reference source stands in
the middle column, beside the loads that it copies and at their centroid. The
trim pair's two W21 L7 units stand side by side under the reference source in
the same column, the limit unit on the right with its source on the tap strip
and its gate joined to the reference source's gate contact by a met1 line. An n-tap
strip stands between every two columns, and each source joins the strip on
its right. Every PMOS is drawn as one finger of its schematic width, because
the kit's models are binned by finger width: the channel's ``ac`` bench,
run by ``signoff sim`` at tt on a copy of ``blocks/boa_cs.spice`` with each
load split into five W20 units, gave 53.56 dB against 53.80 dB with W100
units.

The two 20x20 MIM units lie over the lower half of the NMOS column, with
their bottom plates on VSS. The NMOS devices under them are wired in li,
met1 and met2 only.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - VDD
     - met1
     - n-tap ring of the PMOS block
   * - VSS
     - met1
     - substrate ring of the NMOS column
   * - X
     - met2
     - X track, at the bottom edge
   * - Y
     - met3
     - Y join, at the left edge
   * - PBL
     - met2
     - gate track along the top of the PMOS columns
   * - XREF
     - met3
     - XREF join, at the left edge
   * - TRIM
     - met2
     - trim gate line, at the right edge

Area
----

The cell is 116.80 um wide and 102.92 um tall, 12,020 um2 as ``make layout``
prints it. The budget is 10,000 um2, and the devices' gate area alone is
9,106 um2 (7,846 of PMOS and 1,260 of NMOS), so the cell cannot meet it with
the sizes of the schematic.

Sign-off
--------

Run ``signoff run signoff/boa_cs.toml`` after ``make layout``. It ends in
SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's KLayout deck and Magic's full rules
     - no violation
   * - LVS, Magic's extraction against ``blocks/boa_cs.spice``
     - 18 devices and 7 ports match, after the 2 dummies are dropped
   * - Wiring capacitance (pex)
     - 1512 fF
   * - Copy gain row (``cs_copy_gain``, 0.95 to 1.05)
     - met at all three corners, 1.0019 to 1.0067

``benches/cs_copy.sp`` drives the extracted cell with its real neighbours:
``boa_bias`` gives PBL, and ``boa_servo`` holds X at XREF and trims TRIM. A
current source stands for the first stage's net current into X and carries
a 1 kHz signal. The X servo's sense input is closed to X at DC only, so the
whole signal current enters MN_L, and a 10 uF capacitor holds Y at AC ground
through an ammeter, which then takes M2's signal current. The bench prints
``copy``, M2's signal current over MN_L's. The Y servo senses Y in place of
OUT, because the buffer's deep n-well junction is a kit subcircuit that
signoff calls only in a listed cell, so Y sits at VREF, one follower VGS below
its level in the channel. The bench prints nothing when Y, X or the MN_L
current is out of range.

.. list-table::
   :header-rows: 1

   * - Corner
     - copy
     - MN_L current
     - X
     - Y
   * - tt
     - 1.0047
     - 1.958 uA
     - 0.624 V
     - 0.901 V
   * - ss_1v62_0c
     - 1.0019
     - 1.938 uA
     - 0.653 V
     - 0.815 V
   * - ff_1v98_70c
     - 1.0067
     - 1.980 uA
     - 0.587 V
     - 0.983 V

The same bench, run by ``signoff sim ... --schematic`` at tt on a copy of the
configuration whose schematic lacks one unit, gave 0.753 without one M2 unit
and 1.340 without one MN_L unit, so the limits catch a lost or an extra unit
of either. The bench runs without mismatch samples.

boa_servo layout
================

``boa_servo`` holds the X servo, the Y servo, the ISRV reference diodes and
tails, the actuator with its replica, and both integrators, eleven 30x30 MIM
units from the actuator gate to PACT and six from TRIM to PBL. The Magic
script ``layout/boa_servo.tcl`` draws it.

Floorplan
---------

The MIM array covers the whole cell in three rows of six units, and every
device lies under it. The gate units fill rows 0 and 1, and the first slot of
row 1 stays empty for the via stack that brings the gate down to its met2
spine. The TRIM units fill row 2. The gate bus runs on met4 along the bottom
edge and the TRIM bus along the top edge. Rows 1 and 2 stand wider apart than
rows 0 and 1, so that each group's bottom plate keeps the 1.34 um that the
kit's rules ask between a MIM and unrelated met3.

Under the array the devices stand in two columns of rows, wired in li, met1
and met2. Each row has its source and drain tracks below it and its gate
tracks above it, and met1 risers between the columns join the rows' tracks.

.. list-table::
   :header-rows: 1

   * - Column
     - Rows, bottom to top
   * - left
     - X mirror and sink, X pair between two dummies, X loads and output
       mirrors, then the actuator and its replica in five rows
   * - right
     - ISRV diodes with the X tails, Y mirror and sink stack, Y pair with the
       Y tail stack, Y loads and source stack

.. list-table::
   :header-rows: 1

   * - Group
     - Units, left to right
   * - ISRV diodes and X tails
     - ref ref tail ref tail ref ref
   * - X loads and output mirrors
     - load_x load_ref copy src
   * - Y pair
     - D ia da ib db ib db D ia da da db ia ib D
   * - Y NMOS
     - snk8 snk7 snk6 snk5 mirror1 mirror2 snk4 snk3 snk2 snk1
   * - Y PMOS
     - src1 src2 src3 src4 copy1 load_a1 load_b1 load_b2 load_a2 copy2 src5
       src6 src7 src8
   * - actuator rows, bottom to top
     - act1, act2, replica, act3, act4, each the X-side device beside the
       VDD-side device

In the Y pair, ia and ib are the input units of the VREF and OUT sides, da
and db their diode levels and D a dummy. Each class of three units has its
centroid at the middle dummy, so both sides' inputs and diodes share one
centroid. The Y loads stand in ABBA order with a copy at each end, so the
copies share the centroid of the load_b diodes that they copy. Each series
output stack is split into two halves of four units around its mirror, so
that each stack shares the centroid of the diodes that it copies. The X
tails stand at the centroid of the ISRV diodes. The X loads and output
mirrors stand in ABBA order by side. The X pair has one unit a side in the
schematic, so it stands as two neighbours between two dummies and cannot be
common-centroid; its offset is taken up by the Y servo. The replica sits in
the middle of the actuator rows, which share one n-well and one gate spine.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - VDD
     - met1
     - tap strip joining the left column's n-taps
   * - VSS
     - met1
     - substrate strip along the bottom edge
   * - OUT, VREF
     - met2
     - Y pair's gate tracks, at the right edge
   * - X
     - met1
     - actuator's X line, at the top of the left edge
   * - XSENSE, XREF
     - met2
     - X pair's gate tracks, at the left edge
   * - TRIM
     - met4
     - TRIM bus along the top edge
   * - PBL
     - met3
     - bottom plate of the TRIM units
   * - ISRV
     - met2
     - ISRV gate track, at the right edge
   * - PACT
     - met3
     - bottom plate of the gate units

The inner nets ``gate`` and ``xtail`` carry their schematic names as plain
labels, so that a bench can probe ``xservo.gate`` in the extracted cell.

Area
----

The cell is 192.72 um wide and 97.70 um tall, 18,829 um2 as ``make layout``
prints it. The budget is 12,000 um2, but the 17 MIM units alone hold
15,300 um2 of capacitor, and with the kit's enclosure and spacing rules the
array is the cell's size. The devices and their wiring fill about half of
the area under it.

Sign-off
--------

Run ``signoff run signoff/boa_servo.toml`` after ``make layout``. It ends in
SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's KLayout deck and Magic's full rules
     - no violation
   * - LVS, Magic's extraction against ``blocks/boa_servo.spice``
     - 82 devices and 11 ports match, after the 5 dummies are dropped
   * - Wiring capacitance (pex)
     - 2814 fF, of which 1416 fF lies between the MIM plates
   * - Integrator ratio row (``servo_integrator_ratio``, 1.74 to 1.93)
     - met at all three corners, 1.8340 to 1.8342

Magic extracts about 80 fF between the plates of each 30x30 MIM unit beside
the kit's device, so each integrator reads about 4.6 % above its schematic
value, and the channel's high-pass corner falls by about 5 Hz with the
servo drawn.

``benches/servo_integrators.sp`` drives the extracted cell with
``boa_bias`` and ``boa_cs`` as its loads. Each servo's sense input is closed
to its node at DC only and driven at 1 kHz through a 1 nF capacitor, and
1 mF capacitors hold PACT, PBL and Y at AC ground through ammeters. The
signal current of each integrator then leaves through its bottom plate's
ammeter, and the bench prints its capacitance as that current over the top
plate's voltage, ``gate_pf`` from the X servo's drive and ``trim_pf`` from
the Y servo's. The row judges ``integrator_ratio``, the first over the
second. Either capacitance alone moves by 12 % over the corners, more than
one unit, but the ratio stays at 11 units over 6. The figures come from
``signoff sim signoff/boa_servo.toml servo_integrators --corner
tt,ss_1v62_0c,ff_1v98_70c --samples 0``, and the schematic's from the same
command with ``--schematic``.

.. list-table::
   :header-rows: 1

   * - Corner
     - gate_pf
     - trim_pf
     - integrator_ratio
     - integrator_ratio, schematic
   * - tt
     - 20.92
     - 11.41
     - 1.8341
     - 1.8335
   * - ss_1v62_0c
     - 23.36
     - 12.74
     - 1.8340
     - 1.8335
   * - ff_1v98_70c
     - 18.61
     - 10.14
     - 1.8342
     - 1.8335

The same bench on copies of the configuration whose schematic lacks one
gate unit, has one more, or lacks one TRIM unit, gave 1.667, 2.000 and 2.200
at tt. The bench does not judge either servo's transconductance, and runs
without mismatch samples.

boa_mux layout
==============

``boa_mux`` holds the four transmission gates of ``blocks/boa_mux.spice``,
which connect the channel outputs OUT0 to OUT3 to the ADC driver's input
AIN, and the four inverters that make each gate's PMOS select. The Magic
script ``layout/boa_mux.tcl`` draws it from the kit's device generators, one
generated device for each device of the schematic.

Floorplan
---------

The cell has one column for each channel, 4.5 um wide. The NMOS devices
stand in a row at the bottom and the PMOS devices in one n-well above them.

In each column the N switch (W2 L0.15) stands under the P switch (W6 L0.15)
with their stripes aligned, the left stripe on OUT and the right stripe on
AIN. The inverter's two devices stand beside the switches in the same way,
sources on the left and drains on the right. The N devices face their gate
contacts up and the P devices down, so every gate meets the channel between
the rows. There a met1 line joins the N switch's gate to the inverter's
gates (SEL), and a met2 line joins the inverter's drains to the P switch's
gate (SELB). Two met2 lines, one through each row, join the AIN stripes of
all four columns and meet at the right edge. Each column's OUT and SEL run
down in met3 to the bottom edge.

A substrate strip (VSS) runs along the bottom edge and an n-tap strip (VDD)
along the top, and the inverters' sources run to them in met1. Every
diffusion lies within 7 um of its strip, well inside the 15 um latch-up
distance. The switches need no matching.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - VDD
     - met1
     - n-tap strip along the top edge
   * - VSS
     - met1
     - substrate strip along the bottom edge
   * - OUT0 to OUT3
     - met3
     - each column's OUT lane, at the bottom edge
   * - SEL0 to SEL3
     - met3
     - each column's SEL lane, at the bottom edge
   * - AIN
     - met2
     - join of the two AIN lines, at the right edge

Area
----

The cell is 19.40 um wide and 12.60 um tall, 244 um2 as ``make layout``
prints it.

Sign-off
--------

Run ``signoff run signoff/boa_mux.toml`` after ``make layout``. It ends in
SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's KLayout deck and Magic's full rules
     - no violation
   * - LVS, Magic's extraction against ``blocks/boa_mux.spice``
     - 16 devices and 11 ports match
   * - Wiring capacitance (pex)
     - 48 fF
   * - On-resistance row (``mux_on_resistance``, at most 250 kOhm)
     - met at all three corners, worst 78.4 kOhm at ss_1v62_0c

``benches/mux_resistance.sp`` drives each select from a kit buffer
(``sky130_fd_sc_hd__buf_2``) at transistor level. It holds every channel
side at a swept level through 1 kOhm, with AIN 1 mV above it. For each gate
in turn it sweeps the level over 0.5 to 1.15 V at 1.62 V, scaled to the
corner's supply, in 27 steps, and takes the resistance from the pin voltages
and the current. It prints ``ron_kohm``, each gate's largest value, which the
row judges, and ``ron_min_kohm``, the smallest. The limit keeps AIN's time
constant (under 0.1 pF) at 25 ns, a thirtieth of the slot's settling time.
A second multiplexer in the same deck shows the kick on a channel's OUT.
Each OUT is a source through 67 kOhm with its own 0.75 pF. Channel 1 holds
AIN 0.6 V below channel 0, then channel 0 is selected after 2 us with no
select, and released 2 us later. The bench prints ``kick_select_mv`` and
``kick_release_mv``. It runs at a relative tolerance of 1e-5.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest on-resistance
     - Smallest on-resistance
     - Kick on select
     - Kick on release
   * - tt
     - 4.57 kOhm
     - 0.76 kOhm
     - 25.6 mV
     - 1.79 mV
   * - ss_1v62_0c
     - 78.4 kOhm
     - 1.18 kOhm
     - 24.9 mV
     - 1.73 mV
   * - ff_1v98_70c
     - 1.07 kOhm
     - 0.59 kOhm
     - 26.2 mV
     - 2.01 mV

The figures come from ``signoff run signoff/boa_mux.toml``. All four gates
give the same figures. At ss_1v62_0c the on-resistance peaks near 0.87 V,
where the NMOS with its body effect and the PMOS with its well on VDD both
sit near threshold. The kick on select is AIN's charge shared with the
channel's 0.75 pF. The bench runs without mismatch samples.

boa_drv layout
==============

``boa_drv`` is the ADC driver of the four-channel array, the unity-gain
follower of ``blocks/boa_drv.spice`` between the multiplexer's AIN and the
ADC's 2 pF. An lvt NMOS pair folds into PMOS sources on PBT and PMOS
cascodes on PCAS, a simple NMOS mirror closes the fold at ADC, and a 1 pF
MIM at ADC sets the dominant pole with or without the load. The Magic script
``layout/boa_drv.tcl`` draws it from the kit's device generators, one
generated device for each device of the schematic, with dummies and taps
added.

Floorplan
---------

The PMOS rows stand in one n-well at the top and the NMOS rows below them.
The MIM lies over the NMOS rows with its bottom plate on VSS.

The n-well holds two fold rows of W8 L4 units, 5.3 um apart, with the two
cascodes at their right end, each four W5 L1 fingers. The upper row faces
its gates down and the lower row up, so both rows' PBT gate lines and the
cascodes' PCAS lines meet between the rows. The tail row (three W16 L2 units
and their diode) stands on the left of the NMOS part, and the pair row (four
lvt W10 L0.5 units between two dummies) on the right. Two rows of W2 L6
mirror units stand below them. Met3 columns join the rows' lines, and the
MIM's top plate leaves in met4 and drops onto the ADC column.

.. list-table::
   :header-rows: 1

   * - Row
     - Units, left to right
   * - upper fold row
     - D A B B A D, then cascode A
   * - lower fold row
     - S B A A B D, then cascode B
   * - tail row
     - T N T T
   * - pair row
     - D A B B A D
   * - upper mirror row
     - D d o D
   * - lower mirror row
     - D o d D

A and B are the two sides, S the bias source, T a tail unit, N the tail's
diode, d a mirror diode unit, o a mirror output unit and D a dummy. The fold
rows and the mirror rows each place two units of each side in mirrored
order over two rows, so each side's centroid is the middle of its group. The
pair is ABBA in one row, and all its units face the same way.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - VDD
     - met1
     - upper n-tap strip
   * - VSS
     - met1
     - bottom substrate strip
   * - AIN
     - met2
     - AIN gate line, at the left edge
   * - ADC
     - met3
     - ADC column, at the right edge
   * - PBT
     - met1
     - join of the fold rows' gate lines, between the rows
   * - PCAS
     - met1
     - join of the cascodes' gate lines, between the rows

Area
----

The cell is 44.36 um wide and 46.90 um tall, 2,080 um2 as ``make layout``
prints it.

Sign-off
--------

Run ``signoff run signoff/boa_drv.toml`` after ``make layout``. It ends in
SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's KLayout deck and Magic's full rules
     - no violation
   * - LVS, Magic's extraction against ``blocks/boa_drv.spice``
     - 24 devices and 6 ports match, after the 9 dummies are dropped and each cascode's four fingers are merged
   * - Wiring capacitance (pex)
     - 292 fF
   * - Settling row (``drv_settling_error``, at most 0.5 mV)
     - met at all three corners

``benches/drv_settling.sp`` feeds the driver from four channel outputs
through ``boa_mux``. Each OUT is a source through 67 kOhm, about its
follower's 1/gm at 0.5 uA, with its own 0.75 pF, at mid-supply plus or minus
0.3 V or 62.5 mV. Kit buffers at transistor level drive the selects from
1 ns input edges. Each slot is 2 us with no select, as the sequencer's first
clock, then one select held for 80 us, ten slots of the array. The order
0 1 0 2 3 2 makes steps of 0.6 V up and down, 0.24 V up and 125 mV up and
down. The bench prints the settling error 6 us after each select against the
level 0.1 us before that select falls (the row), the time to within 0.5 mV,
the supply current, the offset, the kick on the selected channel's OUT, and
the phase margin with the 2 pF and with no load, from the closed loop as
T = H / (1 - H), H = ADC / AIN.

.. list-table::
   :header-rows: 1

   * - Corner
     - Error at 6 us
     - To 0.5 mV, 0.6 V up / down
     - To 0.5 mV, 125 mV up / down
     - Supply
     - Margin, 2 pF / no load
     - Offset, low to high level
     - Kick on OUT
   * - tt
     - 0
     - 1.75 / 2.02 us
     - 0.85 / 0.90 us
     - 4.45 uA
     - 84.6 / 74.8 deg
     - +0.17 to -1.19 mV
     - 43.9 mV
   * - ss_1v62_0c
     - 0
     - 1.81 / 2.15 us
     - 0.86 / 0.90 us
     - 4.43 uA
     - 84.8 / 76.2 deg
     - +0.57 to -0.96 mV
     - 40.9 mV
   * - ff_1v98_70c
     - 0
     - 1.71 / 1.99 us
     - 0.84 / 0.96 us
     - 4.46 uA
     - 84.5 / 73.6 deg
     - -0.18 to -1.45 mV
     - 46.2 mV

The figures come from ``signoff run signoff/boa_drv.toml``. The error 6 us
after each select prints as 0, below the simulator's tolerance, since ADC is
within 0.5 mV by 2.2 us at worst. Over 30 mismatch samples at tt
(``signoff sim signoff/boa_drv.toml drv_settling --corner tt --samples
30``) the offset has a sigma of 2.2 mV and spans -4.5 to +6.5 mV, and every
sample holds the row. The offset is common to all channels and is stated,
not judged.

boa_channel layout
==================

``boa_channel`` is the whole recording channel as one drawn macro. The Magic
script ``layout/boa_channel.tcl`` places the seven built leaves as subcells
and wires the nets of the ``boa_channel`` subcircuit in
``top/boa_channel.spice`` between them with plain segments and vias.
``make layout`` runs it after the leaves. The top cell labels every net
between the leaves with its schematic name, so that the extracted macro
keeps names such as ``x`` and ``y`` for probes.

Floorplan
---------

.. figure:: boa_channel_layout.png
   :width: 100%

   The built macro, drawn by ``make layout-plot`` from ``make layout``.
   Wells, diffusion, poly, li and metals 1 to 4 are shown.

The leaves stand in two rows, and the bias and the fold share a column at
the right. A channel 3 um high runs between the rows over the input pair,
and it is higher over the mirror bank.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Place
     - Orientation
   * - ``boa_ls``
     - lower row, left
     - mirrored
   * - ``boa_core``
     - lower row, input pair on the left
     - as drawn
   * - ``boa_cs``
     - upper row, left
     - mirrored
   * - ``boa_servo``
     - upper row, 4 um right of ``boa_cs``
     - as drawn
   * - ``boa_buf``
     - upper row, right of ``boa_servo``
     - turned a quarter, deep n-well towards the servo
   * - ``boa_bias``
     - right column, top
     - as drawn
   * - ``boa_fold``
     - right column, under the bias
     - turned a quarter

The level shifters are mirrored so that their outputs face the core's input
pair, and LSP and LSN cross a gap of 1.5 um. The second stage is mirrored so
that its X, Y and XREF face the servo's X, XSENSE and XREF across the 4 um
gap between them. The servo's other lines leave at its right edge, where the
buffer stands and, past it, the bias. The bias's lines leave at its foot,
next to the fold and to the right end of the core's buses. The fold is turned
so that it fits under the bias. The buffer's deep n-well stands 5.4 um from
the servo's n-well, and its sink faces the bias's IBIAS line.

Wiring
------

Long runs are met4 over the core, the level shifters, the bias, the fold, the
buffer and the second stage's PMOS block. Runs that nothing crosses are met3.
No wire runs in met3 or met4 over the servo or over the MIM units of
``boa_cs``. The second stage's X track is joined above its MIM units, since
the kit keeps unrelated met3 1.34 um from a MIM.

.. list-table::
   :header-rows: 1

   * - Net
     - Leaves
     - Layers
     - Route
   * - LSP, LSN
     - ``boa_ls``, ``boa_core``
     - met2
     - across the gap to the pair's gate columns
   * - TAIL
     - ``boa_core``, ``boa_fold``
     - met4
     - along the core from the pair's tail line to the fold's tail line
   * - OUTA
     - ``boa_core``, ``boa_fold``
     - met3
     - from the mirror's OUTA bus down the core's right end to the fold's diode column
   * - X
     - ``boa_core``, ``boa_fold``, ``boa_cs``, ``boa_servo``
     - met2 to met4
     - from the right end of the OUTB bus to the fold's cascode drain, and from its left end up the gap to the servo and the second stage
   * - Y
     - ``boa_cs``, ``boa_buf``
     - met4
     - down the gap and along the channel to the buffer's Y line
   * - XREF
     - ``boa_cs``, ``boa_servo``
     - met2, met3
     - across the gap
   * - TRIM
     - ``boa_cs``, ``boa_servo``
     - met4
     - up over the second stage's PMOS block to the servo's top bus
   * - OUT
     - ``boa_buf``, ``boa_servo``
     - met2, met3
     - from the servo's right edge over the buffer to its OUT line, and up to the top edge
   * - VREF
     - ``boa_servo``
     - met2, met4
     - from the servo's right edge to the top edge
   * - IBIAS
     - ``boa_bias``, ``boa_ls``, ``boa_buf``
     - met2 to met4
     - along the core to the level shifters' trunk, which runs on to the bottom edge, and up beside the bias to the buffer's sink gate
   * - PBT, PCAS
     - ``boa_bias``, ``boa_fold``
     - met3, met4
     - from the bias's foot down to the fold's gate lines
   * - NCAS
     - ``boa_bias``, ``boa_core``
     - met4
     - to the right end of the mirror's NCAS bus
   * - PBL
     - ``boa_bias``, ``boa_servo``, ``boa_cs``
     - met3, met4
     - over the buffer to the servo's right edge, and along the channel and up over the second stage's PMOS block to its PBL line
   * - ISRV, PACT
     - ``boa_bias``, ``boa_servo``
     - met3, met4
     - over the buffer to the servo's right edge

The VSS rail (met1) and the VDD rail (met2) run along the channel. Short met1
stubs tie VSS to the level shifters, the core's ring, the second stage, the
servo and the buffer, and the rail meets the bias's ring. Short met2 stubs tie
VDD to the second stage, the buffer and the bias. A met4 strap takes VDD down
to the level shifters' VDD line. A line in the gap takes it to the servo, and
a met2 line beside the bias takes it down to the fold's ring.

A VSS strip in met4 over the VSS rail, and the gap's VDD line doubled in met4,
stand between Y and the met4 bus of the servo's X integrator gate, which runs
along the servo's foot (see ``doc/design_notes.rst``).

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - VDD
     - met2
     - rail, left edge
   * - VSS
     - met1
     - rail, left edge
   * - INP, INN
     - met3
     - the level shifters' input lines, left edge
   * - OUT
     - met2
     - the buffer's OUT line, top edge
   * - VREF
     - met4
     - top edge, between the servo and the buffer
   * - IBIAS
     - met2
     - the level shifters' IBIAS trunk, bottom edge

Area
----

The macro is 428.88 um wide and 218.72 um tall, or 93,806 um2, as
``make layout`` prints it. This is within the 100,000 um2 budget, and the
leaves take 86,801 um2 of it.

Sign-off
--------

Run the checks from the project's root::

    make layout
    signoff run signoff/macro.toml
    make macro-devices

``signoff/macro.toml`` lists the macro alone, with the schematics of
``top/boa_channel.spice`` and of every leaf. Its run ends in SIGNOFF OPEN,
since LVS finds no partner for the buffer's junction diodes ``dpw`` and
``ddn``, as in ``boa_buf`` alone. The row ``macro:lvs:boa_channel`` in
``signoff/pending`` holds that item open. ``make macro-devices`` stands in
for it. It matches the macro against a copy of its schematic without those
two lines, and its run of ``tests/macro_devices.toml`` ends in SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's KLayout deck and Magic's full rules
     - no violation
   * - LVS against the schematic
     - fails: ``dpw`` and ``ddn`` have no partner
   * - LVS without ``dpw`` and ``ddn`` (``make macro-devices``)
     - 310 devices and 7 ports match
   * - Wiring capacitance (pex)
     - 9,150 fF
   * - Gain row (``gain_1k``, 48 to 60 dB)
     - met at all three corners
   * - Planted wire left off (``tests/faults/macro_wire_off.patch``)
     - caught by LVS in ``tests/macro_devices.toml``

The gain row runs ``benches/ac.sp`` on the whole extracted macro. The table
compares it with the channel run on its extracted leaves, from
``signoff sim signoff/channel.toml ac --corner tt,ss_1v62_0c,ff_1v98_70c
--samples 0``, where the buffer is its schematic. The budget for the
difference is 0.2 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Whole macro
     - Leaves extracted
     - Difference
   * - tt
     - 53.8134 dB
     - 53.8136 dB
     - -0.0003 dB
   * - ss_1v62_0c
     - 53.7964 dB
     - 53.7972 dB
     - -0.0008 dB
   * - ff_1v98_70c
     - 53.8307 dB
     - 53.8310 dB
     - -0.0004 dB

The low-pass corner that the bench prints falls by about 2 % in the macro.
At tt it goes from 14.48 to 14.17 kHz, since Y gains the wire to the buffer.
The runs are without mismatch samples. Wire resistance is not extracted,
and neither antenna nor density rules are run. Only the ac bench runs on the
whole macro.
