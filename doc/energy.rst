Energy per access
=================

The write and read energy of rf16x8 are measured by the ``array`` bench on the extracted netlist (Benches). Its ``write_fj`` is the mean over the write cycles of pass 2, leaving out the write of word 0, which RADDR shows, and its ``read_fj`` is the mean over the read slots of read 1 and read 2 that move RADDR. Both are supply energy less leakage, including the energy that the input sources deliver into the pins. A hand calculation from the extracted capacitances gives the same two figures split by node group, so that a change in the bench figures can be traced to a part of the block.

Hand calculation
----------------

Every node that rises draws C·V² from the supply or the input source that drives it, with V = 1.2 V at tt. Half of it is stored on the node and dissipated when the node falls, which draws nothing. The rising nodes of each window are counted from the logic of the bench's tt sequence (``array.segments("tt")``), not from simulated waveforms, over the bench's own windows: 15 write cycles and 31 reads. Each figure is the mean over those windows.

The capacitance of a net is the sum of:

* the extracted capacitors on it in ``build/extracted/rf16x8.spice`` (Magic, capacitance only), where a capacitor to VDD or VSS counts on the signal net and a coupling capacitor counts fully on each of its two nets,
* the gate capacitance of every device whose gate is on the net,
* the capacitance of every drain and source on the net, from the extracted area and perimeter of the diffusion and a term per um of device width for the gate overlap and the gate-edge junction,
* the bench's load of 5 fF on each RDATA pin.

A coupling capacitor counted fully on both nets is correct on average for nets that switch independently. It overstates the energy when both nets rise together and understates it when they move apart in the same window.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - device
     - gate (fF/um2)
     - gate (fF/um of W)
     - diffusion (fF/um2)
     - diffusion (fF/um of perimeter)
     - diffusion (fF/um of W)
   * - ``sg13_lv_nmos``
     - 9.09
     - 0.091
     - 0.833
     - 0.0187
     - 0.468
   * - ``sg13_lv_pmos``
     - 9.19
     - -0.273
     - 0.726
     - 0.0250
     - 0.322

The device figures are fitted by ``python -m numberbank.rf.devices`` to single-device ngspice runs of the kit's models at tt (``cornerMOSlv.lib``, section ``mos_tt``, under ``$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models``), with ``pre_layout=0`` as in the extracted netlist. One terminal is ramped from one rail to the other in 1 ns while the other three are held at the device's own rail (VSS for NMOS, VDD for PMOS), and the charge that its source delivers, divided by 1.2 V, is fitted over widths from 0.22 to 2 um. The gate is fitted over lengths of 0.13 and 0.35 um, and the delay chain's 0.45 um is taken from the same fit. The diffusion is fitted over areas from 0.03 to 0.35 um2 and perimeters from 0.5 to 3 um, which span the extracted ones. The command fails if any run lies more than 0.04 fF or more than 6 % from its fit. The figures in the table were fitted on 2026-12-20 with ngspice 45, and the largest misfits were 0.036 fF and 5.9 %, both of the PMOS gate. Being charge over a full swing, the figures include the bias dependence of the gate and junction capacitance. The diffusion width term holds the gate overlap, so the overlap counts on the gate's net and on the drain's, as a coupling capacitor does. The negative gate width term of the PMOS stands for an effective channel length shorter than drawn. As a check, the gate figures and the diffusion width term give 2.7 fF for the kit's ``sg13g2_inv_1`` (0.74 um NMOS, 1.12 um PMOS), whose Liberty input capacitance at tt is 2.87 fF.

The nodes of a write rise as follows. In pass 2 every latch of the written word flips, so one of its two storage nodes rises.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - group
     - rising nodes per write
   * - CLK and pulse generator
     - CLK, the delay chain (``xpulse_c1``, ``xpulse_c2``, ``clkdb``), the pulse NAND's output ``xpulse_n1`` and ``pclk`` with the PCLK inputs of all 16 word gates, once each
   * - word line
     - ``n1``, ``n2`` and ``n3`` of the written word's gate, and its P and PB, once each
   * - latches
     - for each latch of the written word, Q when it turns to 1, otherwise its inner node X
   * - data lines
     - DIN and ``d`` of each DIN bit that rises, and the data buffer's inner node of each that falls
   * - write predecode
     - each WADDR bit that rises, ``wan`` of each that falls, and the ``wsa`` and ``wsb`` lines that are newly selected

The nodes of a read rise as follows.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - group
     - rising nodes per read
   * - read address
     - each RADDR bit that rises, and ``ran`` of each that falls
   * - read predecode
     - for each address pair that changes, ``rsan`` or ``rsbn`` of the old word and ``rsa`` or ``rsb`` of the new
   * - RB and R
     - RB of the old word and R of the new
   * - bitlines
     - the bitline of each bit in which the words differ and the new word holds 0
   * - output stage
     - RDATA with its 5 fF load of each bit in which the words differ and the new word holds 1

The figures below are printed by ``python -m numberbank.rf.energy``. Capacitance is the mean per rising node of the group.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - write group
     - capacitance (fF)
     - rising nodes per write
     - energy (fJ)
   * - CLK and pulse generator
     - 15.87
     - 6.00
     - 137.1
   * - word line
     - 18.00
     - 5.00
     - 129.6
   * - latches
     - 3.89
     - 8.00
     - 44.9
   * - data lines
     - 21.28
     - 5.73
     - 175.7
   * - write predecode
     - 19.23
     - 2.93
     - 81.2
   * - sum
     -
     - 27.67
     - 568.5

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - read group
     - capacitance (fF)
     - rising nodes per read
     - energy (fJ)
   * - read address
     - 21.61
     - 1.81
     - 56.2
   * - read predecode
     - 30.56
     - 2.45
     - 107.9
   * - RB and R
     - 34.04
     - 2.00
     - 98.0
   * - bitlines
     - 47.50
     - 1.94
     - 132.4
   * - output stage
     - 16.48
     - 1.90
     - 45.2
   * - sum
     -
     - 10.10
     - 439.7

Extracted wiring makes up 50 % of the switched capacitance of a write and 49 % of a read. Gates make up 40 % and 27 %.

The calculation leaves out short-circuit current, leakage and glitches, such as the RB of a word that shares a predecode line with the old or the new word while the address pairs change. It also leaves out the nodes between series devices (the latches' ``pd``, ``nd``, ``pf`` and ``nf``, the read drivers' ``pz`` and ``nz``, and the inner nodes of the word gates, the pulse generator, the NAND2 and the NOR2), which swing only part of the way and not in every access. The pins are charged as a CMOS driver would charge them, which is how the bench counts them.

``test_hand_calculation_against_the_bench`` in ``tests/test_rf_energy.py`` accepts a ratio of the bench's tt figure to the hand figure from 0.8 to 1.5, for the write and the read, so the bench figure halved or doubled fails it.

Results
-------

The figures come from the ``array`` bench in the last ``signoff run signoff/rf16x8.toml`` of 2026-12-21, whose short reports are committed as ``reports/array_tt.json`` and ``reports/array_ss.json``. Energies are per access, less leakage, and include the energy that the input pins take from a CMOS driver on the block's supply. Leakage is the supply power at the operating point of the segments, which varies by less than 6 % between them.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 36

   * - figure
     - tt
     - ss
     - windows
   * - ``write_fj``
     - 653.8 fJ
     - 522.9 fJ
     - 15 write cycles of pass 2
   * - ``read_fj``
     - 502.1 fJ
     - 399.2 fJ
     - 31 read slots that move RADDR
   * - ``idle_fj``
     - 48.5 fJ
     - 45.7 fJ
     - 2 idle cycles
   * - leakage
     - 0.036 uW
     - 0.18 uW
     - operating point
   * - bench over hand calculation, write
     - 1.150
     -
     - hand 568.5 fJ
   * - bench over hand calculation, read
     - 1.142
     -
     - hand 439.7 fJ

The ss figures are 0.80 (writes) and 0.79 (reads) of the tt ones, close to the square of the supply ratio (0.81). With WE low PCLK stays low, so an idle cycle charges only the CLK pin and the pulse generator's delay chain. The bench lies 14 to 15 % above the hand calculation, which leaves out short-circuit current and the nodes between series devices. The kit array's figures and the ratios of the specification's ``write_energy_vs_kit`` and ``read_energy_vs_kit`` are not measured yet, because the kit array is not built.
