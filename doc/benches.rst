Benches
=======

The register file is signed off as a block of kind analog, so signoff does not simulate its Liberty. Its write port, its storage and its energy against the kit-cell array are held instead by three ngspice benches on the extracted netlists, which signoff starts as ``[[bench]]`` commands at every corner of their rows. Each bench simulates everything it reports, so no bench reads another bench's run. The one exception is the kit array's energy, which the ``array`` bench reads from the kit run's ``report.json``. None of the benches is built yet. This page is the definition that they and the register file's Liberty measurement (``numberbank/rf/timing.py``) must follow.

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
     - ``margin_ps``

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
     - the delay from CLK rising to CLKDB falling
   * - CLK minimum low time
     - the delay from CLK falling to CLKDB rising

Setup and hold are measured at the smallest and the largest CLK slew of the Liberty table. The hold covers the whole pulse, which is far longer than a master-slave flip-flop's hold (Lecture 9, section 3.1). Setup is taken on the select and enable lines, not on the written word, because a select change that arrives while the pulse is open writes the old word as well as the new one. A setup found as the latest change that still writes the new word can therefore let the old word be overwritten. The DIN setup gives away the negative setup of a pulsed latch (Lecture 9, section 3.1), and in return all constraints are measured directly, without a search.

Array
-----

The ``array`` bench drives CLK, WE, WADDR, DIN and RADDR of the extracted block with one transient per corner. The data are a fixed-seed pattern D(a) with a different byte at every address a, and then its complement. In each write, DIN, WADDR and WE change at their Liberty setup before the CLK edge, and they are held until the next change. Each RDATA output carries the same load in both arrays. The kit array runs the same waveforms at tt, except that its CLK keeps half the cycle throughout pass 1, because the minimum phases belong to rf16x8's pulse generator.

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
     - running, one cycle at the minimum high time and one after the minimum low time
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

WE rises at its setup before the first edge of each pass and falls at its setup before the first idle edge. Every bit is written and read at both values. Every word is read after the whole pass and before it is overwritten, so a write that disturbs any other word is seen, the previously addressed word included. The second pass runs in the reverse order of the first, so a disturbance of a word that the first pass writes later is seen in the second.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - figure
     - definition
   * - ``errors``
     - the number of RDATA bits that differ from the data last written to their address, at the end of each of the 32 read slots (256 bits)
   * - ``read_ps``
     - the longest delay from RADDR to an RDATA bit that changes, over the 32 reads
   * - ``write_fj``
     - the supply energy per cycle over the cycles of pass 2, each from one rising CLK edge to the next, less leakage, leaving out the write of word 0, which RADDR shows on RDATA
   * - ``read_fj``
     - the supply energy per read slot, from one RADDR change to the next, less leakage
   * - ``idle_fj``
     - the supply energy per idle cycle, less leakage
   * - ``write_ratio``, ``read_ratio``
     - at tt, ``write_fj`` and ``read_fj`` over the kit array's, read from the kit run's ``report.json``

Write and read energy thus come from separate cycles in both arrays. Write energy is taken over whole CLK cycles with RADDR steady, and read energy with CLK, WE, WADDR and DIN steady. In pass 2 every latch changes state, so both arrays are measured on the same data. Leakage is the supply power at the operating point before the first edge, times the length of the cycle or slot. A read slot is 1.6 ns, just over the 1.5 ns limit of ``read_delay``, so a read that misses the limit is either measured or counted in ``errors``. The bench fails when the kit run's ``report.json`` is missing or older than the kit array's GDS.

Pulse
-----

The ``pulse`` bench writes the far latch, which starts at 0 from an initial condition. It first writes 1 and then 0 through the pulse generator's delay chain, with CLKDB joined to DLY (the chain writes). DLY is then driven from CLK, inverted and delayed by an ideal source. Four bisection steps between half and the whole of ``chain_ps``, each of two writes (1 and then 0), find the least delay that still writes both values. The bench stops after the chain writes when they fail.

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

The ``hold`` bench makes two writes into the word of the far latch, one at the smallest and one at the largest CLK slew of the register file's Liberty table at that corner. The pulse is closed when the last latch of that word has closed, at the later of P below 10 % and PB above 90 % of VDD. After each pulse has closed and before the next rising CLK edge, DIN, WADDR and WE make both edges, which gives the shortest delay from each pin to the first line it drives. No pulse is made in that time, so nothing is written.

``margin_ps`` is the Liberty hold less the time from the CLK edge to the pulse closed, plus the shortest delay from the pin, taken as the least value over DIN, WADDR and WE, both edges of each and both CLK slews.

Simulation budget
-----------------

The block transients are budgeted by count. Each limit is computed from the counts of a landing (simulated ns under each option set, and runs) at committed rates, never from a measured time, because the same commit took 44 CPU-minutes in CI on one machine and 73.5 on another. Per landing, no single ngspice run may take more than 12 CPU-minutes, the longest chain of runs that must follow one another (through the CI stage order, the bisection steps of the ``pulse`` bench and the fault's copy and extraction) must end within 40 minutes on the 8-core machine, and all block transients on both arrays together must stay within 120 CPU-minutes. The budget test counts every run of the benches, the fault run ``short_pulse_chain`` and the register file's Liberty measurement, with fixed reservations for those not built yet, and it counts each run's fixed cost of reading the netlist apart from its simulated time. A sequence longer than one run allows is split into segments that run side by side. The budget test is not built yet and stands in ``signoff/pending``.

The committed rates are the highest measured on a machine of the project's kind. For rf16x8 they are those of ``make cost`` and its ``--tight`` runs of 2026-12-20 on a shared machine (Register file rf16x8, Simulation cost), which lie above the plan's 6.95 CPU-s per ns at ss.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - committed rate
     - tt and ff
     - ss
     - unit
   * - block options
     - 8.62
     - 8.45
     - CPU-s per simulated ns
   * - signoff's options
     - 26.23
     - 23.04
     - CPU-s per simulated ns
   * - fixed cost
     - 34.3
     - 34.3
     - CPU-s a run

No run at ff has been measured, so ff takes the tt rates.

The table gives the simulated time of each run in write cycles T and read slots of 1.6 ns, in ns with T = 1.5 ns at tt and ff and 2.5 ns at ss. The counts of the Liberty measurement, two write cycles for the CLK slews and four read slots for two RADDR slews in both directions, are a reservation for a part that is not written yet. The fault run is counted as two cycles per corner, because the ``pulse`` bench stops after failed chain writes.

.. list-table::
   :header-rows: 1
   :widths: 22 18 10 10 10 14 16

   * - run
     - per corner
     - tt
     - ss
     - ff
     - sum
     - CPU-minutes
   * - ``array``
     - 34 T + 32 reads
     - 102.2
     - 136.2
     -
     - 238.4
     - 33.9
   * - ``pulse``
     - 10 T
     - 15.0
     - 25.0
     - 15.0
     - 55.0
     - 7.8
   * - ``hold``
     - 2 T
     - 3.0
     - 5.0
     - 3.0
     - 11.0
     - 1.6
   * - Liberty measurement
     - 2 T + 4 reads
     - 9.4
     - 11.4
     - 9.4
     - 30.2
     - 4.3
   * - fault run
     - 2 T
     - 3.0
     - 5.0
     - 3.0
     - 11.0
     - 1.6
   * - rf16x8
     - 50 T + 36 reads (ff 16 T + 4 reads)
     - 132.6
     - 182.6
     - 30.4
     - 345.6
     - 49.1
   * - ``rf16x8_kit``, ``array``
     - 34 T + 32 reads
     - 102.2
     -
     -
     - 102.2
     - not measured

The CPU-minutes are those of the transients with the block's options at the committed rates. The fixed cost of 34.3 CPU-s comes on top of each run, and the runs with signoff's options that confirm a verdict on top of both, once the benches fix their number. The kit array's rate is not measured, because the array is not built.

Block transients run with ``method=trap trtol=7`` and otherwise the characteriser's options, start from ``.ic`` of a table of words and check every storage node against the table at the operating point and at the last time point (``numberbank/rf/block.py``). ``make cost`` uses them now (Register file rf16x8, Reads and energy on the extracted block).
