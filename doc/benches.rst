Benches
=======

The register file is signed off as a block of kind analog, so signoff does not simulate its Liberty. Its write port, its storage and its energy against the kit-cell array are held instead by ngspice benches on the extracted netlists, which signoff starts as ``[[bench]]`` commands at every corner of their rows. Each bench simulates everything it reports, so no bench reads another bench's run. The one exception is the kit array's energy, which the ``array`` bench reads from the kit run's ``report.json``. The ``array`` bench on rf16x8 (``numberbank/rf/array.py``) and the clock edge benches (``numberbank/rf/clkedge.py``) are built; the others are not yet. This page is the definition that the benches and the register file's Liberty measurement (``numberbank/rf/timing.py``) must follow.

.. list-table::
   :header-rows: 1
   :widths: 12 16 14 58

   * - bench
     - block
     - corners
     - figures
   * - ``array``
     - rf16x8
     - tt, ss
     - ``errors``, ``read_ps``, ``write_fj``, ``read_fj``, ``idle_fj``, and at tt ``write_ratio`` and ``read_ratio``
   * - ``array``
     - ``rf16x8_kit``
     - tt
     - ``errors``, ``read_ps``, ``write_fj``, ``read_fj``, ``idle_fj``
   * - ``pulse``
     - rf16x8
     - tt, ss, ff
     - ``writes``, ``chain_ps``, ``least_ps``, ``margin``, ``width_ps``, ``slew_ps``
   * - ``hold``
     - rf16x8
     - tt, ss, ff
     - ``margin_ps``, ``kept``
   * - ``clkedge``, ``clkramp``
     - rf16x8
     - ss at -40 °C
     - ``writes``, ``chain_ps``, ``width_ps``, ``pb_low_ps``, ``clk_slew_ps``, ``close_ps``

Times are taken at 50 % of VDD unless another level is given. The far latch is the last bit of the word whose word gate PCLK reaches last.

Write-port timing
-----------------

A write happens on the rising edge of CLK while WE is 1. The pulse generator makes PCLK, each word gate combines it with its word's select lines SA and SB into P and PB, and a latch is open while P is high or PB is low. P and PB reach the latch through different numbers of inverters, so one of them always switches later, and a latch is open until both have switched. The definitions below serve the register file's Liberty and the benches alike.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - term
     - definition
   * - latch opens
     - at the earlier of P above 10 % and PB below 90 % of VDD at that latch
   * - latch closes
     - at the later of P below 10 % and PB above 90 % of VDD at that latch
   * - pulse closed
     - every latch of the written word has closed
   * - WADDR setup
     - the least time before the CLK edge at which a WADDR change lets every SA and SB line settle within 10 % of VDD of its final level at every word gate, before PCLK rises through 10 % of VDD at the first word gate it reaches
   * - WE setup
     - as for WADDR, with the enable EN at the pulse generator in place of SA and SB
   * - DIN setup
     - as for WADDR, with the D inputs of the written word's latches settled before the first of them opens
   * - hold of DIN, WADDR and WE
     - the time from the CLK edge until the pulse has closed, less the shortest delay from the pin to the first line it drives moving 10 % of VDD (the latches' D inputs for DIN, SA and SB at the word gates for WADDR, EN for WE)
   * - CLK minimum high time
     - the delay from CLK rising to CLKDB falling at the CLK edge applied, and no less than the time that edge takes from rail to rail (5/3 of its 20 to 80 % slew), so that CLK reaches VDD
   * - CLK minimum low time
     - the delay from CLK falling to CLKDB rising

At ss, 1.08 V and -40 °C, where the pulse has the least margin, word 0 takes 0x00 after 0xFF in the sequence of the clock edge benches with a high phase of 0.88 times the CLK to CLKDB delay at an 80 ps CLK edge (399 of 455 ps) and of 0.97 times at a 0.2 ns edge (485 of 503 ps). With a 0.5 ns edge the shortest high phase in which CLK reaches VDD, 0.84 ns, is 1.39 times the delay (605 ps), and it writes (``python -m numberbank.rf.clkedge --clock ramp --slew S --high H``, runs of 2026-12-21).

Setup and hold are measured at the smallest and the largest CLK slew of the Liberty table. The hold covers the whole pulse, which is far longer than a master-slave flip-flop's hold (Lecture 9, section 3.1). Setup is taken on the select and enable lines, not on the written word, because a select change that arrives while the pulse is open writes the old word as well as the new one. A setup found as the latest change that still writes the new word can therefore let the old word be overwritten. The DIN setup gives away the negative setup of a pulsed latch (Lecture 9, section 3.1), and in return all constraints are measured directly, without a search.

Array
-----

The ``array`` bench drives CLK, WE, WADDR, DIN and RADDR of the extracted block. The data are a fixed-seed pattern D(a) with a different byte at every address a (``random.Random(0).sample``), and then its complement. The storage starts at !D(a), so every latch changes state in both passes. Each RDATA output carries 5 fF in both arrays. Inputs are ideal ramps with an 80 ps 20 to 80 % edge. The bench runs under signoff as ``python -m numberbank.rf.array --signoff`` with signoff's models and netlist, and prints ``errors``, ``read_ps``, ``write_fj``, ``read_fj`` and ``idle_fj``.

.. list-table::
   :header-rows: 1
   :widths: 10 12 18 6 20 10 24

   * - phase
     - length
     - CLK
     - WE
     - WADDR and DIN
     - RADDR
     - used for
   * - pass 1
     - 16 cycles
     - running
     - 1
     - addresses 0 to 15, data D(a)
     - 15
     - written data
   * - read 1
     - 16 read slots
     - low
     - 0
     - steady
     - 0 to 15
     - ``errors``, ``read_ps``, ``read_fj``
   * - pass 2
     - 16 cycles
     - running
     - 1
     - addresses 15 to 0, data !D(a)
     - 0
     - ``write_fj``
   * - idle
     - 2 cycles
     - running
     - 0
     - address 0, data D(0)
     - 0
     - ``idle_fj``, and no write
   * - read 2
     - 16 read slots
     - low
     - 0
     - steady
     - 0 to 15
     - ``errors``, ``read_ps``, ``read_fj``

Every bit is written and read at both values. Every word is read after the whole pass and before it is overwritten, so a write that disturbs any other word is seen, the previously addressed word included. The second pass runs in the reverse order of the first, so a disturbance of a word that the first pass writes later is seen in the second.

A write cycle T is 1.5 ns at tt and 2.0 ns at ss, with CLK high for half of it, and a read slot is 1.6 ns. Until the register file's Liberty gives setup and hold, WADDR, DIN and WE change a fixed time after each rising CLK edge (their 50 % point 1.0 ns after it at tt, 1.5 ns at ss) and are held until the next change. For every write the bench measures when the written word's latches close, at the later of P below 10 % and PB above 90 % of VDD (with capacitance-only extraction every latch of a word sees the same P and PB node). It fails when the inputs start to move less than 100 ps after that close, and when WE, a select line (``wsa``, ``wsb``) or a data line (``d``) is more than 10 % of VDD from the level that the next cycle needs as PCLK rises through 10 % of VDD in that cycle, or at the next CLK edge before an idle cycle. WE drives the pulse generator's enable directly, so its pin is the enable line. In every write and idle cycle, P of every word that the cycle does not write must stay below 10 % of VDD and its PB above 90 %, so an intermediate select that opens another word fails the bench in any address order. The cycles at the CLK minimum high and low times wait for the Liberty and stand in ``signoff/pending``. So does the kit array's CLK, which keeps half the cycle throughout.

The sequence is split into four segments that run side by side: pass 1, read 1, pass 2 with the idle cycles, and read 2. Each starts 0.3 ns before its first edge with every input at its level of that moment in the whole sequence, from an operating point with its storage set by ``.ic`` to the data written by then. The segment fails unless every storage node is within 10 % of VDD of that data 10 ps before the first input moves. A latch that holds its data only dynamically would pass this, so the extracted bit latch is checked apart to hold both values statically (``test_the_extracted_bit_latch_holds_both_values_statically_against_d``). At its last time point every storage node that differs from the written data by more than 10 % of VDD counts as one error. An ``.ic`` on a node that the netlist lacks fails the run.

After the segments, the slowest read is run again alone from ``.ic`` with signoff's options, and ``read_ps`` is its delay. At ss the same slot runs beside it with the block's options, and the first write of pass 2 with both option sets. The bench fails when the two read delays differ by more than 2 ps or a window energy by more than 0.5 %.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - figure
     - definition
   * - ``errors``
     - the RDATA bits on the wrong side of 50 % of VDD 1.5 ns after each of the 32 RADDR edges (256 bits), against the data last written to their address, and the storage nodes off the written data at the end of each segment (512 nodes), and the same in the slots run again
   * - ``read_ps``
     - the longest delay from RADDR to an RDATA bit that changes, over the 32 reads, both at 50 % of VDD, from the slowest read run again with signoff's options
   * - ``write_fj``
     - the supply energy per cycle over the cycles of pass 2, each from one rising CLK edge to the next, less leakage, leaving out the write of word 0, which RADDR shows on RDATA
   * - ``read_fj``
     - the supply energy per read slot, from one RADDR change to the next, less leakage, over the 31 slots that move RADDR (the first of read 2 stays at word 0)
   * - ``idle_fj``
     - the supply energy per idle cycle, less leakage
   * - ``write_ratio``, ``read_ratio``
     - at tt, the write and the read energy over the kit array's, each summed over exactly the windows of pass 2 and read 2 that both arrays run, read from the kit run's ``report.json`` (not built yet)

Write and read energy thus come from separate cycles in both arrays. Write energy is taken over whole CLK cycles with RADDR steady, and read energy with CLK, WE, WADDR and DIN steady. Both include the energy that the input pins take, counted as a CMOS driver on the block's supply would deliver it: VDD times the net charge that flows into a pin from the start of each rising ramp to the start of the next falling one. An ideal source would take back on a falling edge what it gave on the rising one. The net charge of each high phase is used, not only the current flowing in, because the trapezoidal method's ringing of the source current would otherwise count (0.52 % of a read slot's energy at ss). Each window opens 77 ps before the 50 % point of its edge, so that it holds the whole input ramp. In pass 2 every latch changes state, so both arrays are measured on the same data. Leakage is the supply power at the operating point of the window's segment, times the length of the window. A read whose RDATA has not crossed 50 % of VDD by the 1.5 ns sampling point is counted in ``errors``, so ``errors`` and ``read_delay`` judge the read at the same level. Both reads run upward, so every RADDR move is timed with the data in both polarities. Of the 256 cases of a word, a bit and a value, the reads time those in which the bit differs from the word read before (119 with seed 0), every bit at both values among them. The report gives the count.

The kit array runs the segments pass 2 (with the idle cycles) and read 2 only, with the same inputs from the same operating point, so every window of the ratios has the same input history in both arrays. The bench's ``report.json`` lists these windows with their times, the written or read word and the changes of WADDR, DIN, WE and RADDR in each. The ratios are to be taken over exactly these windows, and the bench is to fail when the kit run's ``report.json`` is missing, older than the kit array's GDS or lists other windows.

``python -m numberbank.rf.array --corner tt --seed N`` runs the same bench outside CI on ``build/extracted/rf16x8.spice`` with the pattern of seed N, the writes of pass 1 in a random order, pass 2 in its reverse and the reads in another random order, and prints the same figures. Its runs go to ``build/rf_array/``. A draw with a new seed is a score, not a gate.

Pulse
-----

The ``pulse`` bench writes the far latch, which starts at 0 from an initial condition. It first writes 1 and then 0 through the pulse generator's delay chain, with CLKDB joined to DLY (the chain writes). DLY is then driven from CLK, inverted and delayed by an ideal source. Four bisection steps between half and the whole of ``chain_ps``, each of two writes (1 and then 0), find the least delay that still writes both values. The bench stops after the chain writes when they fail. The chain writes and the steps run in one ngspice run, with DLY's delay changed by ``alterparam`` and the run reset between steps, so that they share one reading of the netlist.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - figure
     - definition
   * - ``writes``
     - 1 when both chain writes succeed, otherwise 0
   * - ``chain_ps``
     - the delay from CLK rising to CLKDB falling in the chain writes
   * - ``least_ps``
     - the least DLY delay that writes both values, taken as the upper end of the last bisection interval
   * - ``margin``
     - ``chain_ps`` over ``least_ps``. It is reported as 2 when the least delay lies below half of ``chain_ps``, and as 0 when ``writes`` is 0.
   * - ``width_ps``
     - the time that P is above 50 % of VDD at the far latch, in the chain writes
   * - ``slew_ps``
     - the worse 10 % to 90 % edge of P and PB at the far latch, both edges of both, in the chain writes

Hold
----

The ``hold`` bench makes two writes into the word of the far latch, one at the smallest and one at the largest CLK slew of the register file's Liberty table at that corner. The pulse is closed when the last latch of that word has closed, at the later of P below 10 % and PB above 90 % of VDD. After each pulse has closed and before the next rising CLK edge, DIN, WADDR and WE make both edges, which gives the shortest delay from each pin to the first line it drives. No pulse is made in that time, so nothing is written. At each CLK slew two more writes move DIN, WADDR and WE exactly at their Liberty hold, one with each edge, and ``kept`` is 1 only when the written word and every other word keep their data. One write at each slew moves DIN 30 % short of the hold, which must change the far latch. The six writes of a corner run in one run with the block's options and again in one with signoff's options.

``margin_ps`` is the Liberty hold less the time from the CLK edge to the pulse closed, plus the shortest delay from the pin, taken as the least value over DIN, WADDR and WE, both edges of each and both CLK slews.

Clock edge
----------

The ``clkedge`` and ``clkramp`` benches write word 0 at ss transistors, 1.08 V and -40 °C with the slowest CLK edge that the views accept (0.5 ns, 20 to 80 %). There the long-channel delay chain is fastest against the latches and the word gates, so the pulse has the least margin of the supply and temperature ranges, and a slow CLK edge narrows it further. Word 0 has the most P and PB wiring of the array and therefore the slowest edges. Its latches start at 0x00 from ``.ic`` and take 0xFF on the first CLK edge and 0x00 on the second, 3 ns later, with CLK high for 1.5 ns. WE is 1, WADDR 0 and RADDR 5 throughout. Every input pin except CLK is driven by a kit ``sg13g2_buf_2`` from a 60 ps ramp, DIN changes 2.25 ns after the first edge, and each RDATA pin carries 5 fF. signoff runs both at its ss corner with the temperature set to -40 °C (``at`` in the rows).

.. list-table::
   :header-rows: 1
   :widths: 12 44 22 22

   * - bench
     - CLK at the pin
     - devices
     - transient options
   * - ``clkedge``
     - a kit ``sg13g2_buf_2`` from a 60 ps ramp, with 150 fF more on its output, which must give a rise of 0.45 to 0.5 ns
     - nominal
     - the block's and signoff's, side by side
   * - ``clkramp``
     - a 0.5 ns ramp
     - each of 16 samples of the kit's mismatch models
     - the block's

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - figure
     - definition
   * - ``writes``
     - 1 when every bit of word 0 is within 10 % of VDD of 0xFF 10 ps before DIN starts to move and of 0x00 at the end of the run, and every other storage node still holds its data there, otherwise 0
   * - ``chain_ps``
     - CLK rising to CLKDB falling, in the second write
   * - ``width_ps``
     - the time that P of word 0 is above 50 % of VDD in the second write, 0 for a runt that does not reach it
   * - ``pb_low_ps``
     - the time that PB of word 0 is below 50 % of VDD in the second write, in which the input stage can raise X to write a 0
   * - ``clk_slew_ps``
     - the slower 20 to 80 % rise of CLK at the pin of the two writes
   * - ``close_ps``
     - the time from the first CLK edge at its source until word 0's latches close (the later of P below 10 % and PB above 90 % of VDD)

The bench fails when a storage node is more than 10 % of VDD off its ``.ic`` level 10 ps before the first input moves, when the buffered CLK rises outside 0.45 to 0.5 ns or the ramp is more than 1 % off 0.5 ns at the pin, when DIN starts to move less than 100 ps after word 0's latches close in the first write, and when a data line is more than 10 % of VDD from 0 as PCLK rises through 10 % of VDD in the second write. ``clkedge`` reports the figures of its run with signoff's options and fails when the two option sets disagree on ``writes``, or when both write and differ by more than 2 ps on ``width_ps`` or ``pb_low_ps``. At -40 °C with mismatch, the first Newton step of the operating point can meet a singular matrix on a node between devices that are off, so the decks start the operating point with gmin stepping (``.option noopiter``).

The rows ``cold_write_slow_clk`` (``clkedge.writes``) and ``cold_write_clk_ramp`` (``clkramp.writes``, 16 samples, each of which must hold) have a min of 1 and stand in ``signoff/rf16x8.toml``. ``python -m numberbank.rf.clkedge --clock ramp --process P --vdd V --temp T --slew S --high H`` runs the same write outside CI on ``build/extracted/rf16x8.spice`` at any crossing, CLK ramp and high phase, and ``--sample N`` takes a mismatch sample. Its runs go to ``build/rf_clkedge/``.

Simulation budget
-----------------

The block transients are budgeted by count. Each limit is computed from the counts of a landing (simulated ns under each option set, and runs) at committed rates, never from a measured time, because the same commit took 44 CPU-minutes in CI on one machine and 73.5 on another. Per landing, no single ngspice run may take more than 12 CPU-minutes, the longest chain of runs that must follow one another must end within 40 minutes on the 8-core machine, and all block transients on both arrays together must stay within 120 CPU-minutes. A sequence longer than one run allows is split into segments that run side by side.

The committed rates are the highest measured on a machine of the project's kind. A run costs its simulated time under each option set at that set's rate, plus the fixed cost of reading the netlist. The tt and ss rates and the fixed cost are the highest that the ``array`` bench gave in the ``signoff run signoff/rf16x8.toml`` runs and the clean-clone CI runs of 2026-12-20 and 2026-12-21 (Register file rf16x8, Array bench). Signoff's options at tt and ss and the fixed cost are those of the CI run of 2026-12-21, in which the clock edge benches shared the machine with the ``array`` bench. The ff rates come from ``python -m numberbank.rf.array --corner ff`` of 2026-12-20 (block options) and 2026-12-21 (signoff's options), with four runs sharing the machine. The same pass took 9.63 CPU-s per ns at tt in one signoff run of 2026-12-20 and 13.05 in another, so the rate of one deck varies by a third with what shares the machine. The plan's earlier 8.6 to 9.9 and 27 to 31 CPU-s per ns were measured on the first block with a deck that saved every node, and they do not apply to this deck. The rates at ss, -40 °C and the fixed cost of the clock edge benches, which also read the kit's cells and start their operating point with gmin stepping, are the highest of their runs of 2026-12-21 (``signoff sim signoff/rf16x8.toml clkedge --corner ss``, ``python -m numberbank.rf.clkedge --clock ramp``, ``signoff run signoff/rf16x8.toml`` and the CI run).

.. list-table::
   :header-rows: 1
   :widths: 30 13 13 13 13 18

   * - committed rate
     - tt
     - ss
     - ff
     - ss, -40 °C
     - unit
   * - block options
     - 13.05
     - 9.62
     - 12.44
     - 8.62
     - CPU-s per simulated ns
   * - signoff's options
     - 36.96
     - 34.41
     - 27.14
     - 30.81
     - CPU-s per simulated ns
   * - fixed cost
     - 52.8
     - 52.8
     - 52.8
     - 60.6
     - CPU-s a run

The kit array is not built, so it has no measured rate. Its runs are counted at 1.8 times rf16x8's rates and fixed cost, a reservation close to its ratio of devices (26 against 14 a bit).

``python -m numberbank.rf.budget`` lists every block transient of a landing with its CPU seconds and prints the three figures against their limits. It exits non-zero when one of them fails. The counts are derived from the benches' code (the segments and slots of the ``array`` bench and the read slot of the R-to-bitline test), so the budget follows the benches. ``tests/test_budget.py`` holds the landing within the limits and the tables of this section to the module. ``make cost`` is not part of a landing.

The table gives the simulated time of each run in write cycles T and read slots of 1.6 ns, and in ns per corner with the block's options and, after the plus sign, with signoff's options. T is 1.5 ns at tt and ff and 2.0 ns at ss. Every run of the ``array`` bench and of the reserved benches starts 0.3 ns before its first edge, and the read slot of the R-to-bitline test 0.2 ns before its edge. The CPU-minutes include the fixed cost of every run.

.. list-table::
   :header-rows: 1
   :widths: 15 29 10 10 10 10 6 10

   * - run
     - per corner
     - tt
     - ss
     - ff
     - ss, -40 °C
     - runs
     - CPU-minutes
   * - R-to-bitline test
     - the read from 15 to 0 of ``make cost``'s sequence alone
     -
     - 3.2
     -
     -
     - 1
     - 1.4
   * - ``array`` on ``rf16x8_kit``
     - pass 2 with the idle cycles and read 2 (18 T + 16 reads), then one read slot
     - 53.2 + 1.9
     -
     -
     -
     - 3
     - 27.7
   * - ``array``
     - 4 segments (34 T + 32 reads), then the slowest read slot, and at ss the options comparison
     - 103.4 + 1.9
     - 124.6 + 4.2
     -
     -
     - 13
     - 57.5
   * - ``clkedge``
     - two writes, with each option set
     -
     -
     -
     - 5.8 + 5.8
     - 2
     - 5.8
   * - ``clkramp``
     - two writes on each of 16 mismatch samples
     -
     -
     -
     - 92.8
     - 16
     - 29.5
   * - ``pulse``
     - the chain writes and 4 bisection steps in one run (10 T), then the last bracket (2 T) at ss and ff
     - 15.3
     - 20.3 + 4.3
     - 15.3 + 3.3
     -
     - 5
     - 18.1
   * - ``hold``
     - 6 writes, then the same 6
     - 9.3 + 9.3
     - 12.3 + 12.3
     - 9.3 + 9.3
     -
     - 6
     - 28.2
   * - Liberty measurement
     - 2 T + 4 reads
     - 9.7
     - 10.7
     - 9.7
     -
     - 3
     - 8.5
   * - fault run
     - 2 T, then 2 T
     -
     - 4.3 + 4.3
     -
     -
     - 2
     - 4.9

The clock edge benches' runs depend on no other run. The four segments of the ``array`` bench run side by side. After them, its slowest read slot runs again with signoff's options, and at ss the same slot with the block's options and the first write of pass 2 with both option sets run beside it. The kit array runs only the segments that the ratios are taken over, with the same lengths as rf16x8's at tt.

The ``pulse``, ``hold`` and fault rows and the Liberty measurement are reservations for parts that are not written yet, counted as the sections above define them. Every deciding run is confirmed by a run with signoff's options that follows it: the last bracket of the bisection at ss and ff, the ``kept`` runs and the edges 30 % short of the hold at every corner, and the fault's chain writes. The Liberty measurement takes two write cycles for the CLK slews and four read slots for two RADDR slews in both directions. The fault run ``short_pulse_chain`` is counted at ss only and as the chain writes alone, because the ``pulse`` bench stops after failed chain writes. It must wait for the fault's copy and extraction, which is reserved as 5 minutes of the chain without ngspice CPU time.

The CI stages run one after another: the test suite, signoff of ``rf16x8_kit`` and signoff of rf16x8. Inside a stage a run starts on a free core when the runs that it follows have ended, the run with the longest path of CPU time still ahead of it first, and the stage lasts until its last run ends. This is the budget's model of signoff, which ran the ``array`` bench's two corners side by side. The chain is the sum of the stages plus the fault's copy and extraction.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - check
     - count
     - limit
   * - largest run (``array`` pass 2 on ``rf16x8_kit`` at tt)
     - 12.3 CPU-minutes
     - 12 CPU-minutes, not met
   * - chain
     - 42.0 minutes
     - 40 minutes on 8 cores, not met
   * - total
     - 181.6 CPU-minutes
     - 120 CPU-minutes, not met

No check is met, and each stands in ``signoff/pending``. The largest run is the kit array's reservation at 1.8 times rf16x8's rates. Without the clock edge benches the chain would be 37.5 minutes. The parts built so far, the ``array`` bench, the clock edge benches and the R-to-bitline test, count 94.2 CPU-minutes (the clock edge benches 35.3), and the reservations of the kit array, the ``pulse`` and ``hold`` benches, the Liberty measurement and the fault run 87.4.

The signoff time-out of a bench (``minutes``) is twice the CPU time of its runs at its slowest corner, taken in whole minutes rounded up (``budget.minutes``).

Block transients run with ``method=trap trtol=7`` and otherwise the characteriser's options, start from ``.ic`` of a table of words and check every storage node against the table 10 ps before the first input moves and at the last time point (``numberbank/rf/block.py``). The ``array`` bench and ``make cost`` use them.
