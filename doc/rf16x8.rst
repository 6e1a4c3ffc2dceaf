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

The netlists are written by ``python -m numberbank.rf`` (``--words`` 4, 8 or 16, ``--bits`` any, ``--sites`` of a word row, 128 by default) into ``rf/rf16x8.v``, ``rf/rf16x8.spice`` and ``rf/rf16x8_array.tcl``, which are committed and compared with a fresh run by signoff's ``rebuilt`` item. The SPICE netlist includes the cells' schematics from ``cells/``. ``rf/rf16x8.v`` writes only in a simulation that honours the cells' specify delays (Icarus with ``-gspecify``), because PCLK is CLK ANDed with its own delayed inverse; without them no word is written.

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
     - 8
     - write predecoders, four one-hot lines from each pair of WADDR bits
   * - ``nb_nand2_2``
     - 24
     - read select, RB of one word from its two read select lines (16); read predecoders (8)
   * - ``nb_inv_4``
     - 36
     - R from RB (16), read predecode line drivers (8), RADDR complements (4), output stage onto RDATA (8)
   * - ``nb_inv_1``
     - 4
     - WADDR complements
   * - ``nb_buf_4``
     - 8
     - DIN onto the column data lines
   * - ``nb_tie_1`` and one each of ``nb_nand2_2``, ``nb_nor2_2``, ``nb_inv_1``
     - 4
     - spare island for metal-only changes; NAND inputs on HI, NOR and inverter inputs on LO

The low address bits (``[1:0]``) select the SA lines and the high bits the SB lines. A write predecoder line is a NOR of the true bit where its index has a 0 and the complement where it has a 1. A read predecoder line is a NAND of the true bit where its index has a 1 and the complement where it has a 0, driven onto the line by ``nb_inv_4``. Each RADDR pin drives its ``nb_inv_4`` complement and two NAND inputs (22 to 23 fF of gates at tt in the cells' Liberty, before wiring), and each WADDR pin its ``nb_inv_1`` complement and two NOR inputs. The address pins have no buffer, because a buffer would add a stage to the read path.

Read path
~~~~~~~~~

The read path was sized on the extracted block of the first routed block, which read in 2026 ps at ss (``make cost``, Reads and energy on the extracted block). Every stage uses a function and drive that the kit also has.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - stage
     - first routed block
     - now
   * - RADDR complement
     - ``nb_inv_1``
     - ``nb_inv_4``
   * - predecode line
     - ``nb_nor2_2``
     - ``nb_nand2_2``, then ``nb_inv_4`` onto the line
   * - RB of a word
     - ``nb_nand2_2``
     - ``nb_nand2_2``
   * - R of a word
     - ``nb_inv_1``
     - ``nb_inv_4``
   * - read driver
     - ``nb_readdrv_1``, PMOS 0.92 um, NMOS 0.56 um
     - ``nb_readdrv_1``, PMOS 0.97 um, NMOS 0.68 um in the same four sites
   * - output stage
     - ``nb_inv_1``, then ``nb_buf_4`` onto RDATA
     - one ``nb_inv_4`` onto RDATA

The candidates were weighed first on copies of the first block's extracted netlist in which the devices of one stage were scaled in width, at ss with the block's options. Those runs were made once and their scripts were not kept, so neither their figures nor their ranking of the candidates is given here. The chosen path is measured as a whole by ``make cost`` (Reads and energy on the extracted block).

A NOR2 twice as wide has no kit counterpart, so the predecode lines take a NAND2 and a four-times inverter instead. The schematic estimate of the new path (Schematic estimates, Read path) gives 1195 ps at ss with dense wires. After these changes every slowest read ended on a rising bitline, which the driver's PMOS stack pulls up, so the driver's PMOS was widened to fill its strip and its NMOS narrowed to 0.68 um (Cells, Read driver).

The comparison array ``rf16x8_kit`` copies the block stage for stage through one fixed table in the generator (``KIT`` in ``numberbank/rf/netlist.py``), and the test ``test_an_instance_without_a_kit_cell_fails`` fails an instance whose cell has no entry. Because ``sg13g2_ebufn_2`` does not invert, the kit array stores its data inverted, through one more inverting stage on its column data lines, so its bitlines carry the same polarity as this block's and both arrays end in the same ``nb_inv_4`` or ``sg13g2_inv_4`` output stage.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - library cell
     - kit cells in its place
   * - ``nb_bitlatch_1``
     - ``sg13g2_dlhq_1`` (GATE from P)
   * - ``nb_readdrv_1``
     - ``sg13g2_ebufn_2`` (A from Q, TE_B from RB)
   * - ``nb_pulsegen_1``
     - ``sg13g2_dlygate4sd3_1`` and ``sg13g2_inv_1`` (CLKDB), ``sg13g2_nand3_1`` and ``sg13g2_inv_4`` (PCLK)
   * - ``nb_wordgate_4``
     - ``sg13g2_nand3_1``, then ``sg13g2_inv_4`` to P; no PB, since ``sg13g2_dlhq_1`` has none
   * - ``nb_nand2_2``, ``nb_nor2_2``
     - ``sg13g2_nand2_2``, ``sg13g2_nor2_2``
   * - ``nb_inv_1``, ``nb_inv_4``, ``nb_buf_4``
     - ``sg13g2_inv_1``, ``sg13g2_inv_4``, ``sg13g2_buf_4``
   * - ``nb_tie_1``
     - ``sg13g2_tiehi`` and ``sg13g2_tielo``
   * - ``nb_tap_1``
     - none, since the kit's cells hold their own ties
   * - ``nb_fill_1``
     - ``sg13g2_fill_1``

The pulse generator's and the word gate's kit cells are sized with the kit array, so that it writes at every corner.

Floorplan and flow
------------------

``make block`` runs ``flow/Makefile``, which runs ``flow/rf.tcl`` in OpenROAD and merges the GDS in KLayout (``flow/merge.py``). OpenROAD adds only ``nb_tap_1`` and the fill cells, and the word rows' taps named by the array script, so the routed netlist is the generator's.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - step
     - what is done
   * - rows
     - 20 rows of 128 sites, created by the script with the core corner at (0.72, 0.84) um, row 0 unflipped and the others alternately flipped, so both macro edges are VSS rails; the script stops unless the array script was written for the same number of sites
   * - tracks
     - the project's own: Metal2 and Metal4 at 0.48 um from offset 0, which is on the site centres, Metal1, Metal3 and Metal5 at 0.42 um on the rows' grid; the platform's track file is not read
   * - taps
     - ``tapcell -distance 18`` with ``nb_tap_1`` at both row ends, on the four periphery rows, which are created first; the word rows are created after it
   * - array
     - each word row from ``rf/rf16x8_array.tcl``: every cell and tap at the site that the generator gives it, and fixed
   * - supply
     - Metal1 rails on every row edge; vertical Metal4 stripes 1.2 um wide at a 19.2 um pitch, joined to every rail they cross; horizontal Metal5 straps 1.2 um wide at a 16.8 um pitch across the stripes, which are the macro's supply pins
   * - pins
     - signal pins on the bottom edge, at least 0.96 um apart and at least 1 um from any Metal4 stripe, whose via stack on the bottom rail leaves no room for a pin's wire; RADDR, WADDR, CLK and WE under the first 48 sites, the decoder end, and DIN and RDATA beside the columns
   * - periphery
     - global and detailed placement of the other cells, then fill with ``nb_fill_1``
   * - routing
     - Metal2 to Metal5; before anything is written, the script fails when the detailed router's report (``5_route_drc.rpt``) is missing, holds a line that ``flow/route_drc.tcl`` cannot read, or lists a violation, and ``flow/Makefile`` removes the outputs of an earlier or a failed route
   * - outputs
     - ``build/rf16x8/6_final.{odb,def,gds}`` and the abstract ``rf/rf16x8.lef``

The generator places every word row: a tap at site 0, the decoder end (``nb_wordgate_4``, ``nb_nand2_2`` and ``nb_inv_4``, 29 sites), bit pairs 0 to 2, a tap, bit pairs 3 to 7 and a tap at sites 126 and 127. The taps lie 30.72 um and 29.76 um apart, within the 36 um of the row template, and every bit column has the same x in every row. The cells of a row end at site 121, so the decoder end may grow by five sites, and the generator fails a row that does not fit before its end tap or whose taps lie more than 36 um apart (``test_a_word_row_that_does_not_fit_fails``, with the first block's decoder end of 26 sites made 2, 8 and 9 sites wider, of which the last fails).

The supply pins run horizontally so that any vertical strap of a parent grid, such as the kit's TopMetal1 pattern, crosses both nets. The placer may use the free sites at the right end of the word rows, between the last bit pair and the end tap.

Results
-------

From ``make views``, ``signoff run signoff/rf16x8.toml`` and the ``routed`` item of ``signoff run signoff/nb_cells.toml``, in runs of 2026-12-21 on this layout. The first routed block (CI run of 2026-12-20 on commit 52b8828) had the same die, 589 instances, 2369 devices and 1837 fF of wiring.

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
     - 657
   * - devices matched by LVS
     - 2353
   * - extracted wiring capacitance
     - 1783 fF
   * - detailed routing violations
     - 0
   * - route and GDS merge
     - 39 s wall, 107 CPU-s, on 8 threads

Reads and energy on the extracted block
---------------------------------------

``make cost`` extracts the block with ``signoff extract signoff/rf16x8.toml`` and runs ``python -m numberbank.rf.cost`` on the netlist with wiring capacitance, one ngspice thread a corner. It runs at tt and ss side by side (``COST_CORNERS`` chooses) and is not part of ``make test``, since the ``array`` bench measures the block at every landing.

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

Each read changes every RDATA bit and reads the nearest (0) or the farthest (15) word row or a middle one. A read fails unless RDATA holds the stored word 0.1 ns before the next edge (no bit between 10 % and 90 % of VDD). Its delay is the latest over the bits of the last 50 % crossing of RDATA after the RADDR edge, taken from the waveforms that ngspice writes (``wrdata``), so a bit that glitches through 50 % and settles later counts at its settling crossing.

Every crossing is taken in the sense of the line's move, and every line must have settled within 10 % of VDD of its new level at the sampling time: the new word's RB low and R high, every other word's RB high and R low, each bitline at the inverse of the stored bit. A bitline whose last crossing goes against the stored bit fails the read. The driver's pull-up is enabled by RB and its pull-down by R, so the stage split and the time without a driver follow each bitline's direction.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - bitline
     - stages
     - time without a driver
   * - rising
     - RADDR to RB, RB to the bitline, the bitline to RDATA
     - from the old word's R falling to the new word's RB falling
   * - falling
     - RADDR to RB, RB to R, R to the bitline, the bitline to RDATA
     - from the old word's RB rising to the new word's R rising

The split is that of the slowest bit. The time without a driver is given as the least and the greatest over the bits, and a negative time means that both words drive the bitline.

The energy of a window is the power that the supply and every input source deliver into the block, integrated over 3 ns from 77 ps before the window's edge (the start of the input ramp, less 10 ps), less the leakage power measured over the idle window times 3 ns. The slowest read is then run again alone with signoff's transient options, from ``.ic`` with the storage and the inputs that the sequence holds just before it and its RADDR edge 0.2 ns after the start. Its delay is the one compared with the specification's ``read_delay``.

Block transients run with ``method=trap trtol=7`` and otherwise the characteriser's options (reltol 1e-3, the same abstol, 1 ps first step, 20 ps largest step), and only the nodes that the measures read are saved. The characteriser and signoff keep ``method=gear trtol=0.15``. The test ``test_block_options_agree_with_signoffs_on_the_slowest_read_and_a_write`` runs the slowest read slot of the ss report and the first write, each from ``.ic``, with both option sets, and fails beyond 2 ps on the read delay or 0.5 % on either window energy, which it takes with the leakage left in, since a slot has no idle window.

Results
~~~~~~~

``make cost`` in a run of 2026-12-21 on this layout, with the split and the time without a driver taken by bitline direction. Delays are in ps. In every read the slowest bit's bitline rises, so its split runs through RB.

.. list-table::
   :header-rows: 1
   :widths: 10 12 10 8 12 12 14 22

   * - corner
     - read
     - delay
     - bit
     - RADDR to RB
     - RB to bitline
     - bitline to RDATA
     - no driver
   * - ss
     - 15 to 0
     - 1279
     - 1
     - 481
     - 636
     - 162
     - 196 to 407
   * -
     - 0 to 15
     - 1268
     - 5
     - 427
     - 638
     - 203
     - 102 to 311
   * -
     - 15 to 5
     - 1212
     - 1
     - 434
     - 615
     - 163
     - 107 to 308
   * -
     - 5 to 10
     - 1249
     - 5
     - 459
     - 584
     - 207
     - 164 to 353
   * - tt
     - 15 to 0
     - 798
     - 1
     - 309
     - 395
     - 94
     - 121 to 248
   * -
     - 0 to 15
     - 790
     - 5
     - 277
     - 397
     - 116
     - 65 to 192
   * -
     - 15 to 5
     - 757
     - 1
     - 281
     - 383
     - 94
     - 65 to 187
   * -
     - 5 to 10
     - 777
     - 5
     - 296
     - 362
     - 119
     - 100 to 215

The slowest read, 15 to 0, run again alone from ``.ic`` with signoff's options gave the delay of the table to the ps at both corners, against the specification's 1500 ps. Every read at ss settles within 1300 ps. The bitlines float between 65 and 407 ps, and in no read do two words drive one bitline together.

The first routed block, with the read path of the plan's first release, gave the figures below in ``make cost`` of 2026-12-20 on the block routed from commit f589565. Its slowest read, 5 to 10, took 2030 ps at ss and 1244 ps at tt when run again alone with signoff's options. Its other stages and its time without a driver were taken by an earlier measure, which split every bit through R, and are not given here.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 26 26

   * - first block
     - read
     - delay
     - RADDR to RB
     - bitline to RDATA
   * - ss
     - 15 to 0
     - 1862
     - 518
     - 482
   * -
     - 0 to 15
     - 1973
     - 633
     - 566
   * -
     - 15 to 5
     - 1910
     - 563
     - 482
   * -
     - 5 to 10
     - 2026
     - 669
     - 563
   * - tt
     - 15 to 0
     - 1140
     - 337
     - 284
   * -
     - 0 to 15
     - 1212
     - 407
     - 337
   * -
     - 15 to 5
     - 1169
     - 360
     - 284
   * -
     - 5 to 10
     - 1242
     - 429
     - 333

The output stage gained most, 300 to 390 ps at ss. RB to the bitline is now the longest stage. The slowest bit rises through the driver's PMOS stack, which now fills its strip, and the output stage's four-times gate adds about 7 fF to each bitline. A driver of 0.92 um PMOS and 0.72 um NMOS, tried first, read in 1360 ps at ss (15 to 0).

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
     - 676.4
     - 299.3
     - 639.8
     - 672.4
     - 612.3
     - 635.3
     - 0.514 uW
   * - ss, first block
     - 701.4
     - 286.2
     - 657.6
     - 653.1
     - 617.1
     - 650.0
     - 0.451 uW
   * - tt
     - 845.6
     - 372.1
     - 792.1
     - 833.9
     - 760.8
     - 790.0
     - 0.312 uW
   * - tt, first block
     - 877.0
     - 356.9
     - 813.3
     - 806.1
     - 762.3
     - 805.6
     - 0.312 uW

Against the first block, the read energy lies between 2.7 % below and 3.4 % above, read by read, at both corners. The output stage lost two of its three inverters and the bitlines float for a shorter time, while the address complements, line drivers and R inverters are four times wider. The leakage is unchanged at tt and 14 % higher at ss. Write 0, which holds the change of WADDR and DIN to the next write's values, is 3.6 % lower and write 1, which holds the fall of WE, 4.3 to 4.6 % higher. The write port's periphery cells were placed anew, and the pulse generator's delay chain has longer channels. Write 0 and write 1 are not two samples of one write. The ``array`` bench gives the energy per access over its cycles.

The R-to-bitline stage at ss was compared once with a hand calculation (``test_the_r_to_bitline_stage_at_ss_agrees_with_the_hand_calculation``). The test runs the slowest read of the sequence, 15 to 0, alone from ``.ic`` and takes its falling bitline that crosses last, bl5 at 449 ps after R. Its capacitance is 45.9 fF: 26.7 fF of extracted wiring (every capacitor on the net, to the rails and to other nets), 10.3 fF of drain junctions of the 16 read drivers from their extracted areas and perimeters at the kit's zero-bias values, and 8.9 fF of the output inverter's gate at 10 fF/um2. The read driver of ``build/extracted/nb_readdrv_1.spice`` sinks 75.7 uA with Z at VDD and 68.9 uA with Z at VDD/2 (A and R at VDD, ss), 72.3 uA on average. C times VDD/2 over that current gives 343 ps, and the simulated stage is 1.31 times longer, because R is only at 50 % when the stage starts. The test accepts a ratio from 0.75 to 1.75, so the simulated figure halved (0.65) or doubled (2.62) fails it. In the first block the same calculation gave 438 ps for bl1 (47.1 fF, 58.1 uA) against 610 ps simulated.

Array bench
-----------

The ``array`` bench (Benches, Array) ran in the last ``signoff run signoff/rf16x8.toml`` of 2026-12-21 on this layout, at tt and ss side by side, and met ``write_errors`` and ``read_delay`` at both corners. ``python -m numberbank.rf.array --corner ff`` ran the sequence at ff outside signoff on the same day. The energies are given under Energy per access, Results.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - figure
     - tt
     - ss
     - ff
   * - ``errors`` (RDATA bits and storage nodes)
     - 0
     - 0
     - 0
   * - ``read_ps``, slowest read again with signoff's options
     - 892.8 ps
     - 1433.5 ps
     - 576.7 ps
   * - the same read in its segment, block options
     - 892.4 ps
     - 1431.7 ps
     - 576.5 ps
   * - slowest read
     - read 2, word 12 from 11, RDATA[5]
     - read 2, word 12 from 11, RDATA[5]
     - read 2, word 12 from 11, RDATA[5]
   * - latest close of a written word after its CLK edge
     - 823 ps
     - 1322 ps
     - 549 ps
   * - least time from that close to the first input movement
     - 110 ps
     - 112 ps
     - 385 ps

At ss the slowest read slot took 1433.48 ps with the block's options and 1433.52 ps with signoff's, both from ``.ic``, and the window energies of that slot (434.9 and 434.8 fJ) and of the first write of pass 2 (277.8 and 277.7 fJ) agree within 0.04 %. The segment gives the read 1.8 ps faster than the slot, which starts from an operating point instead of the read before it.

.. list-table:: CPU time of the ``array`` bench's runs, at tt and ss in the signoff run beside the clock edge benches, and four runs side by side at ff
   :header-rows: 1
   :widths: 24 8 14 18 18 18

   * - run
     - corner
     - simulated
     - CPU in all
     - transient per ns
     - fixed
   * - pass 1
     - tt
     - 24.3 ns
     - 276.1 s
     - 9.74 s
     - 39.3 s
   * - read 1
     - tt
     - 25.9 ns
     - 210.2 s
     - 6.74 s
     - 35.6 s
   * - pass 2
     - tt
     - 27.3 ns
     - 285.8 s
     - 8.95 s
     - 41.3 s
   * - read 2
     - tt
     - 25.9 ns
     - 198.3 s
     - 6.44 s
     - 31.5 s
   * - read slot, signoff's options
     - tt
     - 1.9 ns
     - 77.3 s
     - 27.54 s
     - 25.0 s
   * - pass 1
     - ss
     - 32.3 ns
     - 265.2 s
     - 7.01 s
     - 38.8 s
   * - read 1
     - ss
     - 25.9 ns
     - 190.3 s
     - 6.12 s
     - 31.9 s
   * - pass 2
     - ss
     - 36.3 ns
     - 288.6 s
     - 6.90 s
     - 38.0 s
   * - read 2
     - ss
     - 25.9 ns
     - 180.1 s
     - 5.83 s
     - 29.1 s
   * - read slot, signoff's options
     - ss
     - 1.9 ns
     - 70.3 s
     - 23.89 s
     - 24.9 s
   * - read slot, block options
     - ss
     - 1.9 ns
     - 36.9 s
     - 5.92 s
     - 25.6 s
   * - first write, block options
     - ss
     - 2.3 ns
     - 39.5 s
     - 6.09 s
     - 25.5 s
   * - first write, signoff's options
     - ss
     - 2.3 ns
     - 86.4 s
     - 25.16 s
     - 28.5 s
   * - pass 1
     - ff
     - 24.3 ns
     - 295.2 s
     - 11.46 s
     - 16.7 s
   * - read 1
     - ff
     - 25.9 ns
     - 213.9 s
     - 7.71 s
     - 14.2 s
   * - pass 2
     - ff
     - 27.3 ns
     - 315.1 s
     - 10.80 s
     - 20.3 s
   * - read 2
     - ff
     - 25.9 ns
     - 204.0 s
     - 7.22 s
     - 17.0 s
   * - read slot, signoff's options
     - ff
     - 1.9 ns
     - 75.0 s
     - 27.14 s
     - 23.4 s

Write segments cost more per ns than read segments, and tt and ff more than ss. The rate of one deck moves by up to a third with what shares the machine, so the simulation budget commits the highest rates measured (Benches, Simulation budget).

Clock edge benches
------------------

The clock edge benches (Benches, Clock edge) write 0xFF and then 0x00 into word 0 at ss, 1.08 V and -40 °C with the slowest CLK edge that the views accept. They ran in the last ``signoff run signoff/rf16x8.toml`` of 2026-12-21 on this layout and met ``cold_write_slow_clk`` and ``cold_write_clk_ramp``.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - figure
     - ``clkedge``, signoff's options
     - ``clkramp``, 16 mismatch samples
   * - ``writes``
     - 1
     - 1 on every sample
   * - ``chain_ps``
     - 612.6
     - 590.3 to 614.7
   * - ``width_ps``
     - 377.1
     - 366.7 to 412.4
   * - ``pb_low_ps``
     - 386.0
     - 377.2 to 422.7
   * - ``clk_slew_ps``
     - 483.9
     - 500.0
   * - ``close_ps``
     - 1719.2
     - 1268.2 to 1304.8

The block's options gave ``clkedge`` a ``width_ps`` of 378.0, 0.9 ps from signoff's.

``python -m numberbank.rf.clkedge --clock ramp`` wrote word 0 at every crossing of the supply and temperature ranges with tt, ss and ff transistors, with an 80 ps and a 0.5 ns CLK edge and CLK high for 1.5 ns (runs of 2026-12-21 on this layout). The table gives the time that P of word 0 is above 50 % of VDD in the write of 0x00. The pulse is narrowest at ff, 1.32 V and -40 °C, where the pulse estimate's least delay is also the shortest, and the estimate puts the least margin at ss, 1.08 V and -40 °C (Schematic estimates).

.. list-table::
   :header-rows: 1
   :widths: 20 16 20 22 22

   * - transistors
     - VDD (V)
     - temperature (°C)
     - P high, 80 ps CLK edge (ps)
     - P high, 0.5 ns CLK edge (ps)
   * - tt
     - 1.08
     - -40
     - 348.0
     - 313.4
   * - tt
     - 1.08
     - 125
     - 517.7
     - 513.8
   * - tt
     - 1.32
     - -40
     - 271.4
     - 250.0
   * - tt
     - 1.32
     - 125
     - 408.8
     - 416.4
   * - ss
     - 1.08
     - -40
     - 415.5
     - 386.3
   * - ss
     - 1.08
     - 125
     - 608.1
     - 601.8
   * - ss
     - 1.32
     - -40
     - 317.7
     - 303.0
   * - ss
     - 1.32
     - 125
     - 469.3
     - 482.1
   * - ff
     - 1.08
     - -40
     - 295.7
     - 258.0
   * - ff
     - 1.08
     - 125
     - 446.7
     - 439.1
   * - ff
     - 1.32
     - -40
     - 236.6
     - 208.5
   * - ff
     - 1.32
     - 125
     - 362.4
     - 359.0

Simulation cost
---------------

The CPU time of each run is the process's (user and system, from ``getrusage``). ngspice's own account (``rusage all``) gives wall-clock times only, so the run's CPU time is split in the proportion of its transient analysis time to its total elapsed time. The rest (reading the netlist, expanding it and the operating point) is the run's fixed cost. ``test_ngspices_analysis_time_is_wall_clock_time`` shows the wall-clock nature: a run that shares its core with a busy loop reports about twice its CPU time as transient time.

.. list-table:: ``make cost`` and its ``--tight`` runs of 2026-12-21 on this layout
   :header-rows: 1
   :widths: 34 8 12 16 12 12

   * - run
     - corner
     - simulated
     - transient per ns
     - fixed
     - CPU in all
   * - sequence, block options
     - ss
     - 20 ns
     - 6.82 s
     - 32.4 s
     - 168.8 s
   * -
     - tt
     - 20 ns
     - 7.10 s
     - 30.8 s
     - 172.8 s
   * - sequence, signoff's options
     - ss
     - 20 ns
     - 16.52 s
     - 39.6 s
     - 370.0 s
   * -
     - tt
     - 20 ns
     - 17.30 s
     - 45.2 s
     - 391.3 s
   * - slowest read slot, signoff's options
     - ss
     - 3.2 ns
     -
     -
     - 88.1 s
   * -
     - tt
     - 3.2 ns
     -
     -
     - 96.8 s

These runs shared the 8-core machine with ``signoff run signoff/rf16x8.toml`` and other simulations. On the layout of 2026-12-20, ``make cost`` took 2.93 and 3.15 CPU-s per ns at ss and tt with the block's options (15.1 and 16.1 s fixed) on the otherwise idle machine, so the rate of one deck varies by up to 2.9 times with what shares the machine. The highest rates measured are the committed ones of the simulation budget (Benches, Simulation budget). Side by side, signoff's options took 2.4 times the block's CPU time per ns at both corners, and the delays and window energies of the two option sets agree within 1 ps and 0.22 %.

For the first block, two sets of runs were made on 2026-12-20, with the transient taken as ngspice's wall-clock account. The first ran ``python -m numberbank.rf.cost --corner <corner>`` and the same with ``--tight`` (the sequence with signoff's options) at tt and ss, four runs side by side on the otherwise idle 8-core machine, where wall-clock and CPU time agree closely.

.. list-table:: first block
   :header-rows: 1
   :widths: 34 8 12 16 12 12

   * - run
     - corner
     - simulated
     - transient per ns
     - fixed
     - CPU in all
   * - sequence, block options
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
   * - sequence, signoff's options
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

Side by side, the block's options took 3.3 times less transient time per ns than signoff's, and the delays and energies of the two full runs agree within 1 ps and 0.2 %. All these rates are lower than the 13.5 to 34.1 CPU-s per ns of the earlier deck, which saved every node of the block; this deck saves only what its measures read. The fixed cost of about 15 CPU-s a run weighs on short runs such as the slot (about a third of its CPU time) and the bisection steps of the ``pulse`` bench.
