Design review
=============

The plan of the library and the register file, and the parts built from it, had the reviews below. Each table gives the failing case, its severity, the fix taken into the plan and the test or run that keeps the fix in place. A test or run marked (not built yet) does not exist in the repository yet, and its finding stands in ``signoff/pending`` under the review's key and the finding's number.

.. list-table::
   :header-rows: 1
   :widths: 52 48

   * - review
     - key in ``signoff/pending``
   * - First review of the plan
     - ``numberbank:review1``
   * - Second review of the plan
     - ``numberbank:review2``
   * - Review of the bench definitions and row template
     - ``numberbank:review3``
   * - Review of the routed register file
     - ``numberbank:review4``
   * - Review of the bench and budget changes
     - ``numberbank:review8``
   * - Review of the read path and block options in the plan
     - ``numberbank:review6``
   * - Review of the resized read path
     - ``numberbank:review5``
   * - Review of the plan for wider words and a second read port
     - ``numberbank:review7``
   * - Review of the array bench and budget
     - ``numberbank:review9``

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
     - ``tests/test_budget.py``, which counts every block transient of a landing and fails over the budget. ``.ci/run``, which prints the wall and CPU time of every stage. A run of ``.ci/run`` on a clean clone under ``taskset -c 0,1``, made by hand for the first cells (204 s wall, 381 s CPU); it is not part of CI.
   * - 2
     - A drive-1 NAND3 and inverter give P a 301 ps rise and PB a 499 ps fall at ss on 8 latches and 38 um of wire, against the 150 ps limit, and PB was not measured at all.
     - serious
     - ``nb_wordgate_4``, a small NAND3 followed by inverter stages that drive P and PB. ``slew_ps`` is the worse of P and PB.
     - ``pulse`` bench at ss, printing both slews (not built yet)
   * - 3
     - With drive-1 decode gates, RADDR to RDATA takes 1569 to 1617 ps at ss before parasitics, over the 1500 ps limit.
     - serious
     - Decode gates ``nb_nand2_2`` and ``nb_nor2_2`` (about 1.3 ns in the same stand-in).
     - ``array`` bench, ``read_ps`` at ss on the extracted block (Register file rf16x8, Array bench)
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
     - ``array`` bench at tt and ss, whose cycles at the minimum phases wait for the register file's Liberty (not built yet)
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
     - ``array`` bench on rf16x8 at tt and ss, and ``tests/test_budget.py``; the ``array`` bench on ``rf16x8_kit`` at tt (not built yet)
   * - 3
     - Every cycle writes and reads from one supply, so a split by half cycle counts the delay chain's falling-edge energy as read energy and can turn a failing read ratio (1.10) into a passing one (0.83).
     - Yes. Every cycle of the plan's sequence both writes and reads, and the plan gives no rule for dividing the supply energy between the two.
     - serious
     - As suggested, with one change. Write energy is measured over whole CLK cycles with RADDR steady, and read energy with CLK, WADDR and DIN steady, in both arrays, each from its own cycles. The write that RADDR shows is left out of the write energy. Case for the change: with RADDR steady on a word that the measured pass writes, that write drives the bitlines and RDATA, and a read's energy enters the write figure. The first review estimated rf16x8's read energy at about 0.55 of the kit array's, so the kit figure would gain more and flatter the write ratio.
     - ``array`` bench at tt on rf16x8; on ``rf16x8_kit`` (not built yet)
   * - 4
     - WADDR setup is undefined, so a setup accepted because the new word is written can leave the old word's gate open for the first part of the pulse, and a user who meets it overwrites the old word.
     - Yes. The plan defines only the hold of DIN, WADDR and WE, no bench applies an input at its Liberty setup, and the ``hold`` bench looks only after the edge, so an address that arrives during the pulse is never tried.
     - serious
     - As suggested. WADDR and WE setup are defined as the select lines SA and SB and the enable EN settled before the pulse can open any word gate. The ``array`` bench applies DIN, WADDR and WE at their Liberty setup, and its read phases check every word, the previously addressed one included.
     - ``array`` bench with the inputs at their Liberty setup, and the Liberty setup measurement (not built yet)

Review of the bench definitions and row template
-------------------------------------------------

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
     - proposed: the ``array`` bench also fails when the P line of any word other than the addressed one rises above 10 % of VDD in a write cycle, which finds an open intermediate word in any order. Pass 2 runs in descending bit-reversed order (15, 7, 11, 3, 13, 5, 9, 1, 14, 6, 10, 2, 12, 4, 8, 0), in which such a word has been written before, and word 0 stays last. Adopted later: the P check, widened to PB below 90 % and to the idle cycles. Pass 2 stays in descending order, because the check sees an open word in any order.
     - ``array`` bench on rf16x8 with ``test_a_word_gate_that_opens_in_another_words_write_or_an_idle_cycle_fails``, in place of the list of intermediate words; the ``array`` bench on ``rf16x8_kit`` (not built yet)
   * - 2
     - Pass 1 writes over the DC operating point, for which the documents set no latch state. A latch that the solver leaves at its metastable point conducts through its storage inverter and feedback stage, and that current is part of the leakage subtracted from every energy figure. At the order of 10 uA in each of 128 latches this is about 2 pJ per 1.5 ns cycle at tt, of the order of the write energy itself. Because pass 1 starts from that state, every latch is flipped from a stored complement only once, by pass 2.
     - Yes. ``benches.rst`` takes leakage at the operating point before the first edge and gives the ``array`` bench no initial condition in either array, unlike the ``pulse`` bench.
     - serious
     - proposed: both arrays start from an initial condition that sets the storage node of every latch to the complement of D(a), and leakage is taken at that operating point. Pass 1 then flips every latch one way and pass 2 the other.
     - ``array`` bench on rf16x8, whose storage starts at the complement of D(a), with ``test_a_storage_node_wrong_at_the_end_is_an_error_and_at_the_start_fails``; the ``array`` bench on ``rf16x8_kit`` (not built yet)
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
     - ``test_raddr_is_steady_through_pass_2``, on the segment of pass 2 that both arrays run, which starts with RADDR at 0 from its operating point; the ``array`` bench on ``rf16x8_kit`` (not built yet)
   * - 7
     - The rf16x8 sum of 345.6 ns leaves 4.4 ns, but every transient also runs from time zero to its first edge, at least one setup. The plan runs at least 26 transients on rf16x8 (two ``array``, fifteen ``pulse`` from one chain run and four bisection steps at three corners, three ``hold``, three Liberty and three fault runs), and at 0.2 ns each the lead-in takes 5.2 ns. The slack of 0.55 ns at tt rests on the stand-in's close of P alone, which the new close at PB above 90 % lengthens, and the 2.5 ns cycle at ss rests on no estimate at ss.
     - Yes. The budget test sums whole cycles and read slots only, and the fault run is counted at three corners although ``short_pulse_chain`` must fail only at ss.
     - moderate
     - proposed: the fault run runs at ss only, which saves 6 ns and removes the risk of 24 ns from a one-inverter chain that still writes at tt or ff. The budget test counts each transient's lead-in.
     - ``tests/test_budget.py``, which counts the lead-in of every run and the fault run at ss only
   * - 8
     - The kit array's budget of 50 ns is not met, because its sequence takes 102.2 ns, and the documents propose raising the budget to 105 ns instead. The 1.6 ns read slot that makes 32 reads exceed 50 ns comes from ``read_delay``, which has no row for ``rf16x8_kit``, whose only specification is ``write_errors`` at tt.
     - Yes. ``benches.rst`` states that the sequence cannot fit and proposes 105 ns, which changes a limit of the plan.
     - serious
     - proposed: the kit run starts from an initial condition with word a at D(a) and runs only pass 2 and read 2, 16 cycles of 1.5 ns and 16 slots of 1.6 ns, 49.6 ns in all, leaving 0.4 ns for the lead-in. ``write_fj`` comes from pass 2 and ``read_fj`` from read 2 in both arrays, so both are still measured on the same cycles. The kit's ``idle_fj``, which no specification uses, is dropped.
     - ``tests/test_budget.py``, which counts the kit array's run of pass 2 with the idle cycles and read 2 (``KIT_SEGMENTS`` in ``numberbank/rf/array.py``); the ``array`` bench on ``rf16x8_kit`` at tt (not built yet)
   * - 9
     - Each array transient is one ngspice run on one thread. At the first review's rates (about 14 s per simulated ns of rf16x8 at ss and 21 s of the kit array), the kit transient of 102.2 ns takes about 36 minutes and rf16x8's transient at ss (136.2 ns) about 32 minutes. CI runs them one after the other, because rf16x8's configuration reads the kit run's report, so these two alone take about 68 minutes against the 60-minute limit. At the ss rate all block transients (345.6 ns and 105 ns) take about 117 of the 120 CPU-minutes before any cell is characterised.
     - Yes. ``benches.rst`` counts only simulated time and prices only the kit's further 55 ns in CPU time, and the plan orders the kit configuration before rf16x8's.
     - serious
     - proposed: the array transients of both blocks start together once both extractions exist, and only the ratios wait for the kit run's ``report.json``. Each rf16x8 array transient is split into two runs, pass 1 with read 1, and pass 2 with the idle cycles and read 2 from an initial condition at D(a), which halves the longest run. The budget test also prices each transient at the measured seconds per ns and fails when the longest chain of runs exceeds the CI limit.
     - ``.ci/run`` with its stage times and ``tests/test_budget.py``; the CI run under ``taskset -c 0,1`` (not built yet)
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
     - rf16x8 has 20 rows, so both macro edges are VSS and the NWell stays 1.60 um inside the boundary. The flow puts the core corner at (0.72, 0.84) um and the Metal2 and Metal4 tracks at offset 0 from the die origin, so they lie on the site centres and on a parent's 0.48 um tracks (Review of the routed register file, no. 5).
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
     - Not changed in this block. The ``array`` bench measures ``read_ps`` on the extracted block. If it misses, the inversion moves into the write data path (DIN through an inverter and ``nb_buf_4``, the latches holding !DIN, and ``nb_buf_4`` alone after the bitline), which is a change of the plan's circuit and needs its own review. A first figure on the extracted block comes from ``make cost`` (Register file rf16x8, Simulation cost). Changed later: the first block read in 2030 ps at ss in ``make cost``, and the resized read path (Register file rf16x8, Read path) meets the specification's ``read_delay`` there (Register file rf16x8, Reads and energy on the extracted block).
     - ``array`` bench ``read_ps`` at ss (Register file rf16x8, Array bench)
   * - 2
     - Taps at alternate positions shift the bit columns of neighbouring rows, which lengthens the bitlines and data lines.
     - moderate
     - Kept for now. The built offsets are 0.96 um to 2.88 um between the rows of one column. Reserving the union of all rows' tap positions in every word row aligns the columns, and the word row then needs 132 sites. The flow's die is CORE_SITES × 0.48 um + 2 × 0.72 um wide and 20 × 3.36 um + 2 × 0.84 um high (``flow/rf.tcl``), so 132 sites give 64.80 um by 68.88 um (4463.4 um2), which is under the 4,500 um2 goal. Only 134 sites or more exceed it (4529.5 um2). Whether the columns are aligned is decided with the read path. Changed later with the resized read path: the generator places the word rows' taps, at both ends and once between the third and fourth bit pair, and the columns align.
     - ``tests/test_flow.py``, ``test_bit_columns_align_from_row_to_row``; ``array`` bench ``read_ps`` at ss on the extracted block (Register file rf16x8, Array bench)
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

Review of the bench and budget changes
--------------------------------------

One reviewer saw the requirements, the plan as changed from its fixed budget of 350 ns and 50 ns to a budget measured on the extracted block with long sequences split into segments, the bench definitions and the three work items built on that change, and ran no simulation, so its figures are hand estimates from the kit's Liberty at 14 CPU-s per simulated ns of rf16x8 and 21 of the kit array.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - no.
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - At 12 CPU-minutes a run holds 51 ns of rf16x8, so every pass falls in a different segment from its reads. A later segment that starts from an .ic of the intended data reads back its own .ic, and an array in which no word gate opens at ss passes ``write_errors``.
     - serious
     - Every segment fails unless each storage node is within 10 % of VDD of its .ic level at the operating point, and at its last time point fails unless all 128 storage nodes equal the table of the data written by then.
     - ``tests/test_rf_block.py``, ``test_the_deck_sets_every_storage_node_and_measures_it_at_both_ends``, ``test_a_storage_node_off_its_level_fails`` and ``test_a_storage_node_off_the_table_at_the_end_fails``, on the storage checks that ``make cost`` and the ``array`` bench apply to each of their runs; ``tests/test_rf_array.py``, ``test_a_storage_node_wrong_at_the_end_is_an_error_and_at_the_start_fails``, in which one storage node wrong at a segment's end is an error that fails ``write_errors``
   * - 2
     - The budget test was a single sum, which 345.6 ns passed while one run at ss took 31.8 CPU-minutes. The serial bisection, the CI stage order and the fault's copy and extraction were not counted, and benches built later had no reservation.
     - serious
     - The budget test checks each run against 12 CPU-minutes, the longest serial chain against 40 minutes on 8 cores and the total against 120 CPU-minutes, with reservations for the benches not built yet. The limits were later stated as counts at committed rates, never as measured times.
     - ``tests/test_budget.py``, ``test_a_run_at_its_limit_passes_and_one_ns_more_fails``, ``test_a_chain_at_its_limit_passes_and_one_ns_more_fails`` and ``test_a_total_at_its_limit_passes_and_one_ns_more_fails``
   * - 3
     - Energy ratios taken over different cycles of the two arrays depend on how many bits change per write. With h bits changing, the estimated write ratio runs from 0.42 (kit h = 6) to 0.69 (kit h = 2), on either side of the 0.6 of ``write_energy_stretch``.
     - serious
     - The kit array runs a named subset of rf16x8's cycles with the same input history, the ratios are taken over exactly that subset in both arrays, and both reports list their windows.
     - A test that fails when the window lists of the two arrays differ (not built yet)
   * - 4
     - Inputs that change half a cycle before the edge at a 1.5 ns cycle change 0.75 ns after the previous edge, before P closes (about 0.95 ns in a kit-cell stand-in), so each word takes part of the next word's data.
     - serious
     - Until the register file's Liberty exists, the inputs change a fixed time after the CLK edge that the run shows to be at least 100 ps after the far latch has closed.
     - The ``array`` bench, which fails when an input moves less than 100 ps after the measured close (``test_inputs_that_move_less_than_100_ps_after_the_close_fail``)
   * - 5
     - ``hold_covers_pulse`` compared two simulations of one definition, so its least of 12 values was noise and could be negative on a correct design. The rebuilt tolerance alone allows about 9 ps. The bench also never moved an input inside the window.
     - serious
     - The Liberty hold carries a guard band of the larger of 2 % and 10 ps above the measured close. The ``hold`` bench moves the pins at the Liberty hold and reports ``kept``, and a DIN edge 30 % short of the hold must change the far latch.
     - ``hold`` bench at every corner with its short-edge write, and the Liberty hold with its guard band (not built yet)

Review of the read path and block options in the plan
-----------------------------------------------------

One reviewer read the requirements, the plan as changed to size the read path for its wires and to run block transients with ``method=trap trtol=7``, the limits and the project's description of the block, and ran a copy of the row-placement loop but no simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - no.
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - A four-times inverter of about 6 sites for R (or a NAND of 8 sites for RB) pushes a latch of the top word row past its interior tap at site 108, and the row then ends at site 132, so the block needs 134 sites and 4529.5 um2, over the 4,500 um2 goal.
     - serious
     - The generator places the word rows' taps itself, at both ends and once between the third and fourth bit pair, which aligns the columns and leaves room for 8 more sites at the decoder end in 128 sites. It fails a row that does not fit.
     - ``tests/test_rf_generator.py``, ``test_a_word_row_that_does_not_fit_fails`` with the decoder end 2, 8 and 9 sites wider; ``tests/test_flow.py``, ``test_word_rows_have_their_taps_at_both_ends_and_one_inside``
   * - 2
     - With 1 % allowed between the option sets, a read of 1490 ps with the block options and 1505 ps with signoff's passes both the comparison and ``read_delay``.
     - serious
     - The comparison fails beyond 2 ps on the read delay or 0.5 % on a window energy, on the slowest read slot and the first write at ss. ``read_ps`` is taken from a re-run of its slot with signoff's options, as ``make cost`` already takes its slowest read.
     - The ``array`` bench at ss, which runs its ``read_ps`` slot and the first write of pass 2 with both option sets and fails beyond the bounds (``test_the_slot_that_sets_read_ps_is_compared_across_the_option_sets`` and ``test_a_slot_energy_half_a_percent_off_fails_the_comparison``); ``tests/test_rf_cost.py``, ``test_the_delay_bound_of_the_comparison`` and ``test_the_energy_bound_of_the_comparison``. The test suite's comparison on ``make cost``'s slowest read was dropped, because the bench now compares the slot that sets ``read_ps``.
   * - 3
     - A runt pulse from the short-chain fault, the last bisection step of the ``pulse`` bench, the ``kept`` runs of the ``hold`` bench and its edge 30 % short of the hold are decided at a threshold that the comparison's full-swing read does not test.
     - serious
     - Every such deciding run is confirmed by a re-run with signoff's options (the last bracket of the bisection at ss and ff, the fault's writes at ss, the ``kept`` runs and the short edge), and the budget counts the re-runs.
     - ``pulse`` and ``hold`` benches and the ``short_pulse_chain`` fault run, each with its confirming runs (not built yet)
   * - 4
     - A four-times inverter makes a thirteenth cell, while the first release asks for 8 to 12.
     - serious
     - A new drive takes the place of a cell that the block can do without. ``nb_inv_4`` took the place of ``nb_fill_2``, because ``nb_fill_1`` fills every gap. The locked row that still named ``nb_fill_2`` was settled later (Review of the resized read path, no. 1).
     - ``signoff run signoff/nb_cells.toml`` with twelve cells
   * - 5
     - One strong inverter after an inverting bitline leaves the kit array, whose ``sg13g2_ebufn_2`` does not invert, a two-stage buffer, and the kit has no NAND2 or NOR2 above drive 2, so the read ratio would measure the periphery and not the cells.
     - serious
     - Every stage uses a function and drive that the kit has. One fixed map in the generator sends each library cell to its kit cell and fails an instance without one. The kit array stores its data inverted, so both arrays end in the same output stage.
     - ``tests/test_rf_generator.py``, ``test_every_instance_has_a_kit_cell``, ``test_an_instance_without_a_kit_cell_fails`` and ``test_every_kit_cell_of_the_map_is_in_the_kit``; the kit array's netlist test (not built yet)
   * - 6
     - The comparison runs were not counted, and the rates per simulated ns include about 15 CPU-s of netlist reading per run, so short runs such as bisection steps are under-counted.
     - minor
     - The budget counts the comparison and confirming runs, and each run's fixed cost apart from its simulated time. ``make cost`` prints each run's fixed time apart from its rate per ns.
     - ``tests/test_budget.py``
   * - 7
     - A stronger address input stage draws its charge from the ideal sources of the bench, which ``read_fj`` did not count.
     - minor
     - Write and read energy include the energy that the input sources deliver into the pins, as the window energies of ``make cost`` do.
     - ``tests/test_rf_block.py``, ``test_the_input_sources_deliver_energy_into_the_pins``; the hand calculation of the ``array`` bench's write and read energy (Energy per access), ``test_hand_calculation_against_the_bench``
   * - 8
     - The plan said that a bitline never floats, but the first block deselects the word being left at 210 ps and selects the new one at 916 ps, so the bitlines float for about 700 ps at ss.
     - minor
     - The plan's text was corrected. The floating and the fighting time are both part of the measured read, and the sizing keeps them short. ``make cost`` gives every read's time without a driver.
     - ``make cost`` at ss, and ``tests/test_rf_block.py``, ``test_every_read_gives_its_delay_split_and_time_without_a_driver``; the ``array`` bench's read delay and energy (Register file rf16x8, Array bench)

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
     - Settled by the lock's owner, who replaced the row with ``row_height_inv_4``, the same bar on ``nb_inv_4``, the cell that took ``nb_fill_2``'s place. The library keeps its twelve cells.
     - ``signoff run signoff/nb_cells.toml``, in which ``row_height_inv_4`` passes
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
     - Changed. The driver now has 0.97 um PMOS (the whole strip) and 0.68 um NMOS, and the slowest read at ss became faster than the 1360 ps of the driver that the reviewer saw (Register file rf16x8, Reads and energy on the extracted block). The stage split now follows the measured direction of each bitline. A rising bitline is split into RADDR to RB, RB to the bitline and the bitline to RDATA, and a falling one into RADDR to RB, RB to R, R to the bitline and the bitline to RDATA. The time without a driver is taken for each bit from the edges that act on that bit's direction.
     - ``make cost`` at ss (Register file rf16x8, Reads and energy on the extracted block), and ``test_every_read_gives_its_delay_split_and_time_without_a_driver``, ``test_the_slowest_bit_is_split_in_both_orders`` and ``test_a_bitline_that_moves_against_the_stored_bit_fails``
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

Review of the plan for wider words and a second read port
---------------------------------------------------------

One reviewer saw the requirements, the plan for the second release with its changed CI section, the locked specification and the report of the held-out 16 by 32 probe, ran small ngspice stand-ins with kit cells in place of the library's and guessed wire loads, and recomputed the areas and budgets by hand, but read none of the project's files and did not run the extracted block.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - no.
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - The characterisation cut to half (31 to 52 CPU-minutes), 120 CPU-minutes of block transients and about 7 CPU-minutes of the wide block's flow and sign-off come to 158 to 179 CPU-minutes, or 79 to 90 minutes on 2 cores. The committed rates were the lowest measured, while the same run cost 2.93, 5.57 and 6.95 CPU-s per ns on three machines, so a run counted at 12 CPU-minutes can exceed signoff's 30-minute run limit.
     - serious
     - The committed rates are the highest measured on a machine of the project's kind, and each bench's ``minutes`` is twice its count at those rates. The wide block has its own count of 60 CPU-minutes. The CI target is 30 minutes on 8 cores. The time on 2 cores is measured under ``taskset -c 0,1`` and stands in ``signoff/pending`` while it exceeds 60 minutes.
     - ``tests/test_budget.py`` at the committed rates; a CI run under ``taskset -c 0,1`` (not built yet)
   * - 2
     - Without tt, the wide block's extracted netlist is never checked against its model at a typical corner, its tt Liberty hold is not checked, and its energy is reported only at ss, at 0.81 of the nominal figure by VDD squared.
     - serious
     - The wide block keeps ``write_errors`` and ``read_delay`` at tt and ss and the pulse and hold rows at every corner, and its energy is reported at tt. The tt sequence may be shorter than the ss one if it writes and reads every bit at both values.
     - The wide block's ``array`` and ``hold`` benches at tt (not built yet)
   * - 3
     - Four times the load on the read predecode lines adds 125 to 300 ps from RADDR to RB at ss in a kit-cell stand-in, against the 204 ps by which rf16x8 meets ``read_delay``, and the probe's bitline-to-RDATA stage gained 94 ps that segmenting does not remove.
     - serious
     - The wide read path is budgeted stage by stage at ss in a schematic estimate with the probe's wire loads before layout, and the 94 ps are explained. The floorplan may place one decoder column in the middle of the row. ``read_delay`` stays at 1500 ps.
     - The schematic estimate of the wide read path, then the ``array`` bench at ss on the wide block (not built yet)
   * - 4
     - One ``nb_buf_4`` that drives 64 word gates over a 233 um trunk narrows a 506 ps pulse at ss to 71 ps at the far gate's output (14 ps at ff), and any buffer closes the pulse about 170 ps later at ss.
     - serious
     - PCLK gets one ``nb_buf_4`` for each segment column, each loaded like the PCLK of rf16x8. The ``pulse`` and ``hold`` benches take the worst column, and the buffers' delay counts in the Liberty hold of DIN, WADDR and WE.
     - The ``pulse`` bench at every corner on the worst column, and the ``hold`` bench (not built yet)
   * - 5
     - A two-port segment holds 161 sites of cells, more than two tap gaps of 73 sites can hold, so it needs three taps, and rf16x32r2 then takes 22,251 um2, over the 22,000 um2 goal.
     - moderate
     - A two-port segment has three taps and 167 sites, and the area goal of rf16x32r2 is 22,300 um2 until the merged bit cell.
     - The generator's row-fit test at two read ports, and signoff's area goal of rf16x32r2 (not built yet)

Review of the array bench and budget
------------------------------------

The first ``array`` bench and the budget that counts it changed the bench definitions: segments from ``.ic``, inputs a fixed time after the CLK edge, T of 2.0 ns at ss, the comparison of option sets moved into the bench, the kit array's windows named and the reservations counted. One reviewer read the specification, the work item, the plan and the bench definitions, and none of the project's code. It ran small ngspice stand-ins of its own with the kit's devices and recomputed the budget with a script. Its figures for the block are estimates.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - no.
     - failing case
     - severity
     - fix or reason
     - test or run
   * - 1
     - The ``hold`` reservation of 2 T and 2 T a corner leaves out the ``kept`` writes with the pins at the Liberty hold (one for each edge at each CLK slew) and the write with DIN 30 % short of the hold, all confirmed with signoff's options. Counted in full the budget came to 121.4 to 127.6 CPU-minutes.
     - serious
     - The Hold section defines the six writes of a corner, in one run with the block's options and one with signoff's, and the budget counts them (22.2 CPU-minutes).
     - ``test_the_documented_budget_is_the_modules``, ``test_the_landing_is_within_every_limit``
   * - 2
     - The budget had 1.7 CPU-minutes to spare, and each of these took it over 120: ff counted at tt rates (ff took 1.31 times tt's Newton iterations in a stand-in), the kit array at 1.5 times rf16x8 (26 devices a bit against 14), rates below the plan's earlier 8.6 to 9.9 and 27 to 31 CPU-s per ns, and the cycles at the minimum CLK phases.
     - moderate
     - The ff rates are measured (12.44 and 24.13 CPU-s per ns) and committed, and the kit array is counted at 1.8 times. The plan's earlier rates were of the first block with a deck that saved every node. The cycles at the minimum phases replace cycles of pass 1 and add no simulated time. ``make cost`` left the landing, the R-to-bitline test runs its one read slot instead, and the ``pulse`` bench's chain writes and bisection steps share one run. The landing then counted 118.2 CPU-minutes. Later runs measured rates up to a third higher on the same machine, which take the count to 136.1 CPU-minutes, so the total stands in ``signoff/pending`` as ``numberbank:budget:total``.
     - ``tests/test_budget.py``; the ff run of the ``array`` bench (Register file rf16x8, Array bench)
   * - 3
     - A stage taken as the longer of its longest path and its CPU over 8 cores is a lower bound. A list schedule of the rf16x8 stage took 13.4 to 13.7 minutes against 11.0, and benches run one after another by signoff would take the chain to 46 minutes.
     - moderate
     - The budget schedules each stage on 8 cores, the run with the longest path ahead first. signoff ran the ``array`` bench's two corners side by side. How it runs several benches is not known, and the model says so.
     - ``test_a_stage_takes_its_schedule_on_the_cores_when_that_is_longer``, ``test_a_stage_starts_the_longest_path_first``
   * - 4
     - A chain of 33 minutes is above the plan's CI target of 30 minutes on 8 cores and shares the 60-minute limit with characterisation, routing and the checks.
     - moderate
     - Not changed. The 40-minute chain is the plan's limit and 30 minutes a target. ``.ci/run`` prints every stage's wall time, and the test stage of a clean-clone run stands in the closing note of each landing.
     - ``.ci/run``
   * - 5
     - The settle check passed a select line that had not started to move, because it sat at a rail, the wrong one.
     - moderate
     - Each line must lie within 10 % of VDD of the level that the next cycle needs. WE drives the pulse generator's enable directly, so its pin is the enable line.
     - ``test_a_select_line_that_stays_at_its_old_level_fails``, ``test_the_next_cycle_sets_the_expected_lines``
   * - 6
     - RDATA sampled within 10 % of VDD at 1.5 ns counts a read that crosses 50 % after about 1.40 ns as an error (101 ps from 50 % to 10 % in a stand-in at ss), so a block that meets ``read_delay`` fails ``write_errors``.
     - moderate
     - RDATA is judged at 50 % of VDD at 1.5 ns, the level of ``read_delay``.
     - ``test_a_read_past_50_percent_before_the_sample_is_no_error_on_a_slow_edge``, ``test_a_read_just_past_the_slot_is_an_error_and_one_just_inside_is_measured``
   * - 7
     - ``read_ratio`` divided ``read_fj`` over read 1 and read 2 by the kit array's over read 2 only.
     - moderate
     - The ratios are sums over exactly the windows of pass 2 and read 2 in both arrays.
     - A test that fails when the two arrays' window lists differ (not built yet)
   * - 8
     - An ideal source takes back on a falling edge what it gave on the rising one, so a CLK cycle counted about 9 fJ of pin energy in a stand-in where a CMOS driver spends 40.5 fJ.
     - moderate
     - Each pin is counted as VDD times the net charge that flows into it from the start of each rising ramp to the start of the next falling one, as a CMOS driver on the block's supply would deliver it. Counting only the current flowing in was tried first, and the trapezoidal method's ringing then put a read slot's energy 0.52 % above signoff's options at ss. The hand calculation counts pins the same way.
     - ``test_a_pin_is_charged_from_vdd_in_its_high_phase_only``; ``test_hand_calculation_against_the_bench``
   * - 9
     - The storage check at the operating point could never fail, because ngspice holds ``.ic`` nodes there, and an ``.ic`` on a missing node is ignored with a warning.
     - minor
     - The check is made 10 ps before the first input moves, after the 0.3 ns lead. An ``.ic`` on a missing node fails the run.
     - ``test_the_deck_sets_every_storage_node_and_measures_it_at_both_ends``, ``test_an_initial_condition_on_a_missing_node_fails``
   * - 10
     - A latch whose feedback is never enabled holds its data dynamically and passes every transient (8 mV of droop in 400 ns at ss in a stand-in).
     - moderate
     - The extracted bit latch, closed with D at the other value, must hold Q within 10 % of VDD at a plain operating point from a ``.nodeset`` guess, for both values at tt and ss. The same check on the whole block was tried and ngspice settled every latch at Q = 1 from the guess, so it is made on the cell.
     - ``test_the_extracted_bit_latch_holds_both_values_statically_against_d``, and ``test_a_bit_latch_whose_feedback_is_never_enabled_does_not_hold`` on a planted copy, whose Q falls from 1.08 V to 0 at ss
   * - 11
     - The option sets are compared at ss on rf16x8 only, while the energy rows are judged at tt and the kit array is never compared.
     - moderate
     - Not changed for rf16x8 at tt, because the plan places the comparison at ss and the budget is already over its total. The kit array's comparison of one write and one read window is part of its work item.
     - The kit array's comparison (not built yet)
   * - 12
     - With both reads ascending, 119 of the 256 cases of a word, a bit and a value are timed, and word 0 never in read 2.
     - minor
     - Not changed. Read 2 from 15 to 0 would time 124 cases, but it was tried and its slowest read at ss took 1285 ps, because it no longer reads word 12 after word 11 with the complemented data, which takes 1364 ps. Both reads stay upward, so every address change is timed with both data polarities. The 119 timed cases hold every bit at both values, and the report gives the count.
     - ``test_the_reads_time_every_bit_at_both_values``
   * - 13
     - The first write of a pass starts with its inputs settled at the operating point, so WE rising is never simulated.
     - minor
     - Not changed. WE's setup belongs to the register file's Liberty measurement, after which the bench applies its inputs at their setup.
     - The Liberty measurement and the ``array`` bench with the inputs at their setup (not built yet)
   * - 14
     - Four bisection steps put the least delay on a grid of 1/32 of ``chain_ps``, so a true margin of 1.25 to 1.28 can be reported as 1.231 and fail ``pulse_margin``.
     - minor
     - To be settled with the ``pulse`` bench: one more run at ``chain_ps`` over 1.25 decides the row.
     - ``pulse`` bench (not built yet)
   * - 15
     - The budget's largest run was labelled as rf16x8's, but it is the kit array's pass 2.
     - minor
     - The label names the block.
     - ``python -m numberbank.rf.budget``

The reviewer also found sound: the budget arithmetic as then written, the input timing margins of the fixed change time at tt and ss, the disturbance coverage of the reverse pass with the end checks, the energy windows (word 0's write left out, no input change in the idle windows), the drift of leakage over pass 2, the kit windows' input history, and the wire skew along a word row (about 1 ps).

Findings outside the reviews
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 10 28 22

   * - failing case
     - severity
     - fix or reason
     - test or run
   * - Word 0 kept 0xFF where 0x00 was written at ss, 1.08 V, -40 °C with a 0.45 to 0.5 ns CLK edge.
     - serious
     - Delay chain channels from 0.35 to 0.45 um.
     - rows ``cold_write_slow_clk`` and ``cold_write_clk_ramp``
