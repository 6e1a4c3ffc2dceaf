Cells
=====

The twelve cells of the plan are drawn on the row template (Row template) and signed off by ``signoff run signoff/nb_cells.toml``. Every channel is 0.13 um long except in the pulse generator's delay chain. ``nb_inv_4`` drives the register file's read lines and outputs, and it takes the place of ``nb_fill_2``, which the library gave up to stay at twelve cells, since ``nb_fill_1`` fills every gap. The locked row ``row_height_inv_4`` holds ``nb_inv_4`` to the template height.

.. list-table::
   :header-rows: 1
   :widths: 16 7 9 9 33 26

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
     - D, P, PB (inputs), Q (output)
   * - ``nb_readdrv_1``
     - 4
     - 1.92
     - 6.45
     - Z = !A while R = 1 and RB = 0, high impedance otherwise
     - A, R, RB (inputs), Z (three-state output)
   * - ``nb_pulsegen_1``
     - 21
     - 10.08
     - 33.87
     - CLKDB = !CLK through a three-inverter delay chain, PCLK = CLK & EN & DLY
     - CLK, EN, DLY (inputs), CLKDB, PCLK (outputs)
   * - ``nb_wordgate_4``
     - 17
     - 8.16
     - 27.42
     - P = PCLK & SA & SB, PB = !P
     - PCLK, SA, SB (inputs), P, PB (outputs)
   * - ``nb_nand2_2``
     - 6
     - 2.88
     - 9.68
     - Y = !(A & B)
     - A, B (inputs), Y (output)
   * - ``nb_nor2_2``
     - 6
     - 2.88
     - 9.68
     - Y = !(A | B)
     - A, B (inputs), Y (output)
   * - ``nb_inv_1``
     - 3
     - 1.44
     - 4.84
     - Y = !A
     - A (input), Y (output)
   * - ``nb_inv_4``
     - 6
     - 2.88
     - 9.68
     - Y = !A, four times the drive of ``nb_inv_1``
     - A (input), Y (output)
   * - ``nb_buf_4``
     - 7
     - 3.36
     - 11.29
     - X = A
     - A (input), X (output)
   * - ``nb_tie_1``
     - 3
     - 1.44
     - 4.84
     - HI = 1, LO = 0
     - HI, LO (outputs)
   * - ``nb_tap_1``
     - 2
     - 0.96
     - 3.23
     - NWell tie to VDD, substrate tie to VSS
     -
   * - ``nb_fill_1``
     - 1
     - 0.48
     - 1.61
     - filler
     -

Every cell has the supply ports VDD and VSS on its rails.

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

Read driver
-----------

``nb_readdrv_1`` is a C²MOS tristate inverter: a PMOS stack (A, then RB) from VDD to Z and an NMOS stack (A, then R) from VSS to Z, each device 0.97 um (PMOS) and 0.68 um (NMOS) wide. The enable devices sit next to Z, so a driver that is off loads its bitline with the drains of two devices only (1.70 fF at ss, against 5.62 fF for ``sg13g2_ebufn_2``). R and RB reach their gates through poly lanes to pads at 1.295 um and 1.775 um on the last site, 0.18 um apart, and each lane keeps 0.07 um from the Activ beside it. The pads therefore trade the NMOS width against the PMOS width. The PMOS takes the whole PMOS strip of the template, because the slowest reads end on a rising bitline, and the NMOS the rest. The first routed block had 0.92 um and 0.56 um (Register file, Read path). Both stacks are one straight row of contact, gate, gate and contact. Such a row needs 1.12 um, and P+ Activ must stay 0.18 um inside pSD, which ends at the cell edge (pSD.c), so three sites hold a PMOS stack of at most 0.42 um. That stack makes the bitline rise too slowly for the register file's read, so the cell is four sites wide, and the bit pair (latch and driver) is 17.74 um2 against the goal of 17.2 um2 (``signoff/pending``). Like the latch, the driver is judged with ``legal = "R ^ RB"``.

Pulse generator and word gate
-----------------------------

``nb_pulsegen_1`` holds the delay chain, three inverters of 0.30/0.50 um (NMOS/PMOS) with 0.45 um channels, from CLK to CLKDB; a 3-input NAND of CLK, EN and DLY with two NMOS stacks of 0.74 um and 1.12 um PMOS devices; and a PCLK driver of four fingers (2.96/3.88 um). The chain is drawn as three inverters in a row from CLKDB at the left edge, then the NAND and the driver. CLKDB is joined to DLY beside the cell in the register file, so PCLK is a pulse of the chain's delay on each rising CLK while EN is 1. The chain is sized by the pulse estimate (Schematic estimates) for a margin of about 1.55 at ss, 1.08 V and -40 °C, the crossing of the supply and temperature ranges where the margin is least, and of 1.25 there with a 0.5 ns CLK edge.

``nb_wordgate_4`` is a 3-input NAND (0.74 um NMOS, 0.55 um PMOS, PCLK next to the output) followed by an inverter (1.20/1.10 um), which drives both the PB driver (four fingers, 1.80/2.60 um) and a second inverter (1.62/1.94 um) into the P driver (three fingers, 2.43/2.91 um). The NAND stays small, because PCLK drives 16 word gates. P passes one inverter more than PB and switches 27 to 43 ps later (Schematic estimates).

Logic and tie cells
-------------------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - cell
     - devices (NMOS / PMOS width in um)
   * - ``nb_nand2_2``
     - two fingers per input: series NMOS 0.74 per finger, written as two parallel stacks, parallel PMOS 0.97 per finger
   * - ``nb_nor2_2``
     - two fingers per input: parallel NMOS 0.74 per finger, series PMOS 0.97 per finger, written as two parallel stacks
   * - ``nb_inv_4``
     - four fingers, 2.96 / 3.88, the gates joined by a poly bar across the gap from the A pad on the first site, the two drain columns by a Metal1 strap over the middle supply column, which has one contact on each Activ
   * - ``nb_buf_4``
     - input inverter 0.74 / 0.97, output inverter of four fingers 2.96 / 3.88
   * - ``nb_tie_1``
     - PMOS 0.55 from VDD to HI with its gate on LO, NMOS 0.40 from VSS to LO with its gate on HI

The series stacks of ``nb_nand2_2`` and ``nb_nor2_2`` are drawn as two stacks that share their outer contacts, each with its own middle node, so the schematics write them as two parallel stacks of one finger each.

Pins
----

Every signal pin is Metal1 and contains a via1 access point on a site centre and a signal track. The LEF gives each input its gate area (ANTENNAGATEAREA, the sum of W times L of the gates on it) and each output its diffusion area (ANTENNADIFFAREA, the sum of the drain and source areas on it), both from the extracted netlist. The same sums over the kit's schematics give the values of the kit's own LEF for ``sg13g2_inv_1`` and ``sg13g2_dlhq_1`` (``tests/test_lef.py``).

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - cell
     - access points (x, y) in um
   * - ``nb_bitlatch_1``
     - D (0.24, 1.68); P (0.72, 1.26), (0.72, 1.68); PB (1.68, 1.26); Q (3.12, every signal track)
   * - ``nb_readdrv_1``
     - A (0.24, 1.68); R (1.68, 0.84), (1.68, 1.26); RB (1.68, 2.10), (1.68, 2.52); Z (1.20, every signal track)
   * - ``nb_pulsegen_1``
     - CLKDB (0.24, 1.68); CLK (2.64, 1.68); EN (5.04, 1.26); DLY (5.52, 1.68); PCLK (8.40, 1.68)
   * - ``nb_wordgate_4``
     - PCLK (0.72, 1.68); SA (1.20, 1.68); SB (1.68, 1.68); PB (3.60, 1.68), (4.08, 1.68); P (6.96, 1.68)
   * - ``nb_nand2_2``
     - A (1.20, 1.26), (1.68, 1.26); B (1.20, 1.68), (1.68, 1.68); Y (0.72 to 2.16, 2.10)
   * - ``nb_nor2_2``
     - A (1.20, 1.68), (1.68, 1.68); B (1.20, 2.10), (1.68, 2.10); Y (0.72 to 2.16, 1.26)
   * - ``nb_inv_1``
     - A (0.24, 1.68); Y (1.20, every signal track)
   * - ``nb_inv_4``
     - A (0.24, 1.68); Y (1.20, 1.68), (1.68, 1.68)
   * - ``nb_buf_4``
     - A (0.72, 1.68); X (1.68, 1.68), (2.16, 1.68)
   * - ``nb_tie_1``
     - HI (0.24, 2.10); LO (1.20, 1.26)

Characterisation
----------------

Liberty is written by ``numberbank.characterise`` (``make lib``) from the netlists that ``signoff extract`` writes, at tt, ss and ff. Slews are 20 % to 80 % and delays are taken at 50 %, with the kit's units. Delay tables have seven input slews from 0.01 to 0.5 ns and seven loads. Constraints use input and clock slews of 0.01, 0.1 and 0.5 ns.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - outputs
     - loads (fF)
     - reason
   * - latch Q, pulse generator CLKDB
     - 0.5 to 5
     - drive one pin beside the cell
   * - read driver Z, word gate P and PB, pulse generator PCLK, ``nb_nor2_2`` Y, ``nb_inv_4`` Y, ``nb_buf_4`` X
     - 1 to 64
     - drive the register file's bitlines, word lines, PCLK (about 60 fF with dense wiring), predecode, R and data lines and the RDATA pins
   * - all others
     - 0.5 to 20
     -

Runs with loads above 20 fF settle 4 ns after each edge instead of 2 ns, so that the supply current has died away before the energy window ends.

Where one input edge switches two outputs (the word gate's P and PB, and CLK with EN and DLY high in the pulse generator), each output's internal power carries the whole energy of that edge, as the kit's Liberty does for its two-output cells and as signoff's arcs check compares it. A power tool that adds the internal power of both outputs counts such an edge twice.

The read driver's Liberty gives Z the function !A, ``three_state : "!R | RB"`` and the capacitance of Z with the driver off (charge over swing of a source on Z, with A at either level). The enable arcs (``three_state_enable`` from R) are taken as signoff takes them, from the operating point of the disabled driver with Z pulled to the other rail until 0.15 ns before R and RB switch. The nodes between the stacked devices then sit where leakage leaves them. When the driver has just driven Z and A has changed while it was off, they still hold the level of that drive, and the next enabling edge is slower. In a run of the characteriser's enabling sequence at tt, 150 ps and 1 fF it takes 60.3 ps (rise) and 58.7 ps (fall) against the table's 56.3 and 52.6 ps, and ``test_read_driver_enabling_after_a_drive_is_slower_than_the_table`` in ``tests/test_characterise_ngspice.py`` holds each edge above the table's and within 20 % of it (run of 2026-12-20). The ``array`` bench on the extracted block sees this history. The disable arcs (``three_state_disable`` from R) are the time from R's 50 % crossing until the current that the driver gives a source holding Z at VDD/2 has fallen to a tenth of its value before the edge; cell_rise is for a driver that pulled Z low, cell_fall for one that pulled it high. A driver that lets go before R's middle is given zero, and the transition tables of both disable arcs are zero, because the output does not move. signoff does not simulate disable arcs. Internal energies come from a sequence that disables and enables the driver at each output level and moves A while it is off: the energy of an enabling edge that switches Z is on Z, related to R, less that of an enabling edge that does not; R carries the latter as its passive rise energy and the disabling edges as its passive fall energy, and A carries its energy while the driver is off as passive power when ``!R | RB``.

Three tests in ``tests/test_characterise_ngspice.py`` hold the figures that signoff does not simulate (run of 2026-12-20). The disable delays at 0.5 ns agree within 30 % with a static sweep of the enable pair at tt, in which the current falls to a tenth at R = 0.627 V (NMOS) and RB = 0.617 V (PMOS). Over one whole round of the enabling sequence at 40 ps and 4 fF, the supply's energy agrees within 3 % with the sum of the Liberty entries of its edges. The capacitance of Z with the driver off lies between the sums of the enable devices' drain junctions (at full reverse bias and at zero bias), their gate overlap and the wiring on Z of the extracted netlist.

Every delay, slew and internal energy is taken on the second of two identical toggles of its input, so that the inner nodes that float in the measured state start where the same sequence leaves them, not at the operating point's solution. In the latch these are the input stage's nodes between its D and clock devices (nd, pd) while the latch holds, and the feedback stage's (nf, pf) while it is open. With the floating node preset to either rail at tt, slew 10 ps and 0.5 fF, the D and P energies of the first toggle differ by 0.11 to 0.27 fJ, those of each edge of the second by at most 7.4 aJ, and the second's lie within 3.7 aJ of the tables (``tests/test_characterise_ngspice.py``, run of 2026-12-19).

One history is left out of the tables. While the latch is open with D at 0, nd charges toward X through the P device, and the first D rise after the latch has closed discharges it (pd likewise with D at 1). At tt a rise where 0 is stored plus a fall where 1 is, each the first D edge after the latch closed, cost 0.37 fJ, against 0.046 fJ for rise plus fall in the table and 0.17 fJ for the same two edges in steady toggling (the two latch energy tests in ``tests/test_characterise_ngspice.py``, run of 2026-12-19). For the item ``nb_bitlatch_1/tt/energy/D``, ``signoff run signoff/nb_cells.toml --only arcs -v`` reports 0.3647 fJ from its own ngspice run against the table's 0.04629 fJ (run of 2026-12-20), near the 0.37 fJ of the first edges after the latch closes. It passes the item, although the ratio of about 8 is beyond the factor of 1.35 that the check documents, so the item stands in ``signoff/pending`` with a reason that starts with 'tool:', and the test ``test_latch_d_energy_holds_for_the_first_edge_after_the_latch_closes``, a listed miss (xfail), is the own check that stands in. The same run passes the item ``nb_bitlatch_1/tt/energy/P`` with the table's 0.001068 fJ against its own −0.1341 fJ, also beyond that factor, and that item stands in ``signoff/pending`` in the same way. The register file's energy will be measured on its extracted netlist by the ``array`` bench (Benches), which sees this history.

The figures below are read from the committed ``lib/nb_cells_ss.lib`` (1.08 V, 125 °C), as written by ``make lib``, and the kit's from its slow_1p08V_125C Liberty. Delays are interpolated at an input slew of 80 ps and a load of 8 fF; the latch's constraints are at slews of 0.01 ns.

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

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
   * - latch D, P, PB capacitance
     - 1.50, 1.28, 1.26 fF
     - ``sg13g2_dlhq_1`` D 2.13 fF, GATE 2.13 fF
   * - latch area
     - 11.29 um2
     - ``sg13g2_dlhq_1`` 30.84 um2
   * - read driver A to Z, rise and fall
     - 160, 127 ps
     - ``sg13g2_ebufn_2`` 144, 130 ps
   * - read driver A capacitance, Z capacitance while off
     - 2.19, 1.70 fF
     - ``sg13g2_ebufn_2`` 2.44, 5.62 fF
   * - read driver area, leakage
     - 6.45 um2, 198 pW
     - ``sg13g2_ebufn_2`` 18.14 um2, 932 pW
   * - pulse generator CLK rising to CLKDB falling at 4 fF (the pulse width)
     - 580 ps (tt 362 ps, ff 249 ps)
     -
   * - ``nb_nand2_2`` A to Y, rise and fall; A capacitance; area
     - 74, 85 ps; 5.94 fF; 9.68 um2
     - ``sg13g2_nand2_2`` 67, 89 ps; 5.27 fF; 10.89 um2
   * - ``nb_nor2_2`` A to Y, rise and fall; A capacitance; area
     - 117, 69 ps; 5.47 fF; 9.68 um2
     - ``sg13g2_nor2_2`` 115, 76 ps; 5.40 fF; 10.89 um2
   * - ``nb_inv_1`` A to Y, rise and fall; A capacitance; area
     - 91, 78 ps; 2.73 fF; 4.84 um2
     - ``sg13g2_inv_1`` 85, 81 ps; 2.70 fF; 5.44 um2
   * - ``nb_inv_4`` A to Y, rise and fall; A capacitance; area; leakage
     - 56, 50 ps; 10.42 fF; 9.68 um2; 1087 pW
     - ``sg13g2_inv_4`` 49, 48 ps; 10.55 fF; 10.89 um2; 1226 pW
   * - ``nb_buf_4`` A to X, rise and fall; A capacitance; area
     - 127, 144 ps; 2.93 fF; 11.29 um2
     - ``sg13g2_buf_4`` 154, 133 ps; 3.46 fF; 14.52 um2

``nb_inv_4`` is 4 to 14 % slower than ``sg13g2_inv_4`` at ss at this slew and load (42 and 37 ps against 35 and 35 ps at tt), in 11 % less area and with 11 % less leakage. The rising output is the slower, because its PMOS is 3.88 um against the kit cell's 4.48 um, four fingers of 0.97 um, the most that this template's PMOS strip holds. The NMOS is the same 2.96 um.

The hold is negative. A change of D that arrives less than this before P falls cannot move X far before the input stage shuts, and the feedback stage then restores X. The register file defines its own hold of DIN, WADDR and WE over the whole write pulse (Benches).
