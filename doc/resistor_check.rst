Resistor check
==============

Each resistor of the Widlar-peaking sensor is drawn in a region of its own, wp_r1 for R1 and wp_r4 for R4. The
region holds the resistor's equal strips side by side, joined in series from the pin R1_A (or R4_A) to R1_B (or
R4_B), and one dummy strip on each side whose two ends are tied to VSS. The dummies give the outer strips of the
resistor the same surroundings as the inner ones.

LVS cannot judge the dummies. It drops a device whose terminals all lie on one net, so a region with a dummy
missing, shortened or left floating at one end still matches its schematic. ``lazslope check-layout`` therefore
reads the resistor regions as well as the mirror arrays, from the finished GDS alone, and ``make check-layout``
runs it on wp_r1 and wp_r4 beside both arrays and the start-up region. The check of the arrays is described in
Mirror arrays of the Widlar-peaking sensor, section Layout check, and that of the start-up in Regions of the
Widlar-peaking sensor, section Layout check.

How the check reads a region
----------------------------

A strip is found from the drawn shapes, never from a cell name. Its body is a PolyRes (128/0) rectangle, and its
ends are the GatPoly heads that touch the body, each with its Cont and Metal1. The line between the two heads
gives the strip's direction, so its length is the body's extent along that line and its width the extent across.
The strips must all run the same way, and they are numbered across the region from the left, or from the bottom
when they run across.

The kind of a strip comes from the layers that cover its whole body.

.. list-table::
   :header-rows: 1

   * - kind
     - layers over the body
   * - rhigh
     - pSD and nSD
   * - rppd
     - pSD and SalBlock, no nSD
   * - rsil
     - RES (24/0), no SalBlock

The nets are extracted with klayout's LayoutToNetlist from a flat copy of the region. GatPoly outside PolyRes
connects through Cont to Metal1, and Metal1 through Via1 to Metal2. A net is named by the labels on its Metal1
(8/25) and Metal2 (10/25), and an end is on VSS when its net carries the VSS label.

The check starts at the net labelled R4_A and follows the strips to R4_B. Each net on the way must join exactly
two strips, and none may carry VSS. The outermost strip on each side is the dummy there, unless it belongs to the
chain, or it has no end on VSS and shares a net with the resistor's strips. Each dummy is compared with the
nearest strip of the chain. When the strips of the chain all have one size and kind, the fault names them as the
strips of the resistor.

For each region the check prints:

.. list-table::
   :header-rows: 1

   * - line
     - gives
   * - one line per strip
     - its number, its role (dummy, or R4 and its place in the chain), its kind, its width and length, the
       position of its centre across the strips and the labels of the nets at its two ends, all in µm
   * - chain
     - how many strips run in series from R4_A to R4_B, or after which strip the chain breaks
   * - fault
     - one line for each fault, and then PASS or FAIL for the region

The check fails a region when

- no PolyRes is found, a body is not a rectangle, a strip lacks a head at an end or has two heads at one end,
  or the strips do not all run the same way,
- a layer covers only part of a body, or a body is of none of the three kinds,
- a label lies on no metal of its layer, or no net carries VSS, R4_A or R4_B, or a pin label lies on two nets,
- the chain branches, stops before R4_B, reaches VSS, passes a strip with both ends on one net, or R4_B joins
  another strip besides the last one,
- the strips of the chain differ in size or in kind,
- the outermost strip on a side is no dummy, a dummy has an end off VSS, or a dummy differs from the nearest
  strip of the chain in width, length or kind,
- a strip is neither in the chain nor a dummy, such as a second dummy on one side.

Sizes are compared to the database unit of 1 nm. A missing or unreadable GDS, a file with none of the arrays and
regions, or a cell named with ``--cell`` that the file does not hold fails the command as well.

The check does not look at the region's guard ring or at the strips' bulk terminal. It does not ask the chain to
run from one strip to its neighbour, so a chain that jumps across the region passes as long as it is in series.

The drawn regions
-----------------

``make check-layout`` on commit 386a102 passed both regions.

.. list-table::
   :header-rows: 1

   * - region
     - chain
     - strips
     - dummies
   * - wp_r1
     - 3 strips from R1_A to R1_B
     - rhigh, 0.500/35.240 µm
     - one on each side, both ends on VSS
   * - wp_r4
     - 11 strips from R4_A to R4_B
     - rppd, 0.500/45.620 µm
     - one on each side, both ends on VSS

Tests
-----

The tests draw small regions of their own with klayout.db (tests/cases/check/resistors.py), with strips laid
out as the kit's PCells draw them. A clean region of each kind passes, and so does one turned to run across. Each
fault is drawn on one side and then on the other. A region fails when a dummy is missing, when a dummy is 1 nm
longer or shorter, or wider or narrower, than the strips, when a dummy is of another kind, and when one or both of
its ends are off VSS. A strip of the chain that is longer than the others fails as the first strip and as the
last, and each time the dummy beside it is reported. A broken chain, a second dummy, missing pin labels, a
missing VSS label, a stray label and a region without strips fail too.

The tests also draw wp_r1 and wp_r4 from the committed design with ``lazslope layout``. Both must pass, and the
kind, width and length of every strip, dummies included, must equal those of the committed schematic. Copies of
the drawn regions are then changed, and each copy must fail with its reason alone: a dummy removed on either
side, the right dummy shortened to half its length with its upper head wired back to VSS, and the Metal1 strap
from the ring to a dummy's upper head cut on either side.
