==================
IF VGA drawn core
==================

The core (ifvga_core) is drawn by the klayout.db script layout/ifvga_core.py, which writes build/gds/ifvga_core.gds (``make layout``). It holds the input pair, the folded diode loads with their IB2 sources, the inverting follower with IB3 and IB4, and C2. The loop, the DAC and the bias block stay schematic, and the wiring between the blocks is carried as an estimate in the top cell.

.. image:: ifvga_core_layout.png
   :width: 480

1. Floor plan and matching
==========================

The devices sit in one band of rows, 128 x 114 um in all, on a common horizontal axis below the C2 array, which takes most of the cell. Each matched pair is drawn in a single row with its drain strips in a common-centroid order, shared drains and dummy poly at both row ends, as listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 26 22 30

   * - Devices
     - Fingers (W x L, um)
     - Drain order
     - Notes
   * - M1, M2
     - 8 + 8 of 5.0 x 0.25
     - ABBA BAAB
     - low-VT, shared TAIL sources, both centroids at the row centre
   * - M3, M4
     - 2 + 2 of 2.0 x 1.0
     - BAB
     - diodes, OUTP (B) on the two unshared end strips
   * - IB2 (both)
     - 8 + 8 of 7.5 x 0.5
     - ABBA BAAB
     - own nwell with a tap ring
   * - M9
     - 2 of 5.25 x 0.25
     -
     - low-VT
   * - M10
     - 2 of 1.125 x 0.5
     -
     -
   * - IB3
     - 4 of 4.75 x 0.5
     -
     - own nwell, gate on PB3
   * - IB4
     - 4 of 4.5 x 1.0
     -
     -
   * - C2
     - 12 MIM units of 30 x 30
     - 4 x 3 array
     - met3 bottom plates on VSS, one met4 sheet on SRC9

OUTN and FOLLOW rise to metal 2 trunks above the rows and OUTP and SRC9 fall to trunks below. The OUTP and OUTN trunks, gate stubs and pads are mirror images about the row axis. The drain columns that feed them follow the interleaved finger order, so they are not exact mirror images, and the extraction below gives the difference that remains. Substrate taps (VSS) surround the NMOS rows and every nwell has its own VDD tap ring. The dummy poly at each row end is tied to the tap beside it, because a floating dummy leaves an isolated net in the extracted netlist.

The gate lines run on metal 3. IN joins the pair and M9 above the band, and IDLE, NB, PB and PB3 leave the band at its lower edge, where their labels are placed. IB3's gate is on its own line PB3, apart from the PB line of the IB2 loads. A short PB stub above the loads mirrors the PB route below them, so that OUTN and OUTP each cross PB once.

The schematic gives every device its finger count (nf) and the drain and source areas and perimeters of its drawn fingers, with each shared strip counted once and perimeters including the gate edge, as the kit's models expect. The diodes use 2 um fingers because 1 um fingers raised VGS3 by about 30 mV through the narrow-width threshold, which the loop cannot spare at code 0.

2. Checks
=========

``signoff run signoff/ifvga_core.toml`` runs the kit's KLayout rule deck and Magic's full rules (no errors in either), matches the Magic extraction against cells/ifvga_core.spice (22 devices and 11 ports), and simulates the ac bench with the extracted core for the row core_bandwidth_high. The planted fault tests/faults/layout_short.patch adds a metal 2 bar between the OUTP and OUTN trunks, and LVS reports the two ports shorted.

3. Extracted capacitance
========================

The capacitance that the extraction adds to each net is compared with the schematic's estimates in the following table. The extracted figures are the sums of the capacitors on each net in build/extracted/ifvga_core.spice, written by ``signoff extract signoff/ifvga_core.toml ifvga_core`` (capacitance only). The estimate that stood for the core's own wiring before it was drawn is kept in the top cell behind ``core_wiring = 1``, and the part left for the routing between the blocks is used with the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Net
     - Estimate before drawing (fF)
     - Extracted core (fF)
     - Estimate between blocks, kept (fF)
   * - OUTP
     - 60
     - 25.1
     - 20
   * - OUTN
     - 60
     - 24.8
     - 20
   * - FOLLOW
     - 40
     - 9.0
     - 10
   * - IN
     - 15
     - 10.7
     - 10
   * - TAIL
     - 15
     - 15.4
     - 10
   * - IDLE
     - 10
     - 5.5
     - 10

The two outputs differ by 0.3 fF in all. OUTP carries the two unshared diode drain strips, whose junction sits in the device model rather than in this table, and OUTN the pair's interleaved drain columns. SRC9 carries about 1.04 pF of plate and wiring capacitance on top of C2, which only lowers the follower's corner. The deck of each whole-circuit run (for example build/signoff/ifvga.sim.ac/spec/ac/ss_hot_vcm_0.8/cells.spice) holds the Magic extraction of ifvga_core and no other copy of it, so the extracted core is the one simulated. ngspice warns there that ifvga_dac_switch is defined twice, because the deck's own copy of the DAC file comes in beside signoff's, and both copies are the same file.
