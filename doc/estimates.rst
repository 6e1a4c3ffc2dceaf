Schematic estimates
===================

Three circuits of the register file were sized before its layout exists, by ngspice testbenches on the cells' schematics with wires modelled as RC ladders. The scripts are in ``numberbank/estimates/`` and write their decks under ``build/estimates/``. The deck of each ss run is kept in ``doc/estimates/``, written by the script with ``--deck`` (its second line names the command). These are estimates only. The register file's own benches on the extracted block (Benches) judge the specification's rows.

Each script reads its limits from the specification's rows in ``signoff/rf16x8.limits.toml``. A figure exactly at its row's max or min passes, as in signoff. A row without ``corners`` holds at every corner. A row's ``corners`` must be a list of the corner names. At a corner that no row of a script names, the script prints its figures and fails, because nothing was judged.

Wires are minimum-width Metal1 or Metal2 with the resistance and capacitance per um that the coefficients of the kit's Magic extraction file ``ihp-sg13g2-extract.tech`` (typical style) give, in ``numberbank/estimates/wires.py``. Two cases bracket the neighbours that routing will give a line.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - wire
     - ohm per um
     - fF per um, dense (a quiet neighbour at minimum pitch on each side, counted as ground)
     - fF per um, isolated
   * - Metal1
     - 0.6875
     - 0.289
     - 0.085
   * - Metal2
     - 0.44
     - 0.335
     - 0.073

Word gate
---------

``python -m numberbank.estimates.wordgate --corner ss`` drives PCLK of one ``nb_wordgate_4`` with a 100 ps edge (10 % to 90 %) while SA and SB are high. P and PB each run along 40 um of Metal1 in eight sections, with one extracted ``nb_bitlatch_1`` at the end of each. D is inverted between two pulses, so the measured pulse writes every latch, and the far latch's Q is checked. The script reads the max of the specification's ``pulse_slew`` row (150 ps) and fails unless every 10 % to 90 % edge of P and PB at the far latch is at most that max (design-review finding 2). ``--extracted`` simulates the extracted word gate in place of its schematic.

.. list-table:: far latch at ss, runs of 2026-12-20
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - edge (ps)
     - schematic, dense
     - extracted, dense
     - schematic, isolated
     - extracted, isolated
   * - P rise slew / delay
     - 93.0 / 327.1
     - 95.0 / 324.8
     - 65.3 / 314.4
     - 67.2 / 312.2
   * - P fall slew / delay
     - 66.2 / 277.1
     - 67.5 / 276.5
     - 49.3 / 267.5
     - 50.7 / 267.0
   * - PB rise slew / delay
     - 111.0 / 242.6
     - 113.0 / 245.6
     - 81.1 / 224.2
     - 83.6 / 227.4
   * - PB fall slew / delay
     - 115.7 / 297.8
     - 117.6 / 297.9
     - 94.0 / 276.4
     - 96.2 / 277.3
   * - skew P after PB, opening / closing
     - 29.3 / 34.5
     - 26.9 / 30.8
     - 38.0 / 43.4
     - 34.9 / 39.6

P passes one more inverter than PB, so P switches 27 to 43 ps later. While the latch closes, P and PB are then both high for that time, and the input stage can still pull X low (Architecture, Cells). The write window is measured on the extracted array. A wider second inverter would cut the skew to about 11 to 21 ps in the schematic at a cost of two to three sites; it was not drawn.

Pulse generator
---------------

``python -m numberbank.estimates.pulse --corner ss`` drives CLK of ``nb_pulsegen_1`` (EN high) with a 100 ps edge. PCLK runs along 60 um of Metal2 to 16 word gates, and the far one, alone selected, drives P and PB along 40 um of Metal1 to eight bit latches. The far latch starts at 0 and is written 1 and then 0, first with CLKDB joined to DLY (``writes`` is 1 when Q ends within 10 % of VDD of each value), then with DLY driven by an ideal !CLK, delayed and given the chain's own CLKDB edge. Eight bisection steps between 0 and 1.5 times ``chain_ps``, from a bracket that the script simulates and checks, give ``least_ps`` as the upper end of the last interval, and ``margin`` is ``chain_ps`` over ``least_ps`` (design-review finding 11). The script reads the min of the specification's ``pulse_margin`` row (1.25) and of its ``pulse_writes`` row, and fails unless ``margin`` and ``writes`` are each at least their row's min. The register file's ``pulse`` bench (Benches) takes fewer steps over a narrower bracket, because it runs on the whole extracted block.

.. list-table:: runs of 2026-12-21, dense wires unless stated
   :header-rows: 1
   :widths: 28 12 12 12 18 18

   * - run
     - ``chain_ps``
     - ``least_ps``
     - ``margin``
     - PCLK at the far word gate, 10 % to 90 %
     - P high at the far latch
   * - tt
     - 354.5
     - 170.3
     - 2.08
     - 102.0 ps
     - 340.7 ps
   * - ss
     - 554.9
     - 250.4
     - 2.22
     - 155.0 ps
     - 563.6 ps
   * - ff
     - 248.5
     - 126.7
     - 1.96
     - 70.4 ps
     - 223.4 ps
   * - ss, extracted pulse generator
     - 571.9
     - 264.7
     - 2.16
     - 156.9 ps
     - 565.0 ps
   * - ff, extracted pulse generator
     - 251.2
     - 131.0
     - 1.92
     - 70.5 ps
     - 218.8 ps
   * - ss, isolated wires
     - 554.9
     - 230.8
     - 2.40
     - 116.3 ps
     - 572.0 ps

Every run writes both values. The chain is three inverters of 0.30/0.50 um (NMOS/PMOS) with 0.45 um channels. ``--vdd`` and ``--temp`` run the estimate at other crossings of the supply (1.08 to 1.32 V) and temperature (-40 to 125 °C) ranges with the corner's transistors, and ``--clk-slew`` with another CLK edge. The margin is least at ss, 1.08 V and -40 °C, where the long-channel chain is fastest against the latch and the word gate, and next at the other crossings of 1.08 V and -40 °C.

.. list-table:: runs of 2026-12-21 at the crossings of the ranges, 100 ps CLK edges, dense wires
   :header-rows: 1
   :widths: 16 16 16 18 18 16

   * - transistors
     - VDD (V)
     - temperature (°C)
     - ``chain_ps``
     - ``least_ps``
     - ``margin``
   * - tt
     - 1.08
     - -40
     - 361.7
     - 224.6
     - 1.61
   * - tt
     - 1.08
     - 125
     - 485.6
     - 207.7
     - 2.34
   * - tt
     - 1.32
     - -40
     - 276.9
     - 142.8
     - 1.94
   * - tt
     - 1.32
     - 125
     - 385.4
     - 146.8
     - 2.63
   * - ss
     - 1.08
     - -40
     - 419.1
     - 270.1
     - 1.55
   * - ss
     - 1.08
     - 125
     - 554.9
     - 250.4
     - 2.22
   * - ss
     - 1.32
     - -40
     - 311.4
     - 160.6
     - 1.94
   * - ss
     - 1.32
     - 125
     - 427.9
     - 168.0
     - 2.55
   * - ff
     - 1.08
     - -40
     - 315.4
     - 186.7
     - 1.69
   * - ff
     - 1.08
     - 125
     - 430.5
     - 179.1
     - 2.40
   * - ff
     - 1.32
     - -40
     - 248.5
     - 126.7
     - 1.96
   * - ff
     - 1.32
     - 125
     - 351.1
     - 131.7
     - 2.67

A slow CLK edge narrows the pulse. At ss, 1.08 V and -40 °C, P is high at the far latch for 384 ps with a 100 ps CLK edge and for 352 ps with a 0.5 ns edge (20 to 80 %), and the margin falls to 1.25 (``chain_ps`` 554.5 and ``least_ps`` 441.9, both from CLK at 50 %), against 1.46 at tt and 1.45 at ff, both at 1.32 V and -40 °C with the same edge. The estimate simulates the schematics with modelled wires, so the register file's clock edge benches hold the write at this crossing on the extracted block (Benches, Clock edge).

Read path
---------

``python -m numberbank.estimates.readpath --corner ss`` simulates the read path from RADDR through ``nb_inv_4`` (address complement), ``nb_nand2_2`` and ``nb_inv_4`` (predecode line), ``nb_nand2_2`` (RB), ``nb_inv_4`` (R) and ``nb_readdrv_1`` onto a bitline of 16 drivers, then ``nb_inv_4`` into 20 fF. RADDR[0] moves the read between words 14 and 15, which lie at the far end of the predecode lines and of the bitline and hold opposite data. Both RDATA edges are taken for both address edges, and the old and new words' drivers overlap for one inverter delay, as in the array. The predecode lines and the bitline are 53.8 um of Metal2, and RB and R run 42.2 um of Metal1 along a row of eight bit pairs of 11 sites. Each line carries real instances of the cells that it drives. The script reads the max of the specification's ``read_delay`` row (1500 ps at tt and ss) and fails when the worst delay is above it. ``--wires isolated`` takes the lighter wires.

.. list-table:: RADDR to RDATA, runs of 2026-12-20
   :header-rows: 1
   :widths: 16 22 22 40

   * - corner
     - dense wires
     - isolated wires
     - worst case, dense
   * - ss
     - 1195 ps
     - 941 ps
     - RADDR[0] falling through the address complement, RDATA falling, bitline rising through the driver's PMOS
   * - tt
     - 752 ps
     -
     -
   * - ff
     - 489 ps
     -
     -

At ss with dense wires the stages of the worst case take 57 (address complement), 75 (predecode NAND), 94 (line driver), 171 (RB), 595 (driver and bitline) and 204 ps (output stage), and the bitline's 10 % to 90 % edge takes 1133 ps. The path of the first routed block (``nb_inv_1`` complement, ``nb_nor2_2`` predecoder, ``nb_inv_1`` for R, ``nb_inv_1`` and ``nb_buf_4`` at the output) gave 1574 ps at ss with dense wires in the same script. Dense wires on every line are the pessimistic bound. The bitlines lie one bit pair (5.28 um) apart, so the isolated figure is nearer for them. Whether the block meets the row is decided by ``read_ps`` of the ``array`` bench on the extracted block, which stands in ``signoff/pending`` until then.
