==========================
IF VGA design review table
==========================

The plan of the amplifier was read against the specification by readers who had no part in it, before design work started, and a second reading raised one more case. The first circuit was then simulated at every corner, with mismatch, at the crossings of the specification's ranges and through code steps and supply ramps, which raised the cases R11 to R16. Each finding is kept below with the failing case, its severity, the fix taken, and the run or test that covers it. The figures quoted come from the runs that each row names. Those of ``make signoff`` use the extracted core with the other blocks as schematics, and those of ``make headroom`` and ``make crossings`` the schematic.

1. Findings
===========

The findings of both readings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - M9's source fell below IB4's saturation voltage at ss_cold and tt with VCM at 0.8 V, so the follower gain dropped to about 0.7.
     - Serious
     - M9 runs near the pair's current density with C2 at 21.6 pF. IB4 runs from a 10/1 NB diode at under 0.1 V of saturation voltage. The s9 margin is 69 mV or more at every corner.
     - ``make headroom`` (runs/headroom.txt, column s9), gain row at ss_cold
   * - R2
     - The OTA's current reaches FOLLOW through C1 and leaves a loop gain of about 0.1 in band, which the gain law left out.
     - Serious
     - Gm of about 3 uS and gm10 well above 20 A1 Gm keep T_IF small. The model must carry T_IF.
     - model_agreement row and a model test with a known T_IF, both on signoff/pending (model not built yet)
   * - R3
     - An OTA with 5 uS from 1 uA a side left its tail node near 0.04 V.
     - Serious
     - About 0.2 uA a side in moderate inversion from a long-L tail. The OTA tail margin is 238 mV or more at every corner.
     - ``make headroom`` (column otatail), bandwidth_low row at ff_cold
   * - R4
     - A loop with swapped OTA inputs can settle on its balanced point and pass the AC benches.
     - Serious
     - pm_deg is printed only when the loop gain at the lowest frequency is real, positive and above 10 and crosses 0 dB once. The tone gain is printed only when IDLE moved less than 1 mV between the last two 0.5 us windows.
     - tests/test_loopgain.py (sign-flipped loop, two crossings, one reversed case of two), tests/test_tone.py, loop and tran benches, and the planted fault ota_swapped, caught by loop_phase_margin
   * - R5
     - The follower pole was left out of the upper-edge budget, which fell to about 120 MHz at ss_hot.
     - Serious
     - Both poles are budgeted. IB2 was widened to raise gm3 and M10 shortened to unload FOLLOW (doc/failures.rst, items 4 and 11).
     - bandwidth_high row, 179.8 MHz worst at ss_hot
   * - R6
     - The loop's high-pass and the follower's corner together put the lower edge near 5.5 MHz at ff_cold with low capacitors.
     - Serious
     - C1 = 1.5 pF, C2 = 21.6 pF and a Gm near 3 uS (doc/failures.rst, item 9).
     - bandwidth_low row, 3.17 MHz worst at ff_cold
   * - R7
     - Temperature, T_IF, both upper poles and mirror tolerance took the gain at ss_hot to about 15.6 dB.
     - Serious
     - The gain holds 16.6 dB at the worst corner. The gds budget is missed and left open (doc/failures.rst, item 7).
     - gain row, ``make headroom`` (columns gm1/gm3 and gds/gm)
   * - R8
     - The OTA offset adds to the M3/M4 mismatch in the output imbalance, and seeds were run at tt only.
     - Minor
     - M3/M4 at 4 um2, OTA pair and mirror enlarged (doc/failures.rst, item 5). The mismatch rows run 20 seeds at all five corners and both VCM ends.
     - imbalance_gain_mismatch and imbalance_phase_mismatch rows, 0.34 dB and 1.38 deg worst, and runs/mismatch.txt (200 seeds)
   * - R9
     - Both switches of a bit conducting at once, or an MSB step, pull a shared bias line down.
     - Minor
     - The DAC has its own diode line fed by IBD, break-before-make enables, a weak pull-down on each code pin and MIM decoupling.
     - ``make blocks`` (DAC block bench), and the code-step and floating-pin runs of ``make crossings`` (runs/crossings.txt)
   * - R10
     - The OTA input capacitance loads each output.
     - Minor
     - Counted in the output load, and the OTA pair is 1/8 um.
     - bandwidth_high row
   * - S1
     - The rows bound on the extracted layout are judged on a schematic, and the estimated wire loads leave the schematic once the core is drawn. Wiring of 60 fF per output and 40 fF on FOLLOW took the upper edge at ss_hot from 145 MHz to 131 MHz in the ``ac`` bench.
     - Serious
     - The core is drawn (doc/layout.rst) and has its layout key, so every binding row, mismatch included, runs with the extracted core at every corner and both VCM ends. The wiring between the blocks stays an estimate in the top cell.
     - every binding row of ``make signoff``, and core_bandwidth_high of signoff/ifvga_core.toml
