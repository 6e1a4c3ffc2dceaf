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

The netlists are written by ``python -m numberbank.rf`` (``--words`` 4, 8 or 16, ``--bits`` any, ``--sites`` of a word row, 128 by default) into ``rf/rf16x8.v``, ``rf/rf16x8.spice`` and ``rf/rf16x8_array.tcl``, which are committed and compared with a fresh run by signoff's ``rebuilt`` item. The SPICE netlist includes the cells' schematics from ``cells/``.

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

The low address bits (``[1:0]``) select the SA lines and the high bits the SB lines. A write predecoder line is a NOR of the true bit where its index has a 0 and the complement where it has a 1. A read predecoder line is a NAND of the true bit where its index has a 1 and the complement where it has a 0, driven onto the line by ``nb_inv_4``. Each RADDR pin drives its ``nb_inv_4`` complement and two NAND inputs (about 13 fF of gates), and each WADDR pin its ``nb_inv_1`` complement and two NOR inputs. The address pins have no buffer, because a buffer would add a stage to the read path.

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

From ``make block``, ``signoff run signoff/rf16x8.toml`` and the ``routed`` item of ``signoff run signoff/nb_cells.toml``, in runs of 2026-12-20 on the layout of the commit that resized the read path. The first routed block (CI run of 2026-12-20 on commit 52b8828) had the same die, 589 instances, 2369 devices and 1837 fF of wiring.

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
     - 658
   * - devices matched by LVS
     - 2353
   * - extracted wiring capacitance
     - 1765 fF
   * - detailed routing violations
     - 0
   * - route and GDS merge
     - 33 s wall, 108 CPU-s, on 8 threads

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

``make cost`` in a run of 2026-12-20 on the block with the resized read path, with the split and the time without a driver taken by bitline direction. Delays are in ps. In every read the slowest bit's bitline rises, so its split runs through RB.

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
     - 1296
     - 1
     - 482
     - 635
     - 178
     - 212 to 411
   * -
     - 0 to 15
     - 1197
     - 5
     - 391
     - 622
     - 184
     - 67 to 265
   * -
     - 15 to 5
     - 1260
     - 1
     - 438
     - 644
     - 178
     - 126 to 321
   * -
     - 5 to 10
     - 1235
     - 2
     - 457
     - 600
     - 178
     - 160 to 355
   * - tt
     - 15 to 0
     - 806
     - 1
     - 310
     - 394
     - 103
     - 130 to 251
   * -
     - 0 to 15
     - 748
     - 5
     - 256
     - 387
     - 106
     - 43 to 164
   * -
     - 15 to 5
     - 786
     - 1
     - 283
     - 401
     - 102
     - 76 to 195
   * -
     - 5 to 10
     - 771
     - 2
     - 295
     - 373
     - 103
     - 99 to 217

The slowest read, 15 to 0, run again alone from ``.ic`` with signoff's options gave its delay of the table within 0.5 ps at both corners, against the specification's 1500 ps. Every read at ss settles within 1400 ps, which leaves 100 ps for the address changes of the ``array`` bench that ``make cost`` does not make. The bitlines float between 43 and 411 ps, and in no read do two words drive one bitline together. The comparison test of 2026-12-20 on the same layout gave 1295.6 ps with the block's options against 1295.8 ps with signoff's, 626.8 fJ against 626.1 fJ for that read window and 263.6 fJ against 263.3 fJ for the first write alone.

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
   * - ss, resized
     - 662.1
     - 295.8
     - 625.9
     - 656.6
     - 612.9
     - 652.0
     - 0.486 uW
   * - ss, first block
     - 701.4
     - 286.2
     - 657.6
     - 653.1
     - 617.1
     - 650.0
     - 0.451 uW
   * - tt, resized
     - 826.1
     - 368.8
     - 775.6
     - 814.4
     - 761.3
     - 811.5
     - 0.324 uW
   * - tt, first block
     - 877.0
     - 356.9
     - 813.3
     - 806.1
     - 762.3
     - 805.6
     - 0.312 uW

The stronger stages left the read energy within 4.8 % below and 1.0 % above the first block's, read by read: the read from 15 to 0 takes 4.6 to 4.8 % less and the others between 0.7 % less and 1.0 % more. The output stage lost two of its three inverters and the bitlines float for a shorter time, while the address complements, line drivers and R inverters are four times wider. The leakage rose by 3.8 to 7.8 %. Write 0, which holds the change of WADDR and DIN to the next write's values, fell by 5.6 to 5.8 % and write 1, which holds the fall of WE, rose by 3.3 to 3.4 %. The write port's circuit is unchanged, while its pins and periphery cells were placed anew. Write 0 and write 1 are not two samples of one write. The ``array`` bench will give the energy per access over its cycles.

The R-to-bitline stage at ss was compared once with a hand calculation (``test_the_r_to_bitline_stage_at_ss_agrees_with_the_hand_calculation``). The test runs the slowest read of the sequence, 15 to 0, alone from ``.ic`` and takes its falling bitline that crosses last, bl5 at 434 ps after R. Its capacitance is 44.3 fF: 25.1 fF of extracted wiring (every capacitor on the net, to the rails and to other nets), 10.3 fF of drain junctions of the 16 read drivers from their extracted areas and perimeters at the kit's zero-bias values, and 8.9 fF of the output inverter's gate at 10 fF/um2. The read driver of ``build/extracted/nb_readdrv_1.spice`` sinks 75.7 uA with Z at VDD and 68.9 uA with Z at VDD/2 (A and R at VDD, ss), 72.3 uA on average. C times VDD/2 over that current gives 331 ps, and the simulated stage is 1.31 times longer, because R is only at 50 % when the stage starts. The test accepts a ratio from 0.75 to 1.75, so the simulated figure halved (0.66) or doubled (2.62) fails it. In the first block the same calculation gave 438 ps for bl1 (47.1 fF, 58.1 uA) against 610 ps simulated.

Array bench
-----------

The ``array`` bench (Benches, Array) ran in the last ``signoff run signoff/rf16x8.toml`` of 2026-12-20 on this layout, at tt and ss side by side, and met ``write_errors`` and ``read_delay`` at both corners. ``python -m numberbank.rf.array --corner ff`` ran the sequence at ff outside signoff on the same day, with read 2 from 15 down to 0. The energies are given under Energy per access, Results.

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
     - 848.8 ps
     - 1364.5 ps
     - 518.1 ps
   * - the same read in its segment, block options
     - 848.6 ps
     - 1362.4 ps
     -
   * - slowest read
     - read 2, word 12 from 11, RDATA[5]
     - read 2, word 12 from 11, RDATA[5]
     - read 1, word 0 from 15
   * - latest close of a written word after its CLK edge
     - 701 ps
     - 1115 ps
     -
   * - least time from that close to the first input movement
     - 232 ps
     - 318 ps
     -

At ss the slowest read slot took 1364.46 ps with the block's options and 1364.51 ps with signoff's, both from ``.ic``, and the window energies of that slot (402.4 and 402.3 fJ) and of the first write of pass 2 (269.7 and 269.5 fJ) agree within 0.06 %. The segment gives the read 2.1 ps faster than the slot, which starts from an operating point instead of the read before it. Read 2 from 15 down to 0 was tried once, and its slowest read at ss took 1285 ps, because it leaves out word 12 after word 11 with the complemented data.

.. list-table:: CPU time of the ``array`` bench's runs, eight ngspice runs sharing the 8 cores at tt and ss and four at ff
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
     - 349.8 s
     - 13.05 s
     - 32.7 s
   * - read 1
     - tt
     - 25.9 ns
     - 298.7 s
     - 10.05 s
     - 38.4 s
   * - pass 2
     - tt
     - 27.3 ns
     - 370.1 s
     - 12.35 s
     - 32.9 s
   * - read 2
     - tt
     - 25.9 ns
     - 254.7 s
     - 8.66 s
     - 30.3 s
   * - read slot, signoff's options
     - tt
     - 1.9 ns
     - 90.4 s
     - 32.07 s
     - 29.5 s
   * - pass 1
     - ss
     - 32.3 ns
     - 339.5 s
     - 9.38 s
     - 36.4 s
   * - read 1
     - ss
     - 25.9 ns
     - 242.4 s
     - 8.13 s
     - 32.0 s
   * - pass 2
     - ss
     - 36.3 ns
     - 357.1 s
     - 8.99 s
     - 30.6 s
   * - read 2
     - ss
     - 25.9 ns
     - 242.1 s
     - 8.06 s
     - 33.4 s
   * - read slot, signoff's options
     - ss
     - 1.9 ns
     - 90.0 s
     - 32.02 s
     - 29.2 s
   * - read slot, block options
     - ss
     - 1.9 ns
     - 45.8 s
     - 8.98 s
     - 28.8 s
   * - first write, block options
     - ss
     - 2.3 ns
     - 48.5 s
     - 7.34 s
     - 31.6 s
   * - first write, signoff's options
     - ss
     - 2.3 ns
     - 101.2 s
     - 29.80 s
     - 32.6 s
   * - pass 1
     - ff
     - 24.3 ns
     - 335.0 s
     - 12.44 s
     - 32.6 s
   * - read 1
     - ff
     - 25.9 ns
     - 252.2 s
     - 8.73 s
     - 26.2 s
   * - pass 2
     - ff
     - 27.3 ns
     - 341.7 s
     - 11.49 s
     - 28.1 s
   * - read 2
     - ff
     - 25.9 ns
     - 255.4 s
     - 8.76 s
     - 28.6 s
   * - read slot, signoff's options
     - ff
     - 1.9 ns
     - 71.0 s
     - 24.13 s
     - 25.2 s

Write segments cost more per ns than read segments, and ff more than tt. An earlier signoff run of the same day took 9.63 CPU-s per ns in pass 1 at tt and 6.97 at ss, so the rate of one deck moves by a third with what shares the machine. The simulation budget commits the highest rates (Benches, Simulation budget).

Simulation cost
---------------

The CPU time of each run is the process's (user and system, from ``getrusage``). ngspice's own account (``rusage all``) gives wall-clock times only, so the run's CPU time is split in the proportion of its transient analysis time to its total elapsed time. The rest (reading the netlist, expanding it and the operating point) is the run's fixed cost. ``test_ngspices_analysis_time_is_wall_clock_time`` shows the wall-clock nature: a run that shares its core with a busy loop reports about twice its CPU time as transient time.

.. list-table:: ``make cost`` and its ``--tight`` runs of 2026-12-20 on the resized block, measured by bitline direction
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
     - 8.45 s
     - 32.2 s
     - 201.1 s
   * -
     - tt
     - 20 ns
     - 8.62 s
     - 34.3 s
     - 206.7 s
   * - sequence, signoff's options
     - ss
     - 20 ns
     - 23.04 s
     - 31.9 s
     - 492.7 s
   * -
     - tt
     - 20 ns
     - 26.23 s
     - 33.4 s
     - 557.9 s
   * - slowest read slot, signoff's options
     - ss
     - 3.2 ns
     -
     -
     - 105.0 s
   * -
     - tt
     - 3.2 ns
     -
     -
     - 104.5 s

These runs shared the 8-core machine with other simulations and a route (a load average of about 4), and the ``--tight`` runs with the test suite. The same layout in ``make cost`` of an earlier session took 2.93 and 3.15 CPU-s per ns at ss and tt with the block's options (15.1 and 16.1 s fixed) on the otherwise idle machine, and 3.28 and 3.68 in its CI run, so the rate of one deck varies by up to 2.9 times with what shares the machine. The highest of these rates are the committed ones of the simulation budget (Benches, Simulation budget). Side by side, signoff's options took 2.7 times (ss) and 3.0 times (tt) the block's CPU time per ns, and the delays and window energies of the two option sets agree within 0.4 ps and 0.2 %.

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
