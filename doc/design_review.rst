Design review
=============

The plan of the library and the register file had two reviews before any bench was written, the bench definitions and the row template as built (Benches, Row template) had a third, the routed register file a fourth, and the resized read path a fifth. Each table gives the failing case, its severity, the fix taken into the plan and the test or run that keeps the fix in place. A test or run marked (not built yet) does not exist in the repository yet.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - no.
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - The planned benches of 128 accesses on both arrays at three corners need about 11 CPU-hours, at about 14 s of one ngspice thread per simulated ns of rf16x8 at ss.
     - serious
     - One array transient per corner serves correctness, read delay and energy. Benches run only at the corners where their risk lies, and the kit array only at tt. rf16x8 is signed off as kind analog, with a count budget of 350 ns (rf16x8) and 50 ns (``rf16x8_kit``) of simulated time per landing. CI aims at 40 minutes and 120 CPU-minutes on 8 cores. The sequence and the budget are revised in the benches page after item 2 of the second review.
     - A test that sums the simulated time of every bench and fails over the budget (not built yet). ``.ci/run``, which prints the wall and CPU time of every stage. A run of ``.ci/run`` on a clean clone under ``taskset -c 0,1``, made by hand for the first cells (204 s wall, 381 s CPU); it is not part of CI.
   * - 2
     - A drive-1 NAND3 and inverter give P a 301 ps rise and PB a 499 ps fall at ss on 8 latches and 38 um of wire, against the 150 ps limit, and PB was not measured at all.
     - serious
     - ``nb_wordgate_4``, a small NAND3 followed by inverter stages that drive P and PB. ``slew_ps`` is the worse of P and PB.
     - ``pulse`` bench at ss, printing both slews (not built yet)
   * - 3
     - With drive-1 decode gates, RADDR to RDATA takes 1569 to 1617 ps at ss before parasitics, over the 1500 ps limit.
     - serious
     - Decode gates ``nb_nand2_2`` and ``nb_nor2_2`` (about 1.3 ns in the same stand-in).
     - ``array`` bench, ``read_ps`` at ss on the extracted block (not built yet)
   * - 4
     - signoff's logic check reads an output 0.9 of a step of at least 0.3 ns after the input changes, so a pulse of 0.1 to 0.3 ns always reads 0 and no Liberty function describes the pulse generator.
     - serious
     - CLKDB and DLY are pins, joined in the block, so PCLK = CLK & EN & DLY and CLKDB = !CLK are static functions that signoff judges. The pulse itself is judged by the benches.
     - ``signoff run signoff/nb_cells.toml --only logic`` on ``nb_pulsegen_1``, part of every run of ``signoff/nb_cells.toml``
   * - 5
     - A WE that falls after 0.8 of the pulse still writes, so a hold measured as a true hold is shorter than the pulse and ``hold_covers_pulse`` fails on a correct circuit. Subtracting the pulse width also ignored the insertion delay, with P closing about 950 ps after CLK at tt in a kit-cell stand-in.
     - serious
     - The Liberty hold holds the inputs until the write pulse has closed at every latch. The ``hold`` bench simulates its own pulse and takes the Liberty hold less the close time plus the shortest pin delay, at both ends of the CLK slew table.
     - ``hold`` bench, and a test in which a Liberty hold 10 ps short of the pulse close fails the bench (both not built yet)
   * - 6
     - The energy ratios need the kit array's figures, which a clean CI run did not have yet and which could be read stale without notice.
     - serious
     - CI signs off ``rf16x8_kit`` before rf16x8. The ``array`` bench reads the kit figures from that run's ``report.json`` and fails if it is missing or older than the kit array's GDS.
     - A test with the kit report deleted and one with it older than the GDS, both failing (not built yet)
   * - 7
     - One C²MOS stage passes data with P and PB both high (D = 1 pulls its node low) or both low (D = 0 pulls it high), so skew between P and PB widens the write window. A stand-in latch went from 0 to 1.20 V with P = PB = 1.
     - moderate
     - The plan's claim of immunity was corrected. The latch is characterised with ``legal = "P ^ PB"`` and the read driver with ``legal = "R ^ RB"``, and the write window is measured on the extracted array.
     - ``signoff run signoff/nb_cells.toml --only logic`` on ``nb_bitlatch_1`` with ``legal = "P ^ PB"``. DIN moved between PB's rise and P's fall on the extracted array at ss (not built yet).
   * - 8
     - On IHP SG13G2 the corner keys res and cap select only the resistor and MIM models, and Magic extracts each layout once, so the ss and ff corners had no worst or best wiring although the plan implied it.
     - moderate
     - The corners table states one typical extraction at every corner, and the res and cap keys were removed.
     - Comparison of the tt and ss run folders of one bench (not built yet)
   * - 9
     - In a stand-in with a 352 ps pulse, a 300 ps low phase of CLK gave no pulse and a 300 ps high phase gave a runt that never reached P's midpoint.
     - moderate
     - The register file's Liberty has a minimum high and low time of CLK, taken from the chain delay, and the ``array`` sequence holds one cycle at each minimum.
     - ``array`` bench at tt and ss (not built yet)
   * - 10
     - ``sg13g2_ebufn_2`` does not invert, so the kit array with the same output stage would read the inverse of every bit.
     - moderate
     - The kit array's output stage is a kit buffer.
     - ``array`` bench on ``rf16x8_kit`` (not built yet)
   * - 11
     - The far-latch pulse collapses over a narrow range of chain delay (166 ps wide with a 370 ps chain, a 0.66 V runt with 344 ps, none with three minimum inverters of 123 to 138 ps), and a margin on pulse width hides this cliff.
     - moderate
     - The margin is the chain delay over the least chain delay that still writes, found by driving DLY from an ideal delayed clock. The chain uses long-channel devices.
     - ``pulse`` bench, ``margin`` at ss and ff (not built yet)
   * - 12
     - The installed platform's track file puts Metal1 at 0.48 um and Metal2 at 0.42 um, so the 0.48 um site meets a Metal2 track only every 3.36 um, and the rails leave only 5 signal tracks under M1.e.
     - moderate
     - The project's own tracks, with Metal2 and Metal4 at 0.48 um on site centres, and 5 signal tracks stated in the row template.
     - The layout generator, which refuses a signal pin without a via1 access point on a site centre and a signal track. ``tests/test_tech.py``, which checks the signal tracks' space to the rails and the access rule. ``tests/test_flow.py``, which fails on a pin without an access point or an off-grid warning in the detailed router's log of rf16x8.
   * - 13
     - The plan gave the Liberty power units as mW and nW, whereas the kit declares leakage in 1pW.
     - moderate
     - Liberty headers copy the kit's units exactly (ns, pF, V, uA, kohm and 1pW).
     - A test comparing the Liberty header units with the kit's

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 24 8 24 18

   * - no.
     - failing case
     - holds for the plan
     - severity
     - fix adopted
     - test or run
   * - 1
     - PB rises one inverter after P falls, so a latch that the hold bench counts as closed by P alone still conducts through its input PMOS pair, and a falling DIN that meets the Liberty hold flips a stored 1.
     - Yes. The hold bench and the Liberty hold look at P alone, the plan's ``nb_wordgate_4`` reaches P and PB through different numbers of inverters, and in ``nb_bitlatch_1`` PB gates both the input PMOS pair and the feedback NMOS, so the written node is pulled high with nothing to oppose it.
     - serious
     - As suggested. A latch counts as closed at the later of P below 10 % and PB above 90 % of VDD at that latch, in the ``hold`` bench and in the Liberty hold measurement.
     - ``hold`` bench and the Liberty hold measurement (not built yet). A test in which a Liberty hold that covers P's close but not PB's fails the ``hold`` bench (not built yet).
   * - 2
     - Each word is read only one cycle after it is written, so an array that keeps only two words (decoders that use only address bit 0) reads back without errors when the addresses run in order.
     - Yes. Every read of the plan's sequence addresses the word written one cycle earlier, which no later write has touched yet, so damage to a word written two or more cycles earlier is never read.
     - serious
     - As suggested, with one change. After each pass of 16 writes all 16 words are read before any is overwritten, with different data at every address, and these reads count in the budget. The second pass writes the addresses in the reverse order of the first. Case for the change: with both passes in ascending order, a WADDR change from 3 to 4 that passes through 7 while the pulse is open writes word 4's data into word 7, and word 7's own write three cycles later hides it before the reads. In a descending pass word 7 has already been written, so the reads find it.
     - ``array`` bench on rf16x8 at tt and ss and on ``rf16x8_kit`` at tt, and the budget test (not built yet)
   * - 3
     - Every cycle writes and reads from one supply, so a split by half cycle counts the delay chain's falling-edge energy as read energy and can turn a failing read ratio (1.10) into a passing one (0.83).
     - Yes. Every cycle of the plan's sequence both writes and reads, and the plan gives no rule for dividing the supply energy between the two.
     - serious
     - As suggested, with one change. Write energy is measured over whole CLK cycles with RADDR steady, and read energy with CLK, WADDR and DIN steady, in both arrays, each from its own cycles. The write that RADDR shows is left out of the write energy. Case for the change: with RADDR steady on a word that the measured pass writes, that write drives the bitlines and RDATA, and a read's energy enters the write figure. The first review estimated rf16x8's read energy at about 0.55 of the kit array's, so the kit figure would gain more and flatter the write ratio.
     - ``array`` bench at tt on both arrays (not built yet)
   * - 4
     - WADDR setup is undefined, so a setup accepted because the new word is written can leave the old word's gate open for the first part of the pulse, and a user who meets it overwrites the old word.
     - Yes. The plan defines only the hold of DIN, WADDR and WE, no bench applies an input at its Liberty setup, and the ``hold`` bench looks only after the edge, so an address that arrives during the pulse is never tried.
     - serious
     - As suggested. WADDR and WE setup are defined as the select lines SA and SB and the enable EN settled before the pulse can open any word gate. The ``array`` bench applies DIN, WADDR and WE at their Liberty setup, and its read phases check every word, the previously addressed one included.
     - ``array`` bench with the inputs at their Liberty setup, and the Liberty setup measurement (not built yet)

Review of this change
---------------------

This review read the three limit files, the plan, ``benches.rst`` and ``row_template.rst``, and it simulated nothing, so its figures are estimates from those documents and from the first review's rates.

.. list-table::
   :header-rows: 1
   :widths: 4 22 24 8 24 18

   * - no.
     - failing case
     - holds for the plan
     - severity
     - fix adopted
     - test or run
   * - 1
     - An intermediate write address that carries the new high bits with the old low bits is never read back. In pass 1 the change from 3 to 4 passes through 7 when SB1 rises before SA3 falls, and pass 1 rewrites word 7 three cycles later. Under the same skew the change from 4 to 3 in pass 2 passes through 0, which pass 2 rewrites last. A Liberty WADDR setup that lets the pulse open before the select lines settle therefore passes the ``array`` bench.
     - Yes. In an ascending or a descending pass the word with the new high bits and the old low bits has not been written yet, so the reverse order of pass 2 finds only the skew that pass 1 finds already. The ``array`` bench is the only check of the setup, because no figure compares the Liberty setup with simulation as ``hold_covers_pulse`` does for the hold.
     - serious
     - proposed: the ``array`` bench also fails when the P line of any word other than the addressed one rises above 10 % of VDD in a write cycle, which finds an open intermediate word in any order. Pass 2 runs in descending bit-reversed order (15, 7, 11, 3, 13, 5, 9, 1, 14, 6, 10, 2, 12, 4, 8, 0), in which such a word has been written before, and word 0 stays last.
     - ``array`` bench on both arrays, and a test that lists for every write of both passes the intermediate words of each bit order and fails unless each order has one that is read before it is rewritten (not built yet)
   * - 2
     - Pass 1 writes over the DC operating point, for which the documents set no latch state. A latch that the solver leaves at its metastable point conducts through its storage inverter and feedback stage, and that current is part of the leakage subtracted from every energy figure. At the order of 10 uA in each of 128 latches this is about 2 pJ per 1.5 ns cycle at tt, of the order of the write energy itself. Because pass 1 starts from that state, every latch is flipped from a stored complement only once, by pass 2.
     - Yes. ``benches.rst`` takes leakage at the operating point before the first edge and gives the ``array`` bench no initial condition in either array, unlike the ``pulse`` bench.
     - serious
     - proposed: both arrays start from an initial condition that sets the storage node of every latch to the complement of D(a), and leakage is taken at that operating point. Pass 1 then flips every latch one way and pass 2 the other.
     - ``array`` bench on both arrays, with a test that fails when any storage node at the operating point lies between 10 % and 90 % of VDD (not built yet)
   * - 3
     - The CLK minimum low time ends at CLKDB rising through 50 % of VDD. At that low time the next rising CLK meets DLY at mid-rail, so PCLK rises late by part of the long-channel chain's slow edge, and the pulse is narrower than the one that ``margin`` judges. The only check is the pair of minimum-phase cycles in pass 1 at tt and ss, at words that the documents do not name, so the far latch may never be written at a minimum phase, and it is never written so at ff, where the pulse is narrowest.
     - Yes. ``benches.rst`` defines both minimum times at 50 %, places them only in pass 1 of the ``array`` bench and gives the ``pulse`` bench no minimum phase.
     - moderate
     - proposed: the minimum low time ends at CLKDB above 90 % of VDD. In the ``pulse`` bench the first chain write has the minimum high time and the second follows the minimum low time at all three corners, so ``writes`` covers both on the far latch at no extra simulated time. The minimum-phase cycles of pass 1 write the far word.
     - ``pulse`` bench at tt, ss and ff, and ``array`` bench at tt and ss (not built yet)
   * - 4
     - Setup and hold are measured only at the two ends of the CLK slew axis, at an input transition that the documents do not give. The series PMOS pair of the predecoder's ``nb_nor2_2`` puts its switching threshold below VDD/2, so with a slow rising WADDR bit it starts to pull a select line down before the pin reaches 50 %. The pin delay that the hold subtracts is then shorter than with a fast edge, and a user who meets a hold found with fast edges moves SA or SB while the pulse is still open. The setup, taken to the select lines settled, grows with a slow edge as well.
     - Yes. The write-port timing names the CLK slew as the only index of setup and hold, and the ``hold`` bench does not state the transition of its pin edges.
     - moderate
     - proposed: setup and hold are measured at both ends of the input transition axis of the Liberty table as well as of the CLK slew axis, and the ``hold`` bench drives its pin edges at the largest input transition. The budget must then count the longer edges after the pulse has closed.
     - ``hold`` bench and the Liberty measurement, with a test in which a hold found at the smallest input transition fails the ``hold`` bench (not built yet)
   * - 5
     - ``rf16x8_kit`` has no Liberty and no timing bench, yet it runs rf16x8's waveforms with rf16x8's setup times and the 1.5 ns cycle. If the kit's select lines settle after its own pulse has opened, the change from 12 to 11 in pass 2 opens word 8 when SB2 rises before SA0 falls. Pass 2 rewrites word 8 three cycles later, so read 2 finds nothing, while the extra latch flips enter the kit's ``write_fj`` and lower ``write_ratio``. If the kit's pulse closes after the next input change (the first review's kit-cell stand-in closed P about 950 ps after CLK at tt), the kit fails ``write_errors`` for a cause that no figure names.
     - Yes. ``benches.rst`` applies the same waveforms to the kit array and measures none of its timing.
     - moderate
     - proposed: the P check of case 1 also runs on the GATE nets of the kit array. The kit run reports, from the same transient, whether its select and enable lines settle before its PCLK rises and whether its pulse closes before the next input change, and it fails when either does not hold.
     - ``array`` bench on ``rf16x8_kit`` at tt, with a test in which a kit netlist with a slowed predecoder fails it (not built yet)
   * - 6
     - The RADDR change from 15 at the end of read 1 to 0 for pass 2 has no stated time. If it is made with the inputs of the first write of pass 2, one setup before the first edge, the read of word 0 switches the bitlines and RDATA inside the first measured write cycle. One read then enters ``write_fj`` in both arrays, and because rf16x8's read is expected to cost less than the kit array's, it lowers ``write_ratio`` in the way of case 3 of the second review.
     - Yes. The phase table gives RADDR 0 to 15 in read 1 and 0 in pass 2 without the time of the change, and ``read_fj`` ends the last slot of read 1 at that change.
     - minor
     - proposed: read 1 runs from 15 down to 0, so RADDR already rests at 0 when pass 2 begins. Read 2 keeps its ascending order.
     - ``array`` bench at tt on both arrays, with a test of the stimulus that RADDR is steady from the end of read 1 to the end of pass 2 (not built yet)
   * - 7
     - The rf16x8 sum of 345.6 ns leaves 4.4 ns, but every transient also runs from time zero to its first edge, at least one setup. The plan runs at least 26 transients on rf16x8 (two ``array``, fifteen ``pulse`` from one chain run and four bisection steps at three corners, three ``hold``, three Liberty and three fault runs), and at 0.2 ns each the lead-in takes 5.2 ns. The slack of 0.55 ns at tt rests on the stand-in's close of P alone, which the new close at PB above 90 % lengthens, and the 2.5 ns cycle at ss rests on no estimate at ss.
     - Yes. The budget test sums whole cycles and read slots only, and the fault run is counted at three corners although ``short_pulse_chain`` must fail only at ss.
     - moderate
     - proposed: the fault run runs at ss only, which saves 6 ns and removes the risk of 24 ns from a one-inverter chain that still writes at tt or ff. The budget test counts each transient's lead-in.
     - The budget test (not built yet)
   * - 8
     - The kit array's budget of 50 ns is not met, because its sequence takes 102.2 ns, and the documents propose raising the budget to 105 ns instead. The 1.6 ns read slot that makes 32 reads exceed 50 ns comes from ``read_delay``, which has no row for ``rf16x8_kit``, whose only specification is ``write_errors`` at tt.
     - Yes. ``benches.rst`` states that the sequence cannot fit and proposes 105 ns, which changes a limit of the plan.
     - serious
     - proposed: the kit run starts from an initial condition with word a at D(a) and runs only pass 2 and read 2, 16 cycles of 1.5 ns and 16 slots of 1.6 ns, 49.6 ns in all, leaving 0.4 ns for the lead-in. ``write_fj`` comes from pass 2 and ``read_fj`` from read 2 in both arrays, so both are still measured on the same cycles. The kit's ``idle_fj``, which no specification uses, is dropped.
     - The budget test and the ``array`` bench on ``rf16x8_kit`` at tt (not built yet)
   * - 9
     - Each array transient is one ngspice run on one thread. At the first review's rates (about 14 s per simulated ns of rf16x8 at ss and 21 s of the kit array), the kit transient of 102.2 ns takes about 36 minutes and rf16x8's transient at ss (136.2 ns) about 32 minutes. CI runs them one after the other, because rf16x8's configuration reads the kit run's report, so these two alone take about 68 minutes against the 60-minute limit. At the ss rate all block transients (345.6 ns and 105 ns) take about 117 of the 120 CPU-minutes before any cell is characterised.
     - Yes. ``benches.rst`` counts only simulated time and prices only the kit's further 55 ns in CPU time, and the plan orders the kit configuration before rf16x8's.
     - serious
     - proposed: the array transients of both blocks start together once both extractions exist, and only the ratios wait for the kit run's ``report.json``. Each rf16x8 array transient is split into two runs, pass 1 with read 1, and pass 2 with the idle cycles and read 2 from an initial condition at D(a), which halves the longest run. The budget test also prices each transient at the measured seconds per ns and fails when the longest chain of runs exceeds the CI limit.
     - ``.ci/run`` with its stage times, the budget test, and the CI run under ``taskset -c 0,1`` (not built yet)
   * - 10
     - The generator places the word rows before OpenROAD runs ``tapcell -distance 18``. Eight bit pairs of up to 10 sites (the 17.2 um² goal over 3.36 um) make 38.4 um, so a word row with its decoder end is about 45 um, and the interior taps that ``tapcell`` wants 18 um or 36 um from the row start fall on fixed cells. Without them a PMOS near the middle of the row lies about 22 um from the end taps, beyond the 20 um of LU.a, and the end taps need room that the generator must leave.
     - Yes. ``row_template.rst`` gives ``tapcell`` as the only way taps are placed, and the plan has the generator place the array cells first.
     - moderate
     - Taken another way. ``tapcell`` runs on the empty rows, before any cell is placed, and the flow places each word row after it, every cell at the first free site past any tap (Register file rf16x8, Floorplan and flow). A probe showed that ``tapcell`` drops a tap whose place a fixed cell holds, so the array is never placed first.
     - signoff's ``routed`` item, whose DRC runs the kit's LU.a rule on the routed block (0 errors on 2026-12-20)
   * - 11
     - Every shape of a cell lies inside its boundary and the NWell ends at the VDD edge, so a block with an odd number of rows ends on a VDD edge whose NWell reaches the macro boundary. A kit row placed against rf16x8 with its VSS side toward the macro can then bring NMOS Activ within the 0.31 um of NW.d. The track offsets are counted from the die origin, so a core corner off the multiples of 0.48 um in x and 0.42 um in y moves the Metal2 tracks off the site centres.
     - Partly. ``row_template.rst`` holds between abutting rows, but it leaves the macro's edge rows and the core origin to the flow.
     - minor
     - rf16x8 has 20 rows, so both macro edges are VSS and the NWell stays 1.60 um inside the boundary. The flow puts the core corner at (0.72, 0.84) um and the Metal2 and Metal4 tracks at offset 0 from the die origin, so they lie on the site centres and on a parent's 0.48 um tracks (fourth review, no. 5).
     - ``tests/test_flow.py`` checks the row count, the edge rows and the track origin of the routed DEF; DRC of a test placement of rf16x8 between kit rows of both orientations (not built yet)

Review of the routed register file
----------------------------------

This review read the plan, the first review, the limit files, the issue that builds the block and a description of the generator and flow as first built, and kit files (the tech LEF, the slow Liberty, the layer map, the DRC decks, the LibreLane configuration and track file). It read none of the project's code and simulated nothing. Its cell widths were assumed (a 10-site bit pair), so its column offsets in no. 2 are larger than the built ones.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - no.
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - The read path at ss is estimated at 1574 ps with dense wires against the 1500 ps row, with eight stages from RADDR to RDATA. The R inverter and the bitline restore inverter each cost about 70 to 120 ps.
     - serious
     - Not changed in this block. The ``array`` bench measures ``read_ps`` on the extracted block. If it misses, the inversion moves into the write data path (DIN through an inverter and ``nb_buf_4``, the latches holding !DIN, and ``nb_buf_4`` alone after the bitline), which is a change of the plan's circuit and needs its own review. A first figure on the extracted block comes from ``make cost`` (Register file rf16x8, Simulation cost). Changed later: the first block read in 2030 ps at ss in ``make cost``, and the resized read path (Register file rf16x8, Read path) reads in 1296 ps.
     - ``array`` bench ``read_ps`` at ss (not built yet)
   * - 2
     - Taps at alternate positions shift the bit columns of neighbouring rows, which lengthens the bitlines and data lines.
     - moderate
     - Kept for now. The built offsets are 0.96 um to 2.88 um between the rows of one column. Reserving the union of all rows' tap positions in every word row aligns the columns, and the word row then needs 132 sites. The flow's die is CORE_SITES × 0.48 um + 2 × 0.72 um wide and 20 × 3.36 um + 2 × 0.84 um high (``flow/rf.tcl``), so 132 sites give 64.80 um by 68.88 um (4463.4 um2), which is under the 4,500 um2 goal. Only 134 sites or more exceed it (4529.5 um2). Whether the columns are aligned is decided with the read path. Changed later with the resized read path: the generator places the word rows' taps, at both ends and once between the third and fourth bit pair, and the columns align.
     - ``tests/test_flow.py``, ``test_bit_columns_align_from_row_to_row``; ``array`` bench ``read_ps`` at ss on the extracted block (not built yet)
   * - 3
     - The supply pins were vertical Metal5 stripes 9.6 um apart. A parent grid on the kit's pattern lands vertical TopMetal1 straps on Metal5 and runs parallel to them, so no placement of the macro joins both nets.
     - moderate
     - Changed. Metal4 stripes (1.2 um, 19.2 um pitch) cross the Metal1 rails, and horizontal Metal5 straps (1.2 um, 16.8 um pitch) cross the Metal4 stripes and are the macro's supply pins, so any vertical strap of a parent crosses them. Metal5 keeps its direction of the tech LEF.
     - ``tests/test_flow.py``, supply pins on Metal5 wider than tall; signoff's ``lef`` and ``lvs`` on rf16x8
   * - 4
     - The generator takes any bit count, but a word row of 11 bits needs more than the flow's 128 sites.
     - minor
     - The flow stops with "row N is full" and names CORE_SITES, which a wider block sets. The longest row of rf16x8 takes 125 of its 128 sites. Changed later with the resized read path: the generator places each word row and fails one that does not fit in ``--sites``, and the flow stops unless CORE_SITES equals the array script's sites.
     - ``tests/test_rf_generator.py``, ``test_a_word_row_that_does_not_fit_fails``; ``tests/test_flow.py``, ``test_a_core_narrower_than_the_array_script_fails``
   * - 5
     - Signal pins lay at 0.24 um plus multiples of 0.48 um from the macro origin, half a pitch off a parent's Metal2 tracks at offset 0.
     - minor
     - Changed. The core corner moved to x = 0.72 um and the vertical tracks to offset 0, so pins sit on multiples of 0.48 um. The die became 62.88 um by 68.88 um (4331.2 um2).
     - ``tests/test_flow.py``, every signal pin centre on the 0.48 um grid
   * - 6
     - The build departs from the plan: the address pins have no ``nb_buf_4``, the supply stripes were vertical on Metal5, and nothing keeps periphery cells out of the free sites at the right end of the word rows.
     - minor
     - The stripes follow no. 3. The unbuffered address is kept for the read path and stated in Register file rf16x8, Circuit. The free sites stay open to the placer, which put three bitline restore inverters there, beside their columns. With the resized read path the free sites lie between the last bit pair and the end tap.
     - none needed
   * - 7
     - DRC of the routed block covers LU.a only if the kit's extra rules run.
     - minor
     - signoff's ``routed`` DRC runs the kit's maximal deck, whose log reports LU.a with 0 errors for the routed block.
     - signoff ``routed``
   * - 8
     - If two cell GDS files held sub-cells of one name, reading them into one layout would merge them, and a master with no GDS would become an empty cell.
     - minor
     - ``flow/merge.py`` fails unless every file holds exactly one cell named as the file and no name comes from two files, and fails on a placed master with no GDS.
     - ``tests/test_flow.py``, a merge without ``nb_tie_1``'s GDS fails

Review of the resized read path
-------------------------------

One reviewer saw the specification, the work item and the plan, with a description of the changed read path and its ``make cost`` figures (then 1360 ps at ss, with a driver of 0.92 um PMOS and 0.72 um NMOS), and read the kit's files. It ran small ngspice stand-ins of the read path with guessed cell sizes and plain wire capacitors, and worked the row fit and the tap distances by hand. It did not read the project's files or run its benches.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - no.
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - The locked row ``row_height_fill_2`` judges ``nb_fill_2``, which left the library, and every locked row names one of the first twelve cells, so no cell can leave without failing a locked row.
     - serious
     - Kept, as the plan's Cells section asks. The row stands open in ``signoff/pending`` as a disagreement between the plan and the lock, which only the lock's owner can settle. The candidates of the what-if runs that need no four-times inverter (a wider driver NMOS, a wider NAND) each gave 1840 ps or more at ss.
     - ``signoff run signoff/nb_cells.toml``, in which ``row_height_fill_2`` fails and stands open
   * - 2
     - The map sends ``nb_readdrv_1`` to ``sg13g2_ebufn_2``, a buffer, while ``sg13g2_einvn_2`` has the driver's function. The buffer's input and enable inverters and the inverted storage's extra stage on the data lines are paid by the kit array alone, which favours the library in both energy ratios.
     - serious
     - Stands. The specification's energy rows and the plan compare with an array of ``sg13g2_dlhq_1`` and ``sg13g2_ebufn_2``, the users' reference. The kit array's report must give the energy of its extra data-line stage apart, so that a study can take it out.
     - ``array`` bench on ``rf16x8_kit`` with the energy of the extra stage (not built yet)
   * - 3
     - Copied cell for cell, the kit array would drive nets that its cells never use: R, since ``sg13g2_ebufn_2`` is enabled by TE_B alone, and the word gate's PB chain, since ``sg13g2_dlhq_1`` has no PB. About 25 fJ per read would fall on the kit side.
     - moderate
     - Changed in part. The map's word gate is ``sg13g2_nand3_1`` and ``sg13g2_inv_4`` to P alone. The kit array must leave out the R inverters, whose net has no kit sink.
     - ``test_every_instance_has_a_kit_cell``; the kit array's netlist test (not built yet)
   * - 4
     - A rising bitline is enabled by RB through the PMOS stack, not by R, so the stage split misstates the slowest reads, which all end on rising bitlines. The wider NMOS and the four-times output gate load the bitline, and the R inverter loads RB.
     - moderate
     - Changed. The driver now has 0.97 um PMOS (the whole strip) and 0.68 um NMOS, and the slowest read at ss fell from 1360 ps to 1296 ps. The results state that RB to R and R to the bitline together are the RB-to-bitline time of a rising bitline. The split is still taken from R for every bit.
     - ``make cost`` at ss (Register file rf16x8, Reads and energy on the extracted block)
   * - 5
     - Each RADDR pin now loads an ``nb_inv_4`` and two NAND2 inputs, about 80 % more than before, which the 80 ps ideal input ramps of ``make cost`` hide.
     - moderate
     - Kept. The register file's Liberty will give the pin capacitance, and a read with RADDR driven through a kit cell shows the cost of a real driver.
     - Read 15 to 0 at ss with RADDR driven through a kit buffer (not built yet); register file Liberty (not built yet)
   * - 6
     - The pins moved, which shortens the WADDR paths and so the hold, and the driver's wider A devices load Q, which the write pulse must charge. Neither the pulse nor the hold bench has run on the changed block.
     - moderate
     - The writes of ``make cost`` pass their storage checks at tt and ss. The pulse and hold benches will measure both.
     - ``pulse`` and ``hold`` benches at tt, ss and ff (not built yet)
   * - 7
     - The row-fit tests at 2, 8 and 9 sites wider than the first block's decoder end do not bracket the changed row, which has five free sites.
     - minor
     - Changed. The changed row is also tested 5 and 6 sites wider.
     - ``test_the_changed_decoder_end_may_grow_by_five_sites``
   * - 8
     - The first block's slowest read is 2026 ps here and 2023 ps in the work item.
     - minor
     - The work item's figure came from an earlier run of the first block. This page's 2026 ps is the ``make cost`` sequence with the block's options and 2030 ps its re-run with signoff's, and the options comparison on that read gave 2029.4 ps against 2029.8 ps.
     - ``test_block_options_agree_with_signoffs_on_the_slowest_read_and_a_write``

The reviewer also worked through these cases and found them sound: address changes in which bits fall are the slowest, because the complement adds a stage, and both 15 to 0 and 5 to 10 are in ``make cost``; a NAND whose two inputs switch together is 9 to 18 ps slower than one with a single input switching; with rising address bits the old word lets go 11 to 37 ps before the new one drives, so no two words fight; the bitlines droop by less than 1 mV while they float; the row's cells end at site 121 with taps 30.72 um and 29.76 um apart and every P+ Activ in NWell within about 14.9 um of an NWell tie; the output polarity holds in both arrays; and the map covers every cell that the generator uses.
