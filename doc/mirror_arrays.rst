Mirror arrays of the Widlar-peaking sensor
==========================================

The Widlar-peaking sensor has two current mirrors. Its NMOS mirror holds the diode stack M5, M6 and M1 of the left
branch and the output device M2 of the right branch. Its PMOS mirror is the peaking source, with M3 in the right
branch and M4 in the left. Each mirror is drawn as one array of unit transistors in its own cell, wp_nmos_mirror
and wp_pmos_mirror, with a schematic of its own. The sensor's top cell will join their terminals, so every device
terminal is a port of its array.

Both cells are built from designs/widlar_peaking.toml, which lazslope.sizing writes (see Sizing of the
Widlar-peaking sensor). The generators take a unit of its own for every device and any even unit counts.

Ports
-----

.. list-table::
   :header-rows: 1

   * - cell
     - port
     - net
   * - wp_nmos_mirror
     - M1_D, M1_G, M1_S
     - drain, gate and source of M1
   * -
     - M5_D, M5_G, M5_S
     - drain, gate and source of M5
   * -
     - M6_D, M6_G, M6_S
     - drain, gate and source of M6
   * -
     - M2_D, M2_G, M2_S
     - drain, gate and source of M2
   * -
     - VSS
     - guard ring, substrate, every NMOS bulk and the dummies
   * - wp_pmos_mirror
     - M3_D, M3_G, M3_S
     - drain, gate and source of M3
   * -
     - M4_D, M4_G, M4_S
     - drain, gate and source of M4
   * -
     - VDD
     - guard ring, NWell, every PMOS bulk and the dummies

The ports are in this order in cells/wp_nmos_mirror.spice and cells/wp_pmos_mirror.spice, which
lazslope.netlist writes from the design. Each unit is its own instance there, and no instance has m=.

Units and their pattern
-----------------------

Every device has a unit of its own, the kit's nmosHV or pmosHV PCell with the width, length and finger count
that the design gives that device. We add a GatPoly bar across the ends of its fingers and a contacted Metal1 pad
on the bar, so that the gate is reached from one side only. Each row-end dummy is the unit of its neighbour in
the row, as in the schematic.

The units sit in two rows. Every device puts half of its units in each row, spread evenly along the upper row,
and the lower row is the upper one reversed. A unit in column c of the upper row is then matched by one in
column n - 1 - c of the lower row, so each device's centroid lies exactly at the array centre for any even
counts. Every row has one dummy at each end.

Units of different length, width or finger count may share an array. Each row is laid out from the left with the
widths of its own units, so the lower row has the upper row's column widths in reverse order, and its units are
turned by 180 degrees. The lower row is then the point reflection of the upper row about the array centre. A unit
in column c of the upper row and its twin in column n - 1 - c of the lower row lie symmetrically about that centre
whatever their size, and every device's centroid stays at the centre. The upper row's units stand on one line at
the lower edge of their Activ and the lower row's units hang from one line, so the drain-source channel between the
rows stays straight, and each gate channel clears the highest gate bar in the array.

In the sized design the diodes M5, M6 and M1 have 16 units of 10/2 µm each and M2 two units of 0.3/5 µm, and M3
has four units of 4/5 µm and M4 sixteen of 10/5 µm, each unit with one finger. Its rows are:

.. list-table::
   :header-rows: 1

   * - cell
     - upper row
     - lower row
   * - wp_nmos_mirror
     - dummy M1 M5 M6 M1 M5 M6 M1 M5 M6 M1 M5 M6 M2 M1 M5 M6 M1 M5 M6 M1 M5 M6 M1 M5 M6 dummy
     - dummy M6 M5 M1 M6 M5 M1 M6 M5 M1 M6 M5 M1 M2 M6 M5 M1 M6 M5 M1 M6 M5 M1 M6 M5 M1 dummy
   * - wp_pmos_mirror
     - dummy M4 M4 M3 M4 M4 M4 M4 M3 M4 M4 dummy
     - dummy M4 M4 M3 M4 M4 M4 M4 M3 M4 M4 dummy

Wiring
------

The upper row faces its gates up and its drains and sources down, and the lower row, turned by 180 degrees, faces
them the other way. Each row therefore has a gate channel on its outer side and a drain-source channel towards the
middle. Every channel has one Metal2 track for each net of the row, and each terminal reaches its track on a Metal1
stub with a Via1 at the end. A stub crosses Metal2 tracks but never another stub, and LVS confirms that no two nets
touch. Beside the array on the right, one vertical Metal1 line for each net joins its track in the upper channel to
its track in the lower channel.

The dummies have no stubs. A Metal1 plate over each dummy joins its gate pad, source and drain and runs on to
the guard ring.

Each terminal port is labelled on its Metal2 track in the upper row's channel, at the track's left end. The
ring's net is labelled on the left side of the Metal1 ring.

Guard rings and wells
---------------------

The NMOS array is closed by a p+ substrate ring (Activ under pSD) with a row of contacts and Metal1 all round,
tied to VSS. The PMOS array sits in one NWell, closed by an n+ ring tied to VDD, and the NWell reaches 0.62 µm
past the ring. In both arrays one ThickGateOx shape covers all units, 1 µm inside the ring.

The kit's rules that the generator needs stand in one table in lazslope/layout/rules.py, each under the rule's
name. The array's own spacings in lazslope/layout/mirror.py are chosen above them.

Layout check
------------

The layout check confirms what the pattern promises, from the finished GDS alone. ``lazslope check-layout`` (and
``make check-layout``, which CI runs on both arrays) reads the file with the klayout module and judges every
mirror array in it. It uses none of the generator's data, only the cell names that tie a unit to its device.

A unit is an instance, in the array cell, of a unit cell named after the array and a device (wp_nmos_mirror_M1).
A dummy's cell is named after the device whose unit it is (wp_nmos_mirror_dummy_M2), or plainly
wp_nmos_mirror_dummy. A unit's gate is the GatPoly over Activ in its cell. The check reads the unit's size from
that gate, taking each finger's length along the row and adding the fingers' widths. Units whose gates overlap
in height form a row, however their heights differ. The array centre is the middle of the box round all gates,
dummies included, and a device's centroid is the area-weighted centroid of its gates. For each array the check
prints:

.. list-table::
   :header-rows: 1

   * - line
     - gives
   * - array centre
     - the middle of the box round all unit gates, in µm
   * - one line per device
     - its units, the gate width, length and fingers of its unit, its centroid and its distance from the array
       centre, in µm
   * - row 1, row 2
     - the units of each row from left to right, upper row first
   * - guard ring
     - its implant, its well, the units it closes round, its contacts and the labels on its Metal1
   * - worst
     - the device furthest from the centre
   * - fault
     - one line for each fault, and then PASS or FAIL for the array

The check fails an array when

- a device's centroid lies more than 0.05 µm from the array centre,
- a row does not end in a dummy on each side, or a row-end dummy differs in size from its neighbour,
- the units of one device differ in size, or a unit's fingers differ in length,
- a device of the array has no unit, a unit cell has no gate, two units overlap, or gate area lies outside
  every unit cell,
- no Activ outside the units forms a closed ring whose opening holds every unit,
- the ring is of the wrong implant (an NMOS array needs pSD over the whole ring and no NWell, a PMOS array an
  n+ ring inside NWell),
- a side of the ring has no contact, or a contact has no Metal1 over it,
- the Metal1 on the ring's contacts carries no label of the ring's net (VSS or VDD) or a label of another net.

Where two rings are nested, the innermost is judged. A missing or unreadable GDS, a file with none of the arrays,
or an array named with ``--cell`` that the file does not hold fails the command as well. The check does not look
at how the dummies are wired, and it reads labels on the Metal1 label layer (8/25) only.

The tests draw small arrays of their own with klayout.db (tests/cases/check/arrays.py), one for each fault
above, with units moved so that a centroid lies 0.04, 0.05, 0.051 and 0.06 µm off centre. One centroid is
compared with a hand calculation from the unit coordinates. Another array mixes a 4 by 2 µm unit with the plain
2 by 1 µm one, and its centre is compared with a hand calculation too. The same array fails when its lower row
takes the upper row's columns, and when a dummy is 1 nm longer or wider than its neighbour. The tests also draw
both arrays of the committed design and of tests/cases/layout/mixed_units.toml with the generator. Each must pass,
and for each device the drawn unit count, width, length and fingers must equal those of the schematic that
lazslope.netlist writes, dummies included.

Two faults are planted in copies of the project by signoff's faults check, each a patch to the generator in
tests/faults/. A test applies each patch to a copy of the package, draws the NMOS array there and runs the check
on it. In ``signoff run signoff/widlar_peaking.toml`` on commit db6ec73 the check caught both, and the figures
below are from that run's fault logs.

.. list-table::
   :header-rows: 1

   * - fault
     - planted change
     - the check reports
   * - mirror_off_centroid
     - one unit of M1 moves to the right end of the upper row of wp_nmos_mirror
     - M1 off centre by 3.885 µm, and M5, M6 and M2 by 1.740 µm, since the units after M1 move one column
       left
   * - guard_ring_removed
     - the NMOS array loses its ring's Activ, pSD, contacts and label, keeping the Metal1 band
     - no guard ring

Without a patch both arrays pass in the same run, with every centroid at the array centre to the nm.

Sign-off
--------

These figures come from the report of ``signoff run signoff/widlar_peaking.toml`` on commit db6ec73 on this
machine.

.. list-table::
   :header-rows: 1

   * - cell
     - drc
     - lvs
     - pex wiring capacitance
     - area
   * - wp_nmos_mirror
     - no violation
     - 54 devices and 13 ports match
     - 513.1 fF
     - 4284 µm²
   * - wp_pmos_mirror
     - no violation
     - 24 devices and 7 ports match
     - 254.2 fF
     - 2876 µm²

The device counts include the dummies. Before it compares sizes, LVS drops the dummies, since their terminals
are shorted, and merges each device's units. A dummy's size is therefore compared only by the layout check.

To try the generators beyond the committed design, we drew the seven designs in tests/cases/layout/ on commit
07f3e46 and ran ``signoff run signoff/widlar_peaking.toml --only drc,lvs,pex`` on each. These runs are not part of
CI. Each unit is given as W/L and fingers.

.. list-table::
   :header-rows: 1

   * - case
     - NMOS units
     - PMOS units
     - units of M1, M5, M6, M2, M3, M4
     - drc, lvs and pex
     - area of the NMOS and PMOS arrays
   * - smallest
     - 0.3/0.45 µm, 1
     - 0.3/0.4 µm, 1
     - 2, 2, 2, 2, 2, 2
     - pass
     - 456 and 223 µm²
   * - narrow_fingers
     - 0.9/0.45 µm, 3
     - 0.6/0.4 µm, 2
     - 8, 2, 8, 2, 4, 2
     - pass
     - 1097 and 304 µm²
   * - fingers_odd
     - 10/1 µm, 2
     - 6/0.8 µm, 3
     - 2, 4, 2, 6, 2, 6
     - pass
     - 1355 and 630 µm²
   * - equal_counts
     - 12/1.5 µm, 4
     - 12/1.5 µm, 4
     - 6, 6, 6, 6, 6, 6
     - pass
     - 3385 and 1498 µm²
   * - wide_units
     - 20/2 µm, 4
     - 8/2 µm, 4
     - 4, 4, 4, 4, 2, 4
     - pass
     - 3481 and 1068 µm²
   * - large_counts
     - 40/8 µm, 8
     - 24/3 µm, 6
     - 4, 20, 4, 8, 10, 2
     - pass
     - 40852 and 3831 µm²
   * - mixed_units
     - M1 4/10 µm, 1; M5 and M6 4/5 µm, 1; M2 0.6/2.5 µm, 2
     - M3 2/5 µm, 1; M4 3/2 µm, 1
     - 2, 4, 4, 6, 4, 4
     - pass
     - 2289 and 742 µm²

Each case was copied over designs/widlar_peaking.toml in the working tree for its run only, followed by ``make
cells layouts`` and the signoff command above. The test suite draws every case too, but signs none of them off.
