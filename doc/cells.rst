Cells
=====

The cells below are drawn on the row template (Row template) and signed off by ``signoff run signoff/nb_cells.toml``. The other seven cells of the plan are not drawn yet and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 16 8 10 10 30 26

   * - cell
     - sites
     - width (um)
     - area (um2)
     - function
     - ports
   * - ``nb_bitlatch_1``
     - 7
     - 3.36
     - 11.29
     - Q follows D while P = 1 and PB = 0, holds otherwise
     - D, P, PB (inputs), Q (output), VDD, VSS
   * - ``nb_inv_1``
     - 3
     - 1.44
     - 4.84
     - Y = !A
     - A (input), Y (output), VDD, VSS
   * - ``nb_tap_1``
     - 2
     - 0.96
     - 3.23
     - NWell tie to VDD, substrate tie to VSS
     - VDD, VSS
   * - ``nb_fill_1``
     - 1
     - 0.48
     - 1.61
     - filler
     - VDD, VSS
   * - ``nb_fill_2``
     - 2
     - 0.96
     - 3.23
     - filler
     - VDD, VSS

Bit latch
---------

``nb_bitlatch_1`` is the static C²MOS latch of Lecture 9, section 1.3. A clocked input stage writes the storage node X, a storage inverter drives Q from X, and a clocked feedback stage from Q holds X while the latch is shut. The feedback stage is off while the latch is open, so it never fights a write and is drawn narrower than the input stage.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - stage
     - PMOS W (um)
     - NMOS W (um)
     - gates, supply side first
   * - input
     - 0.55
     - 0.40
     - D then PB, D then P
   * - storage inverter
     - 0.55
     - 0.40
     - X
   * - feedback
     - 0.30
     - 0.22
     - Q then P, Q then PB

Every channel is 0.13 um long. The gate columns read D, PB over P, X, P over PB, Q, supply, X and Q from left to right. PB crosses between its two columns in GatPoly and P in Metal1, and the two X contacts reach the inverter gate through two poly contacts, so the cell uses no Metal2. A single stage of this kind passes data while P and PB overlap (Lecture 9, section 1.2), so the cell is characterised and judged with ``legal = "P ^ PB"``. The register file measures the write window with its own skew between P and PB.

Pins
----

Every signal pin is Metal1 and contains a via1 access point on a site centre and a signal track. The LEF gives each input its gate area (ANTENNAGATEAREA, the sum of W times L of the gates on it) and each output its diffusion area (ANTENNADIFFAREA, the sum of the drain and source areas on it), both from the extracted netlist. The same sums over the kit's schematics give the values of the kit's own LEF for ``sg13g2_inv_1`` and ``sg13g2_dlhq_1`` (``tests/test_lef.py``).

.. list-table::
   :header-rows: 1
   :widths: 20 12 30 38

   * - cell
     - pin
     - access point (x, y) in um
     - note
   * - ``nb_bitlatch_1``
     - D
     - (0.24, 1.68)
     -
   * - ``nb_bitlatch_1``
     - P
     - (0.72, 1.26), (0.72, 1.68)
     -
   * - ``nb_bitlatch_1``
     - PB
     - (1.68, 1.26)
     -
   * - ``nb_bitlatch_1``
     - Q
     - (3.12, every signal track)
     - output column at the right edge
   * - ``nb_inv_1``
     - A
     - (0.24, 1.68)
     -
   * - ``nb_inv_1``
     - Y
     - (1.20, every signal track)
     -

Characterisation
----------------

Liberty is written by ``numberbank.characterise`` (``make lib``) from the netlists that ``signoff extract`` writes, at tt, ss and ff. Slews are 20 % to 80 % and delays are taken at 50 %, with the kit's units. Delay tables have seven input slews from 0.01 to 0.5 ns and seven loads (0.5 to 20 fF for ``nb_inv_1``, 0.5 to 5 fF for the latch's Q). Constraints use input and clock slews of 0.01, 0.1 and 0.5 ns.

Every delay, slew and internal energy is taken on the second of two identical toggles of its input, so that the inner nodes that float in the measured state start where the same sequence leaves them, not at the operating point's solution. In the latch these are the input stage's nodes between its D and clock devices (nd, pd) while the latch holds, and the feedback stage's (nf, pf) while it is open. With the floating node preset to either rail at tt, slew 10 ps and 0.5 fF, the D and P energies of the first toggle differ by 0.11 to 0.27 fJ, those of each edge of the second by at most 7.4 aJ, and the second's lie within 3.7 aJ of the tables (``tests/test_characterise_ngspice.py``, run of 2026-12-19).

One history is left out of the tables. While the latch is open with D at 0, nd charges toward X through the P device, and the first D rise after the latch has closed discharges it (pd likewise with D at 1). At tt a rise where 0 is stored plus a fall where 1 is, each the first D edge after the latch closed, cost 0.37 fJ, against 0.046 fJ for rise plus fall in the table and 0.17 fJ for the same two edges in steady toggling (the two latch energy tests in ``tests/test_characterise_ngspice.py``, run of 2026-12-19). signoff's arcs check drives exactly these edges and reports 0.365 fJ. It passes, although the ratio is beyond the factor of 1.35 that the check documents. The register file's energy will be measured on its extracted netlist by the ``array`` bench (Benches), which sees this history.

The figures below are read from the committed ``lib/nb_cells_ss.lib`` (1.08 V, 125 °C) at slews of 0.01 ns, as written by ``make lib``, and the kit's from its slow_1p08V_125C Liberty.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - figure at ss
     - value
     - kit cell, same corner
   * - latch D setup to P falling (D rising, D falling)
     - 0.116, 0.145 ns
     -
   * - latch D hold from P falling (D rising, D falling)
     - −0.084, −0.110 ns
     -
   * - latch P minimum high time
     - 0.125 ns
     -
   * - latch D capacitance
     - 1.50 fF
     - ``sg13g2_dlhq_1`` D 2.13 fF
   * - latch P, PB capacitance
     - 1.28, 1.26 fF
     - ``sg13g2_dlhq_1`` GATE 2.13 fF
   * - latch area
     - 11.29 um2
     - ``sg13g2_dlhq_1`` 30.84 um2
   * - ``nb_inv_1`` A capacitance
     - 2.73 fF
     - ``sg13g2_inv_1`` A 2.70 fF
   * - ``nb_inv_1`` area
     - 4.84 um2
     - ``sg13g2_inv_1`` 5.44 um2

The hold is negative. A change of D that arrives less than this before P falls cannot move X far before the input stage shuts, and the feedback stage then restores X. The register file defines its own hold of DIN, WADDR and WE over the whole write pulse (Benches).
