Regions of the Widlar-peaking sensor
====================================

The Widlar-peaking sensor is laid out as five regions, each a cell of its own with its own schematic: the two
mirror arrays (see Mirror arrays of the Widlar-peaking sensor), the resistors R1 and R4 in wp_r1 and wp_r4, and the
start-up in wp_startup. lazslope.netlist writes all five from designs/widlar_peaking.toml, and
cells/widlar_peaking.spice holds one instance of each region and no device of its own. The top cell will only place
the regions and route the nets between their pins, so every net of the sensor's subcircuit is a port of some
region, and a node that no pin can reach stays inside its region. Those are the uncontacted nodes between MS3's
series gates, the start-up's node INJECT and the nodes between resistor strips.

Nets of the sensor
------------------

.. list-table::
   :header-rows: 1

   * - net
     - region ports on it
   * - VDD
     - wp_pmos_mirror M3_S, M4_S, VDD; wp_startup VDD
   * - VSS
     - wp_nmos_mirror M5_S, VSS; wp_r1 R1_B, VSS; wp_r4 VSS; wp_startup VSS
   * - VOUT
     - wp_nmos_mirror M2_S; wp_r1 R1_A
   * - A
     - wp_nmos_mirror M1_D, M1_G, M2_G; wp_pmos_mirror M4_D; wp_startup A
   * - D
     - wp_pmos_mirror M3_D, M4_G; wp_r4 R4_A
   * - E
     - wp_nmos_mirror M2_D; wp_pmos_mirror M3_G; wp_r4 R4_B
   * - N5
     - wp_nmos_mirror M5_D, M5_G, M6_S
   * - N6
     - wp_nmos_mirror M6_D, M6_G, M1_S

VDD, VSS and VOUT are the sensor's ports. N5 and N6 join ports of the NMOS array only, because the array does not
join its devices' terminals inside. tests/test_netlist.py checks that every net of the sensor reaches at least two
region ports and that each region is placed once, for the committed design and the three test designs.

Splitting the sensor into regions changed nothing in the circuit. At tt, typ and 27 °C the regions give a VOUT
within 0.2 nV of the flat netlist that lazslope.netlist wrote before, which tests/cases/netlist keeps, and
``signoff run signoff/widlar_peaking.toml --only spec`` at commit 0892eb3 met every row on the schematic as before.
The startup bench needed one change for that, a lower charge tolerance, which Benches of the sensors describes.

Ports of the regions
--------------------

.. list-table::
   :header-rows: 1

   * - cell
     - port
     - net
   * - wp_r1
     - R1_A, R1_B
     - the ends of R1, VOUT and VSS in the sensor
   * -
     - VSS
     - the bulk, the guard ring and both dummy strips
   * - wp_r4
     - R4_A, R4_B
     - the ends of R4, D and E in the sensor
   * -
     - VSS
     - the bulk, the guard ring and both dummy strips
   * - wp_startup
     - A
     - source of the injector MS1 and gate of the sense device MS2
   * -
     - VDD
     - drain of MS1, the pull-up's strings and its n+ ring
   * -
     - VSS
     - source of MS2, the pull-up's gates and the p+ ring

Every port is a Metal2 pin with its label on the region's outer edge.

Resistor regions
----------------

lazslope/layout/resistor.py draws each strip as one instance of the kit's rhigh or rppd PCell, without bends, at
the design's width and length. The strips stand side by side with their bodies 0.30 µm apart, which is a pitch of
0.80 µm for a 0.5 µm strip. At that gap the PCells' pSD, EXTBlock and SalBlock overlap and merge. Kept apart they
would need 0.82 µm (Sal.b), which nearly doubles the pitch. Metal1 joins the strips in series at alternate ends,
and R_A is the lower end of the first strip. A dummy strip of the same PCell stands on each side, with both heads
tied by Metal1 to a closed p+ ring on VSS, which is also the strips' bulk.

The schematic holds the dummies as two more instances with every terminal on VSS. LVS drops such a device on both
sides, so it cannot tell whether a dummy is drawn, and ``lazslope check-layout`` counts them instead (see
Resistor check).

Start-up region
---------------

lazslope/layout/startup.py draws MS1 and MS2 as the kit's nmosHV PCells in one row, with MS1's gate pads above
the row and MS2's below, Metal2 tracks for INJECT and VDD above and for A below, and a closed p+ ring on VSS round
them. The farthest NMOS gate lies a few µm from that ring, well within the 20 µm of LU.b.

The pull-up MS3 stands beside the row in an NWell with a closed n+ ring on VDD. Each of its two strings is one
Activ drawn from primitive shapes, because the kit's pmosHV PCell contacts every source and drain. The Activ is
folded into 8 rows of 2 gates and turns at the row ends with no contact, so the 15 nodes inside a string are
uncontacted diffusion. Each string has only its two end contacts, INJECT in the middle of the block and VDD at its
outer row. The second string is the mirror image of the first, so both INJECT contacts share one via. GatPoly
bars join the gates of each pair of rows, and a GatPoly spine joins the bars and takes all 32 gates to VSS on the
NMOS ring. Two gates a row keep the pull-up about as tall as the NMOS row beside it. Thick oxide covers all 36
gates.

Layout check
------------

``lazslope check-layout`` reads wp_startup from the finished GDS alone, as it reads the arrays and the resistor
regions, and ``make check-layout`` runs it on all five cells. It uses no cell name inside the region. A gate is
GatPoly over Activ, and it is NMOS where neither pSD nor NWell covers it and PMOS where both cover it whole, as the
kit's LVS deck tells them apart. The guard rings are judged by the function that judges the rings of the mirror
arrays (see Mirror arrays of the Widlar-peaking sensor, section Layout check). The NMOS ring must close round the
Activ of every NMOS gate, be p+ outside NWell and carry VSS. The PMOS ring must close round every string, be n+ in
NWell and carry VDD. Both need a contact on every side under Metal1.

Every NMOS gate must lie within LU.b, 20 µm, of the p+ ring's Activ. The check grows the ring nm by nm until it
covers the gate, so the distance is that of the gate's furthest point. A string is an Activ in NWell that PMOS
gates cross. Its gates must all have one width and length, each joining the diffusion on its two sides, so that
they form one chain from end to end. Each end needs a contact, and no contact may lie on the diffusion between
two gates or on a gate. The check takes no design, so it reports the strings and leaves their count to the tests.

.. list-table::
   :header-rows: 1

   * - line
     - gives
   * - NMOS gates
     - the count of NMOS gates and their width and length
   * - NMOS ring, PMOS ring
     - the ring's implant, its well, what it closes round, its contacts and the labels on its Metal1
   * - farthest gate
     - the largest distance of an NMOS gate from the p+ ring, and where that gate lies
   * - one line per string
     - its gate count, the gates' width and length, its centre and its contacts, from the bottom
   * - fault
     - one line for each fault, and then PASS or FAIL for the region

``make check-layout`` at commit 2764d04 passed wp_startup. It found 4 NMOS gates of 10/2 µm, the farthest
6.790 µm from the p+ ring, and 2 strings of 16 gates of 0.3/10 µm with 2 contacts each. The p+ ring has 176
contacts and the n+ ring 228. A hand calculation gives the same distance. That gate's right edge lies 5.82 +
0.97 = 6.79 µm from the left edge of the ring's opening and 8.27 µm from its right edge, and the opening is
14.26 µm tall, so the middle of that edge is 6.79 µm from the ring.

The tests (tests/test_layout_check.py) draw small start-up regions of their own (tests/cases/check/startup.py).
A gate whose furthest point lies 20.000 µm from the ring passes and one at 20.005 µm fails, and the farther of two
gates is reported in both orders. A string with one longer gate, a string end without a contact, a gate under
part of a pSD and a region without PMOS gates fail. They also draw wp_startup with ``lazslope layout``, which
must pass with the NMOS sizes and the strings of cells/wp_startup.spice. Copies of it fail, each with its reason
alone, when the p+ ring is cut open, the n+ ring gets pSD, a contact is added between two gates of a string or
the VDD label is removed. A cut-off or missing file fails the command.

Sign-off of the regions
-----------------------

``signoff run signoff/widlar_peaking.toml --only drc,lvs,pex`` at commit 5abf312 passed all five drawn cells.
The regions gave these figures.

.. list-table::
   :header-rows: 1

   * - cell
     - drc
     - lvs
     - area (µm²)
     - wiring (fF)
   * - wp_r1
     - no violation
     - 5 devices and 3 ports match
     - 298.95
     - 22.78
   * - wp_r4
     - no violation
     - 13 devices and 3 ports match
     - 698.34
     - 72.58
   * - wp_startup
     - no violation
     - 36 devices and 3 ports match
     - 747.29
     - 51.48

signoff merges the series strips before it compares their length, so an R4 drawn at half its length fails LVS
of wp_r4. The planted fault peaking_resistor_half_layout patches the resistor generator to draw so, and signoff
finds it: "XR4_1 is rppd W=0.5 L=501.82 in the schematic and W=0.5 L=250.91 in the layout".

Resistance check
----------------

``make check-resistance`` compares each extracted resistor region with the design. It has signoff extract
wp_r1 and wp_r4, runs an operating point of each region alone in ngspice with 1 V from R_A to R_B and VSS at
0 V, at tt, typ and 27 °C, and compares 1 V over the current with the design's resistance, the fitted sheet
resistance times the squares plus the heads, from data/tc/sg13g2.toml. The limit is 1 %, which a strip drawn at
another length or a missed series join exceeds by far. At commit 5abf312 it gave:

.. list-table::
   :header-rows: 1

   * - region
     - design (Ω)
     - extracted (Ω)
     - difference
   * - wp_r1
     - 343291.5
     - 343292.0
     - 0.000 %
   * - wp_r4
     - 256370.5
     - 256370.9
     - 0.000 %

The design's figure is 11 × (91.24 squares × 253.9063 Ω + 140.0 Ω) for R4 and 3 × (70.48 squares × 1619.048 Ω +
320.0 Ω) for R1, which tests/test_resistance.py holds as a hand calculation. Both sides use the kit's resistor
model, so the check finds a wrong strip or join, not an error of the model. It can only read a region that passes
LVS, because signoff extracts no netlist from one that fails.

Open points
-----------

- Magic's extraction of wp_r1 and wp_r4 puts each strip body's capacitance, about 2.6 fF to VSS and 1.5 fF to the
  next strip, on a floating node of its own instead of on the strip's terminals. pex passes, and the extracted
  regions have not been simulated at high frequency, where that would matter.
- The layout check of wp_startup takes no design, so it does not compare the number of strings, their gates or
  the NMOS units with MS1 to MS3. LVS and tests/test_layout_check.py do. It measures LU.b from the NMOS gates, not
  from all of their N+ Activ.
- The top cell is not placed or routed yet, so the regions have not been checked together.
