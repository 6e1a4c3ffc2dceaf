Register file rf16x8
====================

rf16x8 holds 16 words of 8 bits in static C²MOS latches, with one write port and one read port. It is built only from the library's cells, placed and routed by OpenROAD on ``nb_site``, and delivered as a hard macro with its supply pins on horizontal Metal5 straps.

.. image:: rf16x8.png
   :width: 60%

The picture is drawn by ``make -C flow picture`` (KLayout) from ``build/rf16x8/6_final.gds``. The four periphery rows are at the bottom and the word rows above them, word 0 lowest, each with its word gate, read select and enable at the left end. The hatched horizontal bands are the Metal5 supply straps.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - pin
     - direction
     - function
   * - ``CLK``
     - input
     - a write happens on the rising edge while ``WE`` is 1
   * - ``WE``
     - input
     - write enable
   * - ``WADDR[3:0]``
     - input
     - write address
   * - ``DIN[7:0]``
     - input
     - write data
   * - ``RADDR[3:0]``
     - input
     - read address, asynchronous
   * - ``RDATA[7:0]``
     - output
     - the word at ``RADDR``
   * - ``VDD``, ``VSS``
     - supply
     - horizontal Metal5 straps, 1.2 um wide

Every signal pin is on Metal2 at the bottom edge, beside the periphery, centred on a multiple of 0.48 um from the macro origin, so a parent's Metal2 tracks at offset 0 reach it. ``WADDR``, ``DIN`` and ``WE`` must be held until the write pulse has closed at every latch.

Circuit
-------

The netlists are written by ``python -m numberbank.rf`` (``--words`` 4, 8 or 16, ``--bits`` any) into ``rf/rf16x8.v``, ``rf/rf16x8.spice`` and ``rf/rf16x8_array.tcl``, which are committed and compared with a fresh run by signoff's ``rebuilt`` item. The SPICE netlist includes the cells' schematics from ``cells/``.

.. list-table::
   :header-rows: 1
   :widths: 20 8 72

   * - cell
     - count
     - use
   * - ``nb_bitlatch_1``
     - 128
     - one per bit, D from the column's data line, P and PB from the word gate
   * - ``nb_readdrv_1``
     - 128
     - one per bit, A from Q, onto the column's bitline (16 drivers a bitline)
   * - ``nb_wordgate_4``
     - 16
     - P and PB of one word from PCLK and the word's write select lines
   * - ``nb_pulsegen_1``
     - 1
     - PCLK from CLK and WE, with CLKDB joined to DLY by a routed wire
   * - ``nb_nor2_2``
     - 16
     - predecoders, four one-hot lines from each pair of address bits (WADDR and RADDR)
   * - ``nb_nand2_2``
     - 16
     - read select, RB of one word from its two read select lines
   * - ``nb_inv_1``
     - 32
     - R from RB (16), address complements (8), bitline restore (8)
   * - ``nb_buf_4``
     - 16
     - DIN onto the column data lines (8), RDATA outputs (8)
   * - ``nb_tie_1`` and one each of ``nb_nand2_2``, ``nb_nor2_2``, ``nb_inv_1``
     - 4
     - spare island for metal-only changes; NAND inputs on HI, NOR and inverter inputs on LO

The low address bits (``[1:0]``) select the SA lines and the high bits the SB lines. A predecoder line is a NOR of the true bit where its index has a 0 and the complement where it has a 1. The address pins drive their complement inverter and the predecoders without a buffer, because a buffer would add a stage to the read path, whose schematic estimate already exceeds the specification's 1500 ps at ss with dense wires (Schematic estimates, Read path). Each address pin loads one inverter and two NOR inputs, and each complement two NOR inputs.

Floorplan and flow
------------------

``make block`` runs ``flow/Makefile``, which runs ``flow/rf.tcl`` in OpenROAD and merges the GDS in KLayout (``flow/merge.py``). OpenROAD adds only ``nb_tap_1`` and the fill cells, so the routed netlist is the generator's.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - step
     - what is done
   * - rows
     - 20 rows of 128 sites, created by the script with the core corner at (0.72, 0.84) um, row 0 unflipped and the others alternately flipped, so both macro edges are VSS rails
   * - tracks
     - the project's own: Metal2 and Metal4 at 0.48 um from offset 0, which is on the site centres, Metal1, Metal3 and Metal5 at 0.42 um on the rows' grid; the platform's track file is not read
   * - taps
     - ``tapcell -distance 18`` with ``nb_tap_1`` at both row ends, on the empty rows
   * - array
     - each word row from ``rf/rf16x8_array.tcl`` in order from the decoder end, every cell at the first free site after the cell before it, past any tap, and fixed
   * - supply
     - Metal1 rails on every row edge; vertical Metal4 stripes 1.2 um wide at a 19.2 um pitch, joined to every rail they cross; horizontal Metal5 straps 1.2 um wide at a 16.8 um pitch across the stripes, which are the macro's supply pins
   * - pins
     - signal pins on the bottom edge, at least 0.96 um apart and at least 1 um from any Metal4 stripe, whose via stack on the bottom rail leaves no room for a pin's wire
   * - periphery
     - global and detailed placement of the other cells, then fill with ``nb_fill_2`` and ``nb_fill_1``
   * - routing
     - Metal2 to Metal5; the script fails when the detailed router's report (``5_route_drc.rpt``) is missing, holds a line that ``flow/route_drc.tcl`` cannot read, or lists a violation
   * - outputs
     - ``build/rf16x8/6_final.{odb,def,gds}`` and the abstract ``rf/rf16x8.lef``

The taps are inserted before the array is placed, because ``tapcell`` leaves out a tap whose place a fixed cell already holds, without moving it. Each interior word row has one or two interior taps, at positions that alternate from row to row, so the bit columns of neighbouring rows can be offset by one tap width (0.96 um). The longest word row, with its taps, takes 125 of the 128 sites. With 126 sites the top word row, which is the last row and gets taps every 17.28 um, no longer fits and the flow stops.

The supply pins run horizontally so that any vertical strap of a parent grid, such as the kit's TopMetal1 pattern, crosses both nets. The placer may use the free sites at the right end of the word rows, where three bitline restore inverters are in the first run.

Results
-------

From ``make block``, ``signoff run signoff/rf16x8.toml`` and the ``routed`` item of ``signoff run signoff/nb_cells.toml``, in the CI run of 2026-12-20 on a clean clone of commit 52b8828.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - figure
     - value
   * - die
     - 62.88 um by 68.88 um
   * - area (goal 4,500 um2)
     - 4331.2 um2
   * - instances, with taps and fill
     - 589
   * - devices matched by LVS
     - 2369
   * - extracted wiring capacitance
     - 1837 fF
   * - detailed routing violations
     - 0
   * - route and GDS merge
     - 19 s wall, 33 CPU-s, on 8 threads

Simulation cost
---------------

``make cost`` extracts the block with ``signoff extract signoff/rf16x8.toml`` and runs ``python -m numberbank.rf.cost`` at tt and ss. The run writes 0x5A into word 10 and 0xA5 into word 5 (CLK high from 1.0 ns to 2.5 ns and from 4.0 ns to 5.5 ns, inputs moved 2 ns after each rising edge), then reads word 5 from 7 ns and word 10 from 10 ns. Words 5 and 10 differ in every address and data bit, so every RDATA bit switches at each read. The run fails unless each read gives the word written, with no bit between 10 % and 90 % of VDD 0.1 ns before the next read (the sampling time). The read delay is the latest over the bits of the last 50 % crossing of RDATA between the RADDR edge and the sampling time, taken from the RDATA waveforms that ngspice writes (``wrdata``), so a bit that glitches through 50 % and settles later is counted at its settling crossing. Each run is one ngspice thread on the netlist with wiring capacitance. The CPU time is the process's, and ngspice's own account of the transient alone is given beside it.

.. list-table::
   :header-rows: 1
   :widths: 26 10 10 14 14 26

   * - run
     - corner
     - CPU
     - CPU per simulated ns
     - transient alone, per ns
     - slowest RDATA bit after RADDR
   * - commit 52b8828, first 50 % crossing
     - tt
     - 443.1 s
     - 34.1 s
     - 32.6 s
     - 1241 ps
   * -
     - ss
     - 385.4 s
     - 29.7 s
     - 28.5 s
     - 2023 ps
   * - last 50 % crossing
     - tt
     - 196.2 s
     - 15.1 s
     - 14.2 s
     - 1241 ps
   * -
     - ss
     - 175.6 s
     - 13.5 s
     - 12.9 s
     - 2023 ps

Every run simulated 13 ns with tt and ss side by side and read every word as written. The runs of commit 52b8828 were made in an earlier session. The last-crossing runs were made on 2026-12-20 on the block built from commit 0103ed3, with ``numberbank/rf/cost.py`` as it now stands, while other simulation jobs shared the 8-core machine. The deck of commit 52b8828, run on the same block and machine just before, gave the same delays at 13.9 and 15.6 CPU-s per ns, because every RDATA bit crosses 50 % once in each read of this sequence. The same deck thus cost about half the CPU time in this session that it cost in the earlier one, so the budget of the block benches must be set from a rate measured on the machine that runs them.

The read is slower than the specification's 1500 ps at ss. No split of the read into its stages is given, because none has been measured by a command of the project yet. The schematic estimate gave 1574 ps with dense wires (Schematic estimates, Read path), so the extracted block is about 1.3 times slower. The ``array`` bench will measure ``read_ps`` over the worst address changes of its sequence.
