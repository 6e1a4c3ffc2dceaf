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

Reads and energy on the extracted block
---------------------------------------

``make cost`` extracts the block with ``signoff extract signoff/rf16x8.toml`` and runs ``python -m numberbank.rf.cost`` at tt and ss side by side, one ngspice thread each, on the netlist with wiring capacitance. ``make test`` runs it before the tests, which read its report (``build/rf_cost/<corner>/report.json``).

The run starts from an operating point in which every storage node (Q of each latch) is set by ``.ic`` from a table of words, 0xA5 in words 0 to 7 and 0x5A in words 8 to 15. It fails unless each of the 128 nodes lies within 10 % of VDD of its table level at the operating point, and unless each equals the table with the run's writes applied at its last time point. The sequence is given below, in ns. CLK is high for 1.5 ns from each write edge, and WADDR, DIN and WE move 2 ns after it (to the next write's values, or WE to 0 after the last). Input edges have an 80 ps 20-80 % slew, and each RDATA pin carries 5 fF.

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - window
     - edge
     - action
   * - write 0
     - 1.0
     - word 3 from 0xA5 to 0x5A, RADDR at 15
   * - write 1
     - 4.0
     - word 12 from 0x5A to 0xA5
   * - idle
     - 7.0 to 7.9
     - every input steady; leakage
   * - read 0
     - 8.0
     - RADDR from 15 to 0 (all four address bits)
   * - read 1
     - 11.0
     - from 0 to 15 (all four)
   * - read 2
     - 14.0
     - from 15 to 5 (bits 1 and 3)
   * - read 3
     - 17.0
     - from 5 to 10 (all four), to the end at 20.0

Each read changes every RDATA bit and reads the nearest (0) or the farthest (15) word row or a middle one. A read fails unless RDATA holds the stored word 0.1 ns before the next edge (no bit between 10 % and 90 % of VDD). Its delay is the latest over the bits of the last 50 % crossing of RDATA after the RADDR edge, taken from the waveforms that ngspice writes (``wrdata``), so a bit that glitches through 50 % and settles later counts at its settling crossing. The same waveforms give the stage split of each read by the last 50 % crossings of the new word's RB and R, the bitline and RDATA of its slowest bit. The time without a driver runs from the old word's deselection (the earlier of its RB rising and R falling) to the new word's selection (the later of its RB falling and R rising); a negative time would mean that both drive.

The energy of a window is the power that the supply and every input source deliver into the block, integrated over 3 ns from 77 ps before the window's edge (the start of the input ramp, less 10 ps), less the leakage power measured over the idle window times 3 ns. The slowest read is then run again alone with signoff's transient options, from ``.ic`` with the storage and the inputs that the sequence holds just before it and its RADDR edge 0.2 ns after the start. Its delay is the one compared with the specification's ``read_delay``.

Block transients run with ``method=trap trtol=7`` and otherwise the characteriser's options (reltol 1e-3, the same abstol, 1 ps first step, 20 ps largest step), and only the nodes that the measures read are saved. The characteriser and signoff keep ``method=gear trtol=0.15``. The test ``test_block_options_agree_with_signoffs_on_the_slowest_read_and_a_write`` runs the slowest read slot of the ss report and the first write, each from ``.ic``, with both option sets, and fails beyond 2 ps on the read delay or 0.5 % on either window energy, which it takes with the leakage left in, since a slot has no idle window.

Results
~~~~~~~

``make cost`` in the run of 2026-12-20 on the block routed from commit f589565 (layout unchanged by the commit that adds this section), while no other simulation shared the 8-core machine. Delays are in ps; the split is that of the slowest RDATA bit.

.. list-table::
   :header-rows: 1
   :widths: 10 12 10 10 10 12 12 12 12

   * - corner
     - read
     - delay
     - bit
     - RADDR to RB
     - RB to R
     - R to bitline
     - bitline to RDATA
     - no driver
   * - ss
     - 15 to 0
     - 1862
     - 2
     - 518
     - 244
     - 617
     - 482
     - 471
   * -
     - 0 to 15
     - 1973
     - 3
     - 633
     - 220
     - 554
     - 566
     - 713
   * -
     - 15 to 5
     - 1910
     - 2
     - 563
     - 252
     - 615
     - 482
     - 453
   * -
     - 5 to 10
     - 2026
     - 3
     - 669
     - 232
     - 562
     - 563
     - 696
   * - tt
     - 15 to 0
     - 1140
     - 2
     - 337
     - 152
     - 368
     - 284
     - 294
   * -
     - 0 to 15
     - 1212
     - 3
     - 407
     - 137
     - 332
     - 337
     - 445
   * -
     - 15 to 5
     - 1169
     - 2
     - 360
     - 157
     - 368
     - 284
     - 279
   * -
     - 5 to 10
     - 1242
     - 3
     - 429
     - 144
     - 336
     - 333
     - 434

The slowest read, 5 to 10, run again alone from ``.ic`` with signoff's options gave 2030 ps at ss and 1244 ps at tt, against the specification's 1500 ps. It is 4 ps slower than in the sequence at ss, because the slot starts from a settled operating point while the sequence enters it 1 ns after the previous read has settled. The comparison test in the same session gave 2029.4 ps with the block's options against 2029.8 ps with signoff's, 649.8 fJ against 649.3 fJ for that read window and 269.8 fJ against 269.5 fJ for the first write alone (WE falling in place of the next write's inputs).

The reads whose four address bits all change are the slowest, and the farthest row is read 111 ps slower than the nearest at ss. Both R to the bitline and the time without a driver are long. The bitlines float for 450 to 710 ps at ss, since the old word is deselected 140 to 360 ps after the RADDR edge, while the new word's R rises 760 to 900 ps after it.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12 10

   * - window energy less leakage (fJ)
     - write 0
     - write 1
     - read 0
     - read 1
     - read 2
     - read 3
     - leakage
   * - ss
     - 701.4
     - 286.2
     - 657.6
     - 653.1
     - 617.1
     - 650.0
     - 0.451 uW
   * - tt
     - 877.0
     - 356.9
     - 813.3
     - 806.1
     - 762.3
     - 805.6
     - 0.312 uW

Write 0 holds the change of WADDR and DIN to the next write's values and write 1 the fall of WE, so they are not two samples of one write. The ``array`` bench will give the energy per access over its cycles.

The R-to-bitline stage at ss was compared once with a hand calculation (``test_the_r_to_bitline_stage_at_ss_is_within_a_factor_of_two_of_the_hand_calculation``). It takes the falling bitline that crosses last in the slowest read, bl1 at 610 ps after R. Its capacitance is 47.1 fF: 35.6 fF of extracted wiring (every capacitor on the net, to the rails and to other nets), 9.3 fF of drain junctions of the 16 read drivers from their extracted areas and perimeters at the kit's zero-bias values, and 2.2 fF of the output inverter's gate at 10 fF/um2. The read driver of ``build/extracted/nb_readdrv_1.spice`` sinks 61.0 uA with Z at VDD and 55.3 uA with Z at VDD/2 (A and R at VDD, ss), 58.1 uA on average. C times VDD/2 over that current gives 438 ps, and the simulated stage is 1.39 times longer, because R is only at 50 % when the stage starts.

Simulation cost
---------------

The CPU time of each run is the process's, split into ngspice's own account of the transient and the rest (reading the netlist, expanding it and the operating point), which is the run's fixed cost. Two sets of runs were made on 2026-12-20 on the same block. The first ran ``python -m numberbank.rf.cost --corner <corner>`` and the same with ``--tight`` (the sequence with signoff's options) at tt and ss, four runs side by side. The second is the ``make cost`` of the section above, two runs side by side and then the two slots.

.. list-table::
   :header-rows: 1
   :widths: 34 8 12 16 12 12

   * - run
     - corner
     - simulated
     - transient per ns
     - fixed
     - CPU in all
   * - sequence, block options, first set
     - ss
     - 20 ns
     - 3.41 s
     - 15.4 s
     - 83.6 s
   * -
     - tt
     - 20 ns
     - 3.69 s
     - 14.9 s
     - 88.7 s
   * - sequence, signoff's options, first set
     - ss
     - 20 ns
     - 11.25 s
     - 16.1 s
     - 241.2 s
   * -
     - tt
     - 20 ns
     - 12.22 s
     - 15.4 s
     - 259.9 s
   * - sequence, block options, ``make cost``
     - ss
     - 20 ns
     - 4.33 s
     - 17.6 s
     - 104.2 s
   * -
     - tt
     - 20 ns
     - 4.69 s
     - 16.2 s
     - 110.1 s
   * - slowest read slot, signoff's options, ``make cost``
     - ss
     - 3.2 ns
     -
     -
     - 66.1 s
   * -
     - tt
     - 3.2 ns
     -
     -
     - 70.4 s

``make cost`` took 181 s wall and 351 CPU-s for both corners. Side by side in the first set, the block's options took 3.3 times less transient time per ns than signoff's, and the delays and energies of the two full runs agree within 1 ps and 0.2 %. The same block-option runs took 27 % longer in ``make cost``, so a rate varies by about that much from run to run on this machine. All these rates are lower than the 13.5 to 34.1 CPU-s per ns of the earlier deck, which saved every node of the block; this deck saves only what its measures read. The fixed cost of about 16 CPU-s a run weighs on short runs such as the slot (a quarter of its CPU time) and the bisection steps of the ``pulse`` bench.
