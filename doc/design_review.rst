==========================
IF VGA design review table
==========================

The plan of the amplifier was read against the specification by readers who had no part in it, before design work started, and a second reading raised one more case. The first circuit was then simulated at every corner, with mismatch, at the crossings of the specification's ranges and through code steps and supply ramps, which raised the cases R11 to R16, and the model raised R17. The first release was then simulated again with the core extracted, which raised R18 to R23, a reading of the second revision's plan raised R24 to R28, the second revision simulated again raised R29 to R35, and a reading of the lean-DAC plan raised R36 to R39. Each finding is kept below with the failing case, its severity, the fix taken, and the run or test that covers it. The figures quoted come from the runs that each row names. Those of ``make signoff`` use the extracted core with the other blocks as schematics, and those of ``make headroom`` and ``make crossings`` the schematic.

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
     - M9 runs near the pair's current density with C2 at 21.6 pF. IB4 runs from the NB diodes at under 0.1 V of saturation voltage. The s9 margin is 75 mV or more at every corner (schematic).
     - ``make headroom`` (runs/headroom.txt, column s9), gain row at ss_cold
   * - R2
     - The OTA's current reaches FOLLOW through C1 and leaves a loop gain of about 0.1 in band, which the gain law left out.
     - Serious
     - Gm of about 3 uS and gm10 well above 20 A1 Gm keep T_IF small. The model carries T_IF with the OTA's mirror pole, 0.08 to 0.12 dB at 50 MHz over the corners.
     - model_agreement row (0.101 dB at worst), the model test with a known T_IF (tests/test_model.py), runs/model.txt
   * - R3
     - An OTA with 5 uS from 1 uA a side left its tail node near 0.04 V.
     - Serious
     - About 0.28 uA a side in moderate inversion from a long-L tail. The OTA tail margin is 123 mV or more at every corner (schematic).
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
     - Counted in the output load, and the OTA pair is now 0.6/6 um (3.6 um2), which raised the upper edge by 2%.
     - bandwidth_high row
   * - S1
     - The rows bound on the extracted layout are judged on a schematic, and the estimated wire loads leave the schematic once the core is drawn. Wiring of 60 fF per output and 40 fF on FOLLOW took the upper edge at ss_hot from 145 MHz to 131 MHz in the ``ac`` bench.
     - Serious
     - The core is drawn (doc/layout.rst) and has its layout key, so every binding row, mismatch included, runs with the extracted core at every corner and both VCM ends. The wiring between the blocks stays an estimate in the top cell.
     - every binding row of ``make signoff``, and core_bandwidth_high of signoff/ifvga_core.toml
   * - R11
     - The bias loop ran out of range at code 0 at every 1.62 V corner. The OTA's standard-VT mirror diode held its node 1.15 V below VDD at ss_cold and left the diode-side input device 43 mV, so IDLE sat up to 515 mV from IN and the code-0 gain fell to -15 dB. The loop bench ran at code 7 only.
     - Serious
     - Low-VT mirror in strong inversion (1/5), standard-VT input pair, and the diodes M3 and M4 in 2 um fingers to keep the code-0 output common mode down (doc/failures.rst, items 8 and 15). The loop bench runs at codes 0 and 7, prints the worse phase margin and the higher lower edge, and measures the loop gain by voltage and current injection (item 10).
     - ``make headroom`` (columns ota7, ota0, idle7, idle0: at least 113 mV beyond saturation, IDLE within 11.2 mV of IN), the loop bench (84.1 deg worst), and ota_margin_mv over 50 seeds in runs/mismatch.txt (49 mV worst)
   * - R12
     - The upper edge was 155.2 MHz at ss_hot, 3.5% over the limit, against a target of 170 MHz on the schematic before drawing.
     - Serious
     - Drawn drain areas and finger counts in the schematic, M10 at 2.25/0.5, smaller OTA inputs and IB2 retuned (doc/failures.rst, item 11).
     - ``make schematic-margins`` (170.5 MHz at ss_hot with the estimates that stood for the core's wiring), bandwidth_high with the extracted core (180.0 MHz), core_bandwidth_high
   * - R13
     - Under 200 mismatch seeds the gain fell to 14.75 dB at ss_cold (sigma 0.6 dB) and the upper edge to 146 MHz at ss_hot.
     - Serious
     - The cause was the single PMOS copy of PB that feeds the DAC (63% of the gain variance), then the NB copy and the DAC diode. The DAC and NB are now fed by four and two exact copies of the PB diode (doc/failures.rst, item 14).
     - ``make mismatch`` (runs/mismatch.txt): every one of 200 seeds meets the gain, upper-edge and imbalance limits at every corner and both VCM ends (15.56 dB, 166.4 MHz and 0.418 dB worst), since the DAC's gate lines are decoupled (doc/failures.rst, items 16 and 19).
   * - R14
     - A code step 7 to 0 at ss_cold took 22.7 us for IDLE to settle, into the saturated point of R11, and the MSB step dipped the DAC's bias line by 78 mV and the gain for up to 150 ns.
     - Serious
     - R11, and C1 halved to 1.5 pF with 50% more OTA current, so the loop's unity-gain frequency at code 0 is 97 kHz or more (doc/failures.rst, item 9). The DAC's bias line carries four times the current.
     - ``make crossings`` (runs/crossings.txt, code steps 0 to 7, 7 to 0 and 3 to 4 at tt and ss_cold with the tone running: IDLE settles to 1 mV within 2.45 us, and the mean output moves 18 mV at most)
   * - R15
     - Open code pins rose above the supply on a supply ramp (1.73 V while VDD was at 0.6 V).
     - Minor
     - Traced to the charge that the pull-down's channel takes from its drain as it forms. A 50 fF MIM from each pin to VSS divides it down (doc/failures.rst, item 12).
     - ``make crossings`` (floating pins on ramps of 10 ns, 1 us and 100 us at tt and ss_cold: 0.39 V peak, below the supply)
   * - R16
     - The loop nulls the OTA input, not the outputs, so the OTA's offset stays on the outputs: 4.6 to 5.9 mV systematic at ss_cold, and 18 mV worst under mismatch.
     - Minor
     - No row binds the output offset, and it is recorded untrimmed. The systematic part is now under 3.4 mV at code 7 (``make headroom`` and the ``ac`` bench's offset_mv), and the worst of 200 seeds is given in runs/mismatch.txt.
     - runs/mismatch.txt (offset_mv)
   * - R17
     - The model showed that the amplitude imbalance at ss_cold with VCM 0.8 V (0.134 dB) came through the tail: the DAC units near their knee coupled the tail's swing into their undecoupled gate lines, and one seed of 2,000 gave 0.608 dB.
     - Serious
     - MIM decoupling of 0.8 pF for each unit on every gate line, and a weak connect switch so the bias line dips only about 50 mV on a code step (doc/failures.rst, items 19 and 20). The model takes the DAC's admittance over frequency.
     - runs/model.txt (imbalance against the transistors), ``make mismatch`` (0.418 dB worst of 2,000 seeds), runs/crossings_first_release.txt (dip_mv, first release)
   * - R18
     - The carry from code 3 to 4 switched three units off and four on through an all-off state, the bias line IBD dipped 51 to 86 mV, and the gain fell 20 to 30 dB below code 3's for up to 0.5 us (ss_cold).
     - Serious
     - A static thermometer decoder with one line for each unit, lines precharged from a replica diode before they connect to IBD, and a glitch filter on each line (doc/failures.rst, item 22).
     - rows step_dip and step_settle (staircase bench at every corner), ``make blocks`` (the DAC bench: IBD's move on every step, and the pins changing 1 ns apart in either order)
   * - R19
     - There was no way to switch the IP off, and start-up at code 0 took about 10.5 us (ss_hot, 10 ns supply ramp).
     - Serious
     - An EN pin with clamps on IREF, PB, NB and IBD, a preset switch from IN to IDLE, and a release delay from a PB copy charging a MIM after EN and the supply are both ready (doc/failures.rst, items 23 and 24).
     - rows power_down_current and wakeup, the planted fault iref_clamp_missing (caught by power_down_current), ``make crossings`` (open EN, EN toggling at 1 MHz, code change while off, supply ramps with EN tied, EN edges of 1 ns and 1 us)
   * - R20
     - The second harmonic was -24.4 dBc at tt with 200 mV peak differential out, through the follower's drive of M2.
     - Minor
     - Traced by path and three cures run. None fits the S9 rule at ss_cold, the 0.55 mA budget and the supply rejection together, so the row stays unmet (doc/failures.rst, item 21).
     - row hd2 (stretch, pending), runs/hd2/README.txt with the trace and three attempts
   * - R21
     - The model read 0.62 dB off the transistors at 5 MHz, code 7, tt, because the OTA term was fitted at one frequency.
     - Minor
     - The OTA's Gm, the admittances of IDLE, FOLLOW and C1 and M9's drive are taken over frequency from the block runs, and a term for IN's pull on IDLE through M2's gate was added.
     - row model_band (2 to 200 MHz, every code and corner), tests/test_model.py
   * - R22
     - One via feeds both IB2 sources, 9 to 12 mV of drop at tt with resistance extraction.
     - Serious
     - Left to the drawing of every block, which redraws the core's supply straps.
     - none yet: the resistance-extraction target of the drawn macro ("IF variable-gain amplifier: architecture", Section 6.4) will cover it
   * - R23
     - Poly-only stripes at the core's row ends, C2 in a single MIM layer, and ``make function`` failing on a fresh clone.
     - Minor
     - Every simulating make target now depends on the layout it needs. The dummies and the stacked C2 are left to the drawing of every block.
     - a fresh-clone run of ``make function``; the dummies and C2 wait for the drawn macro ("IF variable-gain amplifier: architecture", Section 6.4)
   * - R24
     - The loop at code 0 settles with a 1.6 us time constant, so a preset alone misses the 3 us wake-up.
     - Serious
     - The OTA runs in weak to moderate inversion and its tail steps with the code from the thermometer lines, 0.3 uA at codes 5 to 7 to 2.7 uA at code 0 (tt).
     - row wakeup at codes 0 and 7, the loop bench at every code (pm_deg and fu_ratio), the codes bench's OTA margin at every code
   * - R25
     - A 10 mV dip of IBD takes the tail down 18 to 23% and the gain by about 2 dB.
     - Serious
     - The precharge of R18 leaves IBD within 1.2 mV on every one-code step at every corner (DAC block bench).
     - row step_dip, ``make blocks`` (IBD's move on every step at tt; the same bench's figures at every corner are given in doc/failures.rst, item 22)
   * - R26
     - On a 100 us supply ramp with EN tied high, a delay timed from EN alone releases the preset near 0.95 V, where the loop has no headroom.
     - Serious
     - A supply-ready detector (one long PMOS against a copy of the reference, off while EN is low) trips at 1.46 to 1.52 V over the corners, and the delay starts from the later of EN and ready.
     - the bias block bench (benches/blocks/bias.sp: PRESET's release after supply ramps of 10 ns, 1 us and 100 us with EN tied to VDD, every corner), ``make crossings`` (the whole circuit woken by ramps of 10 ns and 1 us with EN tied to VDD in the committed record; its 100 us ramp runs without --quick)
   * - R27
     - Each 0.42/15 code-pin pull-down took about 4 uA from a pin held high.
     - Serious
     - Stacks of 0.42/15 devices (0.42/735 on the code pins, 0.42/600 on EN) with the hold-down capacitor kept, at most 0.19 uA from a driven pin at ff_cold, and a keeper on EN against the stack's channel charge.
     - row power_down_current at code 7, ``make blocks``
   * - R28
     - The -35 dBc second-harmonic target collides with the S9 headroom and the current budget.
     - Minor
     - Checked on paper and then in three runs. No cure fits, and no headroom or current target was eased.
     - runs/hd2/README.txt, row hd2 in signoff/pending
   * - R29
     - With the code pins 1 or 5 ns apart, a step from code 3 to 4 or back passed through code 0, and the lines pulsed off re-ran their precharge window, so the gain sat 14 to 15 dB below code 3's for about 100 ns (ss_cold, ff_hot).
     - Serious
     - Units switched at the drain by thermometer lines whose drivers are starved on both edges, so a wrong code lasting 5 ns moves no switch gate into the window where its unit's drain moves (doc/failures.rst, item 25).
     - row step_skew (skew bench, every corner)
   * - R30
     - After a 10 ns supply ramp the first wake at ss_cold, code 7, took 3.22 to 3.24 us, because the DAC's precharge bias slewed down from VDD. The wakeup bench started from an operating point with EN low, which a power-up never leaves. The preset switch barely conducted at 1.62 V with VCM 0.8 V.
     - Serious
     - No precharge in the DAC, the wakeup bench ramps the supply with EN low first, a new start-up row, and a low-VT preset switch (doc/failures.rst, items 26 and 33).
     - rows wakeup and startup at codes 0 and 7, every corner, and row preset_kick
   * - R31
     - benches/enable.sp held EN at 1.0 V from the start, because ngspice pasted its brace terms into the B-source as text, and the wake measurement read 0 us where the IP settled before its reference.
     - Serious
     - Parenthesised brace terms, each EN-driven bench checks its own EN waveform, and the wake measurement fails when its signals are settled at the reference (doc/failures.rst, item 27).
     - tests/test_wakeup.py and tests/test_enable.py, and the crossings record run again in full with every EN checked (runs/crossings.txt, Section 12)
   * - R32
     - The DAC held 481 transistors and the bias block 82, against 10 in the core.
     - Serious
     - Units on IBD with series switches, one decoder gate for each line as its switch driver, and one shared pull-down leg in the bias block mirrored onto each pin.
     - the transistor counts in the datasheet (Section 7.11)
   * - R33
     - Under mismatch the staircase fell more than 1 dB in 9 of 24 samples at ff_hot, and the row judged the nominal figure alone.
     - Serious
     - The units' drain charge reaches IBD slowly, the starved drivers and the OTA's tail have separate bias lines, and the OTA's tail steps are smoothed on OTAB (doc/failures.rst, items 29 and 31).
     - row step_dip_mismatch (8 samples at every corner) beside row step_dip; it misses at ff_cold with the present draws (0.46 dB, signoff/pending)
   * - R34
     - The steps fell from 7.9 dB (code 0 to 1) to 1.3 dB (code 6 to 7) at tt.
     - Minor
     - Units sized from the gain law for steps of about 3 dB.
     - row step_spread (codes bench, every corner, both VCM ends)
   * - R35
     - With EN low the IP drew 1.58 uA at ff_hot, the records were not run again for the second revision, and the upper edge on the schematic with the core's wiring estimate was 169.3 MHz at ss_hot.
     - Minor
     - The lean DAC's logic has no static path with EN low. The records are run again for the lean DAC where signoff/pending does not list them.
     - row power_down_current at every corner, and the mismatch, margin, comparison and crossings records run again on the lean DAC
   * - R36
     - The largest unit puts about 30 fC on IBD when its switch opens, 4 to 6 mV if it arrives at once, against the 1.7 mV that a 0.3 dB dip allows.
     - Serious
     - Units of 0.75 um length, and switch gates that cross the drain's window over tens of nanoseconds (doc/failures.rst, item 28).
     - rows step_dip and step_dip_mismatch, ``make blocks`` (IBD's move on every step)
   * - R37
     - A preset switch large enough to hold IDLE within 20 mV against FOLLOW's rise would put about 70 fF on IDLE.
     - Serious
     - A low-VT switch of 4.6 fF. Limiting FOLLOW's rise by releasing IB3's line slowly did not work, because FOLLOW rises fastest as M9 leaves triode when C2 ends charging. An 8.3 pF MIM load switched onto FOLLOW while PRESET is high brings FOLLOW's slope to about 5 V/us, and a bypass of IB3's pass device in that time charges C2 well before the release (doc/failures.rst, item 33).
     - row preset_kick (wakeup bench, every corner at its own VCM, 17.0 mV worst at ss_cold), row wakeup, and the preset bench of ``make blocks`` (FOLLOW's slope)
   * - R38
     - A pin held only by a keeper from its own buffer stays high for about 45 ms when its driver lets go.
     - Serious
     - An unconditional pull-down on every pin, mirrored from one leg of eight long PMOS in the bias block that runs with the IP off, 0.04 to 0.14 uA from a driven pin over the corners.
     - row pin_release (pins bench, every corner, EN low and EN high)
   * - R39
     - The lean DAC as first counted needed 111 transistors.
     - Minor
     - Drivers merged into the decoder gates, one fingered IBD diode, and an OTAB path with no clear circuit.
     - the transistor counts in the datasheet (Section 7.11)
