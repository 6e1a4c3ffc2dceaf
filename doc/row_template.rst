Row template
============

Every numberbank row cell is drawn on one template, 3.36 um high, which is eight Metal1 pitches of 0.42 um. Rows are flipped alternately, so neighbouring rows share a rail. Every shape of a cell lies inside its boundary. The rails are drawn as halves, which abutment with the neighbouring row completes into rails 0.44 um wide centred on the row edges, and the NWell ends at the VDD edge, where it meets the NWell of the row above. The values below are those of ``numberbank/tech.py`` and of the cells in ``numberbank/layout/basic.py``. Coordinates are in um from the lower left corner of an unflipped cell, which has VSS at the bottom.

Site and rails
--------------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - item
     - value
   * - row height
     - 3.36 um
   * - site
     - ``nb_site``, 0.48 um by 3.36 um, class CORE, SYMMETRY Y
   * - cell width
     - a whole number of sites, from 1 (``nb_fill_1``) to 21 (``nb_pulsegen_1``), as listed in Cells
   * - drawing grid
     - 0.005 um
   * - VSS rail
     - Metal1, y = 0 to 0.22 in the cell, 0.44 um wide after abutment
   * - VDD rail
     - Metal1, y = 3.14 to 3.36 in the cell, 0.44 um wide after abutment

Wells, implant and device areas
-------------------------------

Every cell except the tap draws the same NWell and pSD band across its full width, so the wells and implants of abutting cells merge. The tap draws the NWell but no pSD band, because it holds no devices. The device areas are the vertical ranges in which a cell may place the Activ of its transistors.

.. list-table::
   :header-rows: 1
   :widths: 18 10 12 12 48

   * - region
     - layer
     - lower y
     - upper y
     - set by
   * - NMOS area
     - Activ
     - 0.48
     - 1.29 at most
     - clearance from the tap's ties and their implant (Gat.d, pSD.j, Act.b) below, NW.d (0.31 um from NWell) above
   * - NWell
     - NWell
     - 1.60
     - 3.36
     - the template's one well boundary
   * - pSD band
     - pSD
     - 1.60
     - 3.18
     - pSD.i (0.30 um beyond the PMOS area)
   * - PMOS area
     - Activ
     - 1.91 at least
     - 2.88
     - NW.c (0.31 um inside NWell) below, 0.48 um from the row edge above

Cells keep NMOS Activ 0.11 um from their left and right edges, so Activ of neighbouring cells is at least 0.22 um apart, which meets Act.b (0.21 um). PMOS Activ is kept 0.18 um from the side edges, because the pSD band ends at the edge of a cell that abuts ``nb_tap_1`` and P+ Activ must lie 0.18 um inside pSD (pSD.c).

Both device areas end 0.48 um from the row edges. With devices starting at 0.30 um from the row edge, the sign-off abutment check reported Gat.d, pSD.i, pSD.j and Act.b against the tap's ties and the pSD band, so the areas were moved clear of both.

Routing tracks
--------------

Metal1 tracks run horizontally at a pitch of 0.42 um with offset 0. Metal2 tracks run vertically at a pitch of 0.48 um with offset 0.24 um, so a Metal2 track passes over the centre of every site.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Metal1 track y (um)
     - use
   * - 0
     - VSS rail
   * - 0.42
     - not used, within 0.22 um of the VSS rail
   * - 0.84, 1.26, 1.68, 2.10, 2.52
     - the 5 signal tracks
   * - 2.94
     - not used, within 0.22 um of the VDD rail
   * - 3.36
     - VDD rail

A 0.16 um wire on the track at 0.42 um would lie 0.12 um from the rail's edge at 0.22 um. Rule M1.e requires 0.22 um beside a line wider than 0.3 um, and the rails are 0.44 um wide. The first signal track at 0.84 um leaves 0.54 um.

The installed ihp-sg13g2 platform's track file gives Metal1 a pitch of 0.48 um and Metal2 a pitch of 0.42 um, the reverse of this template, so the register file's flow must use the template's tracks.

Pin access
----------

Signal pins are on Metal1. Every signal pin contains at least one access point, which lies on a site centre (x = 0.24 + 0.48 n) and on a signal track. A via1 of 0.19 um placed on that point, with its Metal1 enclosure of 0.01 um (V1.c) on two opposite sides and 0.05 um (V1.c1) on the other two, must lie inside the pin in one of its two orientations. The pin therefore contains a box of 0.21 um by 0.29 um centred on the point. The layout generator refuses a pin without such a point (``tech.pin_has_access``).

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - ``nb_inv_1`` pin
     - Metal1 pin (x0, y0, x1, y1)
     - access points (x, y)
   * - A
     - 0.135, 1.45, 0.345, 1.91
     - (0.24, 1.68)
   * - Y
     - 0.895, 0.55, 1.305, 2.695
     - (1.20, y) on all 5 signal tracks

Taps
----

The row cells contain no ties. ``nb_tap_1`` is 2 sites (0.96 um) wide, of LEF class CORE WELLTAP, and holds a substrate tie above VSS and an NWell tie below VDD. Each tie is an Activ strip 0.48 um wide and 0.30 um high, inset 0.24 um from the cell's sides, with one contact and a Metal1 strap 0.16 um wide to its rail. ``nb_fill_1`` holds only the rails, the NWell and the pSD band.

.. list-table::
   :header-rows: 1
   :widths: 22 14 16 16 32

   * - tie
     - layer
     - x (um)
     - y (um)
     - spacing
   * - substrate tie
     - Activ
     - 0.24 to 0.72
     - 0.185 to 0.485
     - in pSD from x = 0.155 to 0.805 and y = 0.155 to 0.545
   * - NWell tie
     - Activ
     - 0.24 to 0.72
     - 2.82 to 3.12
     - 0.24 um inside NWell at the top and at a row end (NW.e)

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - item
     - value
   * - placement
     - ``nb_tap_1`` at both ends of every row, and at most 36 um apart within a row
   * - OpenROAD
     - ``tapcell -distance 18``, which places taps in a checkerboard, 36 um apart within a row; the register file's word rows take theirs from the generator, at both ends and once inside
   * - latch-up rule
     - LU.a, at most 20 um from any P+ Activ in NWell to an NWell tie
   * - worst distance
     - 18.48 um (18 um plus half the tap's width)

Kit rows
--------

The kit's site ``CoreSite`` is 0.48 um by 3.78 um, nine Metal1 pitches. A row is built from one site, and the kit's VDD rail lies 0.42 um higher than this template's, so the rails of abutting cells would not meet. The kit's cells and these cells therefore never share a row. The register file is placed as a hard macro among the kit's rows of a datapath, and the comparison array ``rf16x8_kit`` is placed on ``CoreSite`` rows with the platform's tracks.
