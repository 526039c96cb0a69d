=========================================
IFVGA: IF variable-gain amplifier, SKY130
=========================================

The IFVGA is a single-ended-in, differential-out variable-gain amplifier for the IF strip of a receiver, built from the SKY130 1.8 V devices. It takes the mixer's output, DC-coupled at a common mode of 0.8 to 1.0 V, and gives a balanced output with at least 15 dB of gain to 150 MHz into 150 fF a side. A 3-bit code sets the gain in steps of about 3 dB from about -3 dB to 18 dB (Section 3, extracted core). It follows the amplifier of "A 2-V CMOS IF Amplifier with Improved Single-to-Differential Signal Converter" (Palmisano and Pennisi, Section 2 and Fig. 2).

Every figure below names its source (the extracted core, the schematic or the model) and the run that made it. "Extracted core" means that ifvga_core was simulated from the capacitance extraction of its drawn layout and ifvga_loop, ifvga_dac and ifvga_bias from their schematics, with the estimated wiring between the blocks in the top cell. The runs are make targets of the project, and their records are committed under runs/.

1. Description
==============

The input is an NMOS pair (M1, M2) with folded diode loads (M3, M4) fed by PMOS sources (IB2). The idle gate M2 is held by a feedback bias loop, an OTA that senses OUTP minus OUTN and integrates on C1, so the loop nulls the output difference and cancels the pair's offset at DC. C1 returns to the output of an inverting follower (M9, M10), which is DC-free through C2, so above a few MHz the idle gate is driven in antiphase with IN and the gain nearly doubles. The code steers the tail current between the pair and the fixed load currents, so the supply current does not move with code. A static decoder turns the code into seven thermometer lines, one for each tail unit, so a one-code step switches one unit. Every unit's gate stays on the DAC's bias line and each unit reaches the tail through a series switch on its line. The decoder gates drive the switches through starved devices, so a switch crosses the window in which its unit's drain moves over tens of nanoseconds, its unit's drain charge reaches the bias line slowly, and a wrong code that lasts a few nanoseconds while the pins change apart moves no switch. The units are sized from the gain law, so every step is close to 3 dB. The OTA's tail current doubles every two codes down, so the loop's unity-gain frequency stays near that of the top code at every code. EN switches the IP off: every bias line is clamped, the reference runs to VSS, and a switch in the loop holds the idle gate at IN until a delay after EN and the supply are both ready. While it holds, a capacitor on the follower's output slows that output's rise on waking, and IB3's line follows PB without its filter, so the follower has settled before the switch opens. The mid-band gain is

.. code-block:: text

   A = (1 + k d - e) A1 / (1 + T_IF),   A1 = gm1/gm3,   k = gm9/gm10,   d = C1/(C1 + C_IDLE)

where T_IF is the loop gain that the OTA keeps in band and e the pull of IN on the idle gate through M2's own gate. Section 10 gives the fitted values of every term.

The four leaf blocks and the nets between them are shown below.

.. code-block:: text

   IREF, EN -> [ifvga_bias] --NB, PB, PB3--> core       --IBD, PDN--> [ifvga_dac] --OTAB--> loop
                     |  PRESET --------------------------------------------------> loop
   IN -----> [ifvga_core: M1 | M2 pair, M3 M4 diodes, 2x IB2 ; M9 M10 follower, IB3, IB4, C2] ---> OUTP, OUTN
                  TAIL ^          IDLE ^            | FOLLOW                            |
   CODE[2:0] -> [ifvga_dac] --TAIL    [ifvga_loop: OTA, C1, preset switch, FOLLOW load] <-- OUTP, OUTN, IN

The pins of the top cell ifvga, in port order VDD VSS IN OUTP OUTN CODE2 CODE1 CODE0 EN IREF, are listed in the following table.

===================  =========  =============================================
Pin                  Direction  Function
===================  =========  =============================================
VDD, VSS             supply     1.62 to 1.98 V
IN                   input      signal, DC-coupled at 0.8 to 1.0 V
OUTP, OUTN           output     differential output, OUTP in phase with IN
CODE2, CODE1, CODE0  input      static CMOS gain code, a floating pin reads 0
EN                   input      static CMOS enable, high is on, floating reads 0
IREF                 input      10 uA reference current into the pin
===================  =========  =============================================

2. Operating conditions
=======================

The conditions under which every figure of Sections 3 to 6 holds are given in the following table. The corners combine them as the specification's limits file does: tt (1.8 V, 27 C, VCM 0.9 V), ss_cold and ss_hot (1.62 V, -40 and 85 C, slow passives), ff_cold and ff_hot (1.98 V, -40 and 85 C, fast passives). The AC rows run both ends of VCM at every corner.

=======================  ==============  ================================
Condition                Range           Note
=======================  ==============  ================================
Supply VDD               1.62 to 1.98 V
Temperature              -40 to 85 C
Input common mode (VCM)  0.8 to 1.0 V    DC level of IN, set by the mixer
Reference current IREF   10 uA           Section 7.3 gives 8 to 12 uA
Source impedance         50 ohm
Load                     150 fF a side   the following mixer's input
=======================  ==============  ================================

3. Electrical characteristics
=============================

The rows of the specification are given in the following table, from ``signoff run signoff/ifvga.toml`` (extracted core), whose run of the present circuit met every row of the specification. Minimum and maximum are over the five corners and both ends of VCM where the row runs there, and tt gives VCM 0.8 and 1.0 V. The binding limit holds at every corner.

====================================  ==============  ==========  =============  ==========  ==================
Parameter                             Limit           Minimum     tt             Maximum     Worst at
====================================  ==============  ==========  =============  ==========  ==================
Gain at 50 MHz, code 7                at least 15 dB  16.43 dB    17.55 / 18.12  18.36 dB    ss_cold, VCM 0.8 V
Upper -3 dB frequency, code 7         >= 150 MHz      178.1 MHz   208.7 / 208.1  254.6 MHz   ss_hot, VCM 1.0 V
Lower -3 dB frequency, every code     <= 5 MHz        1.91 MHz    2.64 / 2.73    3.66 MHz    ff_cold, VCM 1.0 V
Bias-loop phase margin, every code    >= 60 deg       83.9 deg    85.8 / 85.7    87.4 deg    ff_hot, VCM 1.0 V
Gain range, code 0 to 7               >= 18 dB        20.41 dB    20.81 / 20.82  21.44 dB    ss_cold, VCM 0.8 V
Smallest gain step                    >= 0 dB         2.87 dB     2.96 / 2.95    3.02 dB     ss_cold, VCM 0.8 V
Amplitude imbalance at 50 MHz         <= 0.5 dB       0.017 dB    0.061 / 0.044  0.086 dB    ff_hot, VCM 0.8 V
Phase imbalance at 50 MHz             <= 5 deg        0.21 deg    0.38 / 0.22    0.59 deg    ss_cold, VCM 0.8 V
Amplitude imbalance, 20 seeds         <= 0.5 dB       0.001 dB                   0.241 dB    ff_cold, VCM 0.8 V
Phase imbalance, 20 seeds             <= 5 deg        0.08 deg                   0.90 deg    ss_cold, VCM 0.8 V
Input impedance at 100 MHz            >= 5 kohm       10.47 kohm  10.91 / 10.64  11.29 kohm  ff_cold, VCM 1.0 V
Supply current, any code (tt)         <= 0.6 mA                   0.538 mA                   tt
Tone gain after power-up (tt)         >= 15 dB                    17.88 dB                   tt
Tone gain after power-up              >= 15 dB        16.41 dB    17.54 / 18.11  18.35 dB    ss_cold, VCM 0.8 V
Model against transistors, any code   <= 0.5 dB       0.011 dB    0.014          0.045 dB    ff_hot
====================================  ==============  ==========  =============  ==========  ==================

The lower edge and phase margin rows run the loop bench, which places the leaves itself, at every code. Its unity-gain frequency at every code lies within 0.61 to 1.0 times that of code 7 at every corner, because the OTA's tail doubles every two codes down. The model row is the largest gain difference over the eight codes (Section 10). The drawn core also has a configuration of its own (signoff/ifvga_core.toml: KLayout and Magic DRC, LVS, extraction and the upper edge at ss_hot), whose last run ended in SIGNOFF PASS.

The gain of every code at 50 MHz is given in the following table, from the whole-circuit deck of the model bench in ``signoff run signoff/ifvga.toml`` (extracted core, each corner at its own VCM). Every one-code step lies within 0.08 dB of the mean step at every corner and both ends of VCM (row step_spread, codes bench).

=======  =====  =====  ====  ====  ====  =====  =====  =====
Code     0      1      2     3     4     5      6      7
=======  =====  =====  ====  ====  ====  =====  =====  =====
tt       -2.94  0.01   2.97  5.94  8.94  11.90  14.90  17.89
ss_cold  -3.99  -1.11  1.77  4.67  7.60  10.52  13.47  16.43
ss_hot   -3.78  -0.76  2.28  5.35  8.45  11.51  14.58  17.57
ff_cold  -2.92  -0.01  2.89  5.79  8.71  11.62  14.59  17.61
ff_hot   -2.52  0.49   3.49  6.47  9.48  12.44  15.43  18.36
=======  =====  =====  ====  ====  ====  =====  =====  =====

The tail current is the always-on unit 0 and the units 1 to n of code n. The unit currents at code 7's tail voltage are given in the following table, from the DAC deck of the same model bench (benches/model/dac.sp, each corner at its own VCM). The widths are 24.8, 10.97, 15.76, 22.87, 32.99, 47.12, 66.13 and 89.53 um at 0.75 um length against the 60/0.75 um bias diode at 40 uA.

=======  ====  ===  ====  ====  ====  ====  ====  ====  ========
Unit     0     1    2     3     4     5     6     7     Code 7
=======  ====  ===  ====  ====  ====  ====  ====  ====  ========
tt       15.4  6.8  9.7   14.2  20.5  29.3  41.1  55.6  192.7 uA
ss_cold  13.5  5.9  8.4   12.4  17.9  25.6  35.9  48.7  168.3 uA
ss_hot   14.9  6.5  9.3   13.7  19.7  28.2  39.6  53.7  185.6 uA
ff_cold  15.8  7.0  10.0  14.6  21.0  29.9  42.0  56.8  197.0 uA
ff_hot   16.8  7.5  10.6  15.5  22.3  31.9  44.7  60.5  209.8 uA
=======  ====  ===  ====  ====  ====  ====  ====  ====  ========

.. image:: plot_gain_frequency.png
   :width: 560

.. image:: plot_gain_code.png
   :width: 560

4. Mismatch and corner crossings
================================

The mismatch record (``make mismatch``, runs/mismatch.txt, extracted core) runs 200 fixed seeds of the ac bench and 50 of the codes bench at every corner and both VCM ends (17 minutes with three runs at a time). The 20-seed rows of Section 3 come from the same circuit. Its worst figures are given in the following table.

===============================  ==============  =========================  ========================
Figure                           Limit           Worst of the seeds         Where
===============================  ==============  =========================  ========================
Gain at 50 MHz, code 7           at least 15 dB  15.62 dB (sigma 0.37 dB)   ss_cold, VCM 0.8 V, 19
Upper -3 dB frequency            >= 150 MHz      167.6 MHz (sigma 4.3 MHz)  ss_hot, VCM 1.0 V, 93
Amplitude imbalance              <= 0.5 dB       0.292 dB (sigma 0.064 dB)  ff_cold, VCM 0.8 V, 83
Phase imbalance                  <= 5 deg        0.91 deg                   ss_cold, VCM 0.8 V, 112
Gain range                       >= 18 dB        19.96 dB                   ss_cold, VCM 0.8 V, 48
Smallest gain step               >= 0 dB         2.67 dB                    ss_cold, VCM 0.8 V, 33
OTA beyond saturation, any code  above 0 mV      56 mV                      ss_hot, VCM 0.8 V, 30
IDLE against IN, any code        none            50.7 mV                    ff_hot, VCM 0.8 V, 15
===============================  ==============  =========================  ========================

No seed of the 2,000 lies outside a binding limit. The last row is the input-referred offset that the loop nulls, largest at the low codes, where the pair runs at 7 to 11 uA a side (Section 7.5). doc/plot_imbalance_seeds.png gives the amplitude imbalance of 200 seeds at ss_cold with VCM 0.8 V (``make plot-runs``, extracted core).

.. image:: plot_imbalance_seeds.png
   :width: 560

The crossings record (``python3 scripts/crossings.py --workers 4``, ``make crossings``, runs/crossings.txt, schematic with the core's wiring estimate, 15 minutes on 4 workers) runs each block's bench at the crossings of the specification's ranges, the whole circuit with IREF at 9 and 11 uA, code steps with the pins together and 1 ns apart, the staircase, power-down, pins released from high, open EN and open code pins on supply ramps of 10 ns, 1 us and 100 us, and the EN and supply sequences at codes 0 and 7, every whole-circuit group at every corner. Of its 264 runs 255 pass. The nine that miss are the 100 us supply ramps with EN tied to VDD: the preset releases at 1.37 to 1.47 V, and the gain and IDLE then follow the supply for the rest of its ramp, so the time from VDD reaching 1.62 V measures the supply still moving (Section 7.7). The first release's record is kept as runs/crossings_first_release.txt.

5. Output DC offset
===================

The output DC offset is untrimmed, because the bias loop nulls the OTA's input, not the outputs, so the OTA's own offset and the load mismatch remain. The figures are given in the following table.

=========================  ===========================  =====================================
Condition                  Offset                       Source, run
=========================  ===========================  =====================================
No mismatch, every corner  -6.28 to -1.46 mV            extracted core, ``make user-records``
200 seeds, every corner    17.8 mV worst, sigma 3.7 mV  extracted core, ``make mismatch``
=========================  ===========================  =====================================

6. Stretch characteristics
==========================

The specification gives two stretch rows, which are printed by sign-off and bind nothing. They are given in the following table, from ``make signoff`` (extracted core, tt) and ``make plot-runs`` (ss_hot).

=================================  ====================  ============  =============
Parameter                          Stretch limit         tt            ss_hot
=================================  ====================  ============  =============
Input noise at 50 MHz, code 7      at most 12 nV/rtHz    9.75 nV/rtHz  11.56 nV/rtHz
Output 1 dB compression at 50 MHz  at least 200 mV peak  315 mV peak
=================================  ====================  ============  =============

The noise includes the 50 ohm source (0.9 nV/rtHz). The ss_hot figure is from the noise sweep of ``make plot-runs``. IB3's gate line PB3 carries 2 pF to VDD, so the noise of the device that feeds it from PB stays out of the band (doc/failures.rst, item 32); the bypass of that device conducts only while PRESET is high. The model (Section 10, runs/model.txt from ``make model-records``) puts 83% of the output noise power at 50 MHz in the follower's devices, whose current reaches the idle gate at the follower's gain, and 15% in the pair and its loads.

.. image:: plot_noise.png
   :width: 560

.. image:: plot_compression.png
   :width: 560

7. Characteristics beyond the specification
===========================================

No row binds the figures of Sections 7.1 to 7.4 and 7.8 to 7.10, which a user of the IP needs for the system budget. They come from ``make user-records`` (runs/user.txt, extracted core, every corner at its own VCM unless stated, about 3 minutes on 2 cores), run on the present circuit, and the tables give tt and the worst corner.

7.1 Supply rejection
--------------------

A 1 V ripple on VDD with the input quiet reaches the outputs as given in the following table, over 1 to 100 MHz and every code. The differential part grows with the signal gain from code to code, so the rejection stays between 32.6 and 36.5 dB at every code and corner. Which branch carries the ripple was not traced.

===========================================  ========  ====================
Figure                                       tt        Worst (corner, code)
===========================================  ========  ====================
PSRR of OUTP - OUTN at 50 MHz, code 7        36.0 dB   34.2 dB (ss_hot)
PSRR of OUTP - OUTN, 1 to 100 MHz, any code  35.2 dB   32.6 dB (ss_hot, 0)
Supply to common-mode output, 1 to 100 MHz   -20.5 dB  -16.4 dB (ss_hot, 0)
===========================================  ========  ====================

7.2 Overload recovery
---------------------

A 600 mV burst at IN for 1 us, on a 5 mV tone at 50 MHz and code 7, pulls IDLE down by up to 340 mV in its mean (ss_cold) and leaves the recovery times given in the following table, counted from the end of the burst.

=================================  =======  =================
Figure                             tt       Worst (corner)
=================================  =======  =================
Tone back within 1 dB              0.51 us  0.69 us (ss_cold)
IDLE back within 1 mV of its mean  0.92 us  1.28 us (ss_cold)
=================================  =======  =================

7.3 Reference current
---------------------

The gain and upper edge follow IREF, because every bias current scales with it. Their values at code 7 with IREF from 8 to 12 uA are given in the following table. The untrimmed offset without mismatch moves by at most 0.4 mV over the same range.

=====================  ==================  =====================
Figure                 tt, 8 to 12 uA      Worst corner, at 8 uA
=====================  ==================  =====================
Gain at 50 MHz         16.96 to 18.65 dB   15.60 dB (ss_cold)
Upper -3 dB frequency  186.7 to 227.0 MHz  161.0 MHz (ss_hot)
=====================  ==================  =====================

7.4 Input common mode outside the operating range
-------------------------------------------------

The figures at code 7 with VCM outside the range of 0.8 to 1.0 V are given in the following table. The specification's limits do not apply there, and at ss_cold with VCM 0.7 V the gain and the amplitude imbalance would miss them.

===================  ==========================  ==========================
Figure               VCM 0.7 V, tt / worst       VCM 1.1 V, tt / worst
===================  ==========================  ==========================
Gain at 50 MHz       16.67 / 14.10 dB (ss_cold)  18.29 / 17.43 dB (ss_cold)
Amplitude imbalance  0.014 / 0.578 dB (ss_cold)  0.032 / 0.061 dB (ff_hot)
Phase imbalance      0.91 / 1.94 deg (ss_cold)   0.18 / 0.22 deg (ff_hot)
===================  ==========================  ==========================

7.5 Gain steps
--------------

The staircase bench steps the code one code at a time from 0 to 7 and back with a 5 mV tone at 50 MHz running, each code held 0.5 us, and measure/steps.py takes the gain over every tone period. The dip is the largest fall below the lower of the two codes' settled gains during any step, and the settling time the longest time from a code edge to within 0.5 dB of the new gain. The skew bench steps 1 to 2, 3 to 4 and 5 to 6 and back with the pins 1 ns and then 5 ns apart, in the order that passes through the lowest code, and gives the largest fall below the lower code's gain. The figures are given in the following table, from ``signoff run signoff/ifvga.toml`` (rows step_dip, step_dip_mismatch with 8 fixed seeds, step_settle, step_skew and step_spread, extracted core, each corner at its own VCM), with the DAC bias line's largest move on any step and the largest difference of a one-code step from the mean step over both ends of VCM.

=======  =======  ==============  =========  =======  ========  =========
Corner   Dip      Dip, 8 seeds    Settling   Skewed   IBD move  Spread
=======  =======  ==============  =========  =======  ========  =========
tt       0.11 dB  0.18 dB         0.16 us    0.10 dB  0.94 mV   0.025 dB
ss_cold  0.19 dB  0.21 dB         0.18 us    0.18 dB  0.56 mV   0.078 dB
ss_hot   0.10 dB  0.13 dB         0.18 us    0.10 dB  0.79 mV   0.055 dB
ff_cold  0.15 dB  0.46 dB         0.14 us    0.13 dB  1.01 mV   0.083 dB
ff_hot   0.03 dB  0.12 dB         0.14 us    0.00 dB  1.25 mV   0.059 dB
=======  =======  ==============  =========  =======  ========  =========

The limits of the project's own rows are a dip of at most 0.3 dB with and without mismatch, settling within 0.3 us, a fall of at most 1 dB with the pins apart and a spread of at most 1 dB. The largest dip is on the step from code 2 to 1 at four corners, where the OTA's tail also steps, and on the step from 7 to 6 at ff_hot. The largest IBD move is on the steps of units 6 and 7 (DAC block bench). A step across several codes passes through the codes between them.

The low codes are the weak point under mismatch. The pair runs at 7 to 11 uA a side at codes 0 and 1, so the load sources' mismatch and the OTA's offset over the small A1 of those codes give input offsets of tens of millivolts, and the loop moves the output's DC level while it nulls them again after a step. The staircase at ss_cold with the core's schematic and the same 8 seeds (``signoff sim signoff/ifvga.toml staircase --corner ss_cold --schematic --samples 8``) falls 0.75 to 1.53 dB below code 0's gain on the step from code 0 to 1 in three of the eight seeds. The sign-off row's draws on the extracted core reach 0.46 dB at ff_cold (seed 3, on the step from code 2 to 1) and stay within 0.21 dB at the other corners. Both misses stand in signoff/pending (doc/failures.rst, item 35).

7.6 Power-down, pins and wake-up
--------------------------------

With EN low every bias line is clamped and the reference runs to VSS. The powerdown bench holds code 7 on the pins through their drivers, forces 10 uA into IREF from a supply of its own, and takes the current into VDD and into every pin but IREF 5 us after EN falls. Each code pin and EN has a pull-down mirrored from one leg of eight long PMOS in the bias block, which runs from the supply alone, so it holds with the IP off. The pins bench ramps the supply, drives each pin high through a driver that is then tri-stated, with EN low and with EN high, and releases EN from high the same way. The figures are given in the following table, from ``signoff run signoff/ifvga.toml`` (rows power_down_current and pin_release, limits 1 uA and 5 us, extracted core).

=======  ==========  ========  ===========  ====================  =====================  ==========
Corner   EN low      Into VDD  Into pins    Pin release, EN low   Pin release, EN high   EN release
=======  ==========  ========  ===========  ====================  =====================  ==========
tt       0.313 uA    0.080 uA  0.232 uA     1.07 us               0.91 us                0.96 us
ss_cold  0.182 uA    0.046 uA  0.136 uA     2.87 us               1.60 us                1.69 us
ss_hot   0.181 uA    0.049 uA  0.131 uA     3.13 us               1.66 us                1.75 us
ff_cold  0.542 uA    0.135 uA  0.407 uA     0.50 us               0.49 us                0.53 us
ff_hot   0.516 uA    0.160 uA  0.356 uA     0.58 us               0.57 us                0.61 us
=======  ==========  ========  ===========  ====================  =====================  ==========

The wakeup bench ramps the supply in 10 ns with EN low, checks that the IP has settled off (its supply current before the edge), and raises EN with a 1 ns edge, with a 5 mV tone at 50 MHz running. The startup bench ramps the supply in 10 ns with EN tied to VDD. Each time runs from EN crossing half the supply, or from VDD reaching 1.62 V, to the gain within 0.5 dB and IDLE within 1 mV of their final levels (measure/wakeup.py, which fails where they are already settled at that reference). The figures are given in the following table, from ``signoff run signoff/ifvga.toml`` (rows wakeup and startup, limit 3 us, extracted core).

=======  ===============  ===============  ===============  ===============  ==============  ==============
Corner   Wake, code 0     Wake, code 0     Wake, code 7     Wake, code 7     Start, code 0   Start, code 7
         VCM 0.8 V        VCM 1.0 V        VCM 0.8 V        VCM 1.0 V
=======  ===============  ===============  ===============  ===============  ==============  ==============
tt       1.86 us          1.72 us          1.64 us          1.62 us          1.78 us         1.62 us
ss_cold  1.84 us          2.22 us          1.76 us          1.86 us          2.10 us         1.94 us
ss_hot   2.06 us          2.02 us          1.74 us          1.70 us          1.80 us         1.70 us
ff_cold  1.54 us          1.46 us          1.36 us          1.34 us          1.54 us         1.42 us
ff_hot   1.54 us          1.46 us          1.32 us          1.30 us          1.34 us         1.28 us
=======  ===============  ===============  ===============  ===============  ==============  ==============

The preset switch holds IDLE at IN until a delay of 1.2 to 1.8 us (wakeup bench, extracted core) after EN and the supply-ready detector are both high. The detector trips at 1.46 to 1.52 V over the corners (bias block bench), so a slow supply ramp with EN tied to VDD does not release the loop before it can work. While the preset holds IDLE, FOLLOW rises by about 0.9 V and pulls IDLE through C1. C2 is empty in the off state, and M9 charges it in triode with FOLLOW held low; when M9's source reaches its level the charging current moves into FOLLOW. Two parts set the kick: 8.3 pF of MIM switched onto FOLLOW while PRESET is high, which brings FOLLOW's steepest slope to about 5 V/us (preset bench, 4.0 to 4.9 V/us over the corners), and a bypass of IB3's pass device while PRESET is high, so that IB3 comes up with PB and C2 is charged well before the release. The largest |IDLE - IN| while PRESET is high after EN rises is given in the following table at codes 0 and 7, with in brackets the largest before PRESET's falling edge (wakeup bench of ``signoff run signoff/ifvga.toml``, row preset_kick, limit 20 mV at each corner's own VCM: 0.9 V at tt, 0.8 V at the slow corners, 1.0 V at the fast ones, extracted core).

=======  ==============  ==============  ==============
Corner   Own VCM         VCM 0.8 V       VCM 1.0 V
=======  ==============  ==============  ==============
tt       11.7 (3.4) mV   17.0 (2.2) mV   10.9 (7.1) mV
ss_cold  17.0 (17.0) mV  17.0 (17.0) mV  61.3 (61.3) mV
ss_hot   9.0 (8.6) mV    9.0 (8.6) mV    38.9 (38.9) mV
ff_cold  15.4 (1.5) mV   23.2 (1.0) mV   15.4 (1.5) mV
ff_hot   13.4 (1.9) mV   10.9 (1.3) mV   13.4 (1.9) mV
=======  ==============  ==============  ==============

The row is met at every corner. FOLLOW's rise gives the figures in brackets, at most 17.0 mV at ss_cold. Where the two differ, the largest value falls on PRESET's falling edge: as the preset switch opens, its channel charge moves IDLE by up to about 23 mV, and a sample taken while PRESET is still above half the supply counts it. That step was there before the FOLLOW load and the bypass were added (ff_cold, VCM 0.8 V, code 0: -22.2 mV at PRESET 0.84 V, just below half the supply, so that row then read 2.8 mV). It is left as it is, and the loop takes it up within the wake times above. A supply of 1.62 V with VCM at 1.0 V leaves the switch's NMOS off, and FOLLOW's pull there reaches 61 mV, against 138 mV before. The start-up bench's largest |IDLE - IN| (159 mV at ss_cold) is the preset charging IDLE up from VSS at the end of the 10 ns ramp, not a kick.

7.7 EN and supply sequences at the corners
------------------------------------------

The crossings record runs the EN and supply sequences at every corner at codes 0 and 7 with a 5 mV tone at 50 MHz: EN edges of 1 ns and 1 us, EN pulses of 20 and 200 ns, EN toggling at 1 MHz and 100 kHz, a code changed while the IP is off, and supply ramps of 10 ns, 1 us and 100 us with EN tied to VDD. Each case's EN is checked against the levels that its deck drives, and the wake is timed from EN's last rise or from VDD reaching 1.62 V (measure/wakeup.py). Every EN-driven case and the ramps of 10 ns and 1 us wake within 2.10 us (ss_cold, code 0), and a code changed while the IP is off wakes into the gain of that code. An open EN stays below 0.11 V and an open code pin below 0.12 V on every ramp at every corner, and a pin let go from high reads low within 3.14 us (ss_hot, EN low).

On the 100 us ramps with EN tied to VDD the supply-ready detector releases the preset at 1.37 to 1.47 V. At the fast corners the supply goes on rising for 10 to 18 us after 1.62 V, and the gain (0.9 to 1.7 dB) and IDLE (up to 7.4 mV, both traced on the record before FOLLOW's load was added) follow it, so they settle 6.5 to 14.9 us after VDD reaches 1.62 V, 3.4 to 9.1 us before the ramp ends. At the slow corners the ramp ends at 1.62 V and the IP is settled before it, which the wake measurement refuses as no figure. The nine cases stand in signoff/pending.

7.8 Output common mode
----------------------

The output common mode (OUTP + OUTN)/2 follows VGS3 at I3 = IB2 - ITAIL/2, so it falls as the code rises. It is given in the following table (common_mode bench, runs/user.txt).

=======  ========  ========  ==============
Corner   Code 0    Code 7    Move, 0 to 7
=======  ========  ========  ==============
tt       1.232 V   1.046 V   186 mV
ss_cold  1.182 V   1.042 V   140 mV
ss_hot   1.312 V   1.108 V   204 mV
ff_cold  1.139 V   0.982 V   157 mV
ff_hot   1.270 V   1.042 V   228 mV
=======  ========  ========  ==============

7.9 Distortion
--------------

The harmonics at 200 mV peak differential out and the two-tone products at 50 and 51 MHz with 100 mV peak out for each tone, both at code 7, are given in the following table (hd2 and twotone benches, runs/user.txt). The second harmonic comes from the follower's drive of M2 (doc/failures.rst, item 21), and the project's row hd2 at -35 dBc is unmet and stands in signoff/pending.

=======  =========  =========  ==========  ===========
Corner   HD2        HD3        IM3         OIP3
=======  =========  =========  ==========  ===========
tt       -23.8 dBc  -43.8 dBc  -40.5 dBc   1001 mV peak
ss_cold  -22.1 dBc  -40.8 dBc  -36.0 dBc   759 mV peak
ss_hot   -24.9 dBc  -44.7 dBc  -41.8 dBc   1081 mV peak
ff_cold  -22.3 dBc  -43.1 dBc  -38.5 dBc   891 mV peak
ff_hot   -24.7 dBc  -45.7 dBc  -42.9 dBc   1161 mV peak
=======  =========  =========  ==========  ===========

OIP3 is the output tone raised by half of IM3 in dB, per tone in peak differential volts. The signoff run of the present circuit gives HD2 of -23.8 dBc at tt and -22.1 dBc at ss_cold (row hd2).

7.10 Noise figure
-----------------

The noise figure from a 50 ohm source at 290 K, at 50 MHz, is given in the following table (noise_figure bench, runs/user.txt). The input is a high-impedance gate, so the figure is that of a voltage amplifier whose input noise (Section 6) stands against the 0.9 nV/rtHz of 50 ohm, and it is much higher at code 0, where the pair runs at about 7.7 uA a side (Section 3).

=======  ==========  ==========
Corner   Code 0      Code 7
=======  ==========  ==========
tt       30.4 dB     20.7 dB
ss_cold  29.5 dB     19.7 dB
ss_hot   32.0 dB     22.2 dB
ff_cold  28.4 dB     19.0 dB
ff_hot   31.3 dB     21.6 dB
=======  ==========  ==========

7.11 Blocks and transistor counts
---------------------------------

The transistors of each leaf block, counted flat from its schematic, are given in the following table with the block's contents. The DAC held 481 and the bias block 82 in the second revision, most of them in stacked pin pull-downs and the gate-line sequencers of its DAC.

============  ===========  ====  ===================================================================
Block         Transistors  MIM   Contents
============  ===========  ====  ===================================================================
ifvga_core    10           12    pair, folded diode loads, IB2 sources, follower, IB3, IB4, C2
ifvga_loop    11           5     OTA, C1, low-VT preset switch and its inverter, FOLLOW's
                                 8.3 pF load while PRESET is high and its two switches
ifvga_dac     87           5     3 pin pull-downs and inverters (9), decoder and starved drivers
                                 (48), slew bias (4), IBD diode (1), 8 units, 7 switches, OTA tail
                                 steps and OTAB diode (10)
ifvga_bias    49           5     reference and PB, NB and IBD mirrors, PB3 pass and its bypass,
                                 pull-down leg and EN pin, clamps, supply-ready detector and
                                 preset timer
============  ===========  ====  ===================================================================

8. Against the RC-biased input stage
====================================

The IP replaces a plain input stage, a pair with the same folded diode loads whose idle gate is fed from IN through a poly resistor and returned to VSS by a capacitor. The comparison bench (benches/datasheet/rc_pair.sp, ``make compare``, runs/compare.txt) builds that stage from the same devices at the same currents, with the DAC and bias blocks, a res_high_po resistor of about 2.7 kohm and the MIM area of C1 and C2 (about 23.4 pF), so that both lower edges sit near 2.5 MHz at tt. The results at code 7 are given in the following table, each corner at its own VCM. The IP is the extracted core and the RC-biased stage is a schematic with the top cell's wiring estimate.

==========================  ==========  =========  ==========  ==========  ===========  ===========
Figure                      IP, tt      RC, tt     IP, ss_hot  RC, ss_hot  IP, ss_cold  RC, ss_cold
==========================  ==========  =========  ==========  ==========  ===========  ===========
Gain at 50 MHz              17.89 dB    11.95 dB   17.57 dB    11.73 dB    16.43 dB     10.88 dB
Upper -3 dB frequency       208.2 MHz   276.9 MHz  178.8 MHz   236.2 MHz   236.8 MHz    315.3 MHz
Lower -3 dB frequency       2.56 MHz    2.50 MHz   1.80 MHz    1.92 MHz    1.98 MHz     2.04 MHz
Input impedance at 100 MHz  10.76 kohm  2.58 kohm  11.28 kohm  2.99 kohm   11.29 kohm   2.84 kohm
Output offset               -3.92 mV    0 mV       -4.08 mV    0 mV        -1.46 mV     0 mV
==========================  ==========  =========  ==========  ==========  ===========  ===========

The follower's antiphase drive gives the IP 6 dB more gain, and the RC stage's resistor loads its input to about a quarter of the IP's impedance. The RC stage's upper edge is its output pole alone, about 30% above the IP's, whose follower pole also shapes the response. Its outputs are balanced only by matching, with no loop to cancel the pair's offset. Without mismatch its offset is zero by symmetry, and the IP's is the loop's own systematic offset, so the comparison does not show the loop's cancellation of the pair's mismatch.

9. Layout
=========

The core is drawn by the klayout.db script layout/ifvga_core.py (128 x 114 um) with common-centroid M1/M2, M3/M4 and IB2 rows, dummies and twelve MIM units for C2 (doc/layout.rst). It is clean under the kit's KLayout and Magic rules and matches its schematic. The loop, DAC and bias blocks are not drawn.

.. image:: ifvga_core_layout.png
   :width: 480

10. Model
=========

The model (model/ifvga.py) gives the gain, imbalance and noise from the terms of Section 1, with both upper poles, the OTA's Gm at each code, IN's pull e on the idle gate and the tail's common-mode leak. Its values come from block decks (benches/model) that the model bench runs at each corner through the corner's models and netlist, with the extracted core: the DAC's unit currents at each code's tail voltage, summed up to the code, the core's output admittance, pair and follower transconductances, the loop's Gm and C1, and each node's short-circuit noise current. The OTA's Gm, the admittances of IDLE, FOLLOW and C1 and M9's drive are taken over frequency from the block runs and interpolated in log frequency, so the model holds over the band and not only at 50 MHz. The fitted terms at code 7 are given in the following table, from ``make model-records`` (runs/model.txt). fF and d are the follower pole and share at 50 MHz from the swept admittances, and feed is e over A1's drive.

=======  ======  =======  ====  =======  ====  =======  =====  =======  ====  ======  =======  ======
Corner   ITAIL   gm1      A1    fo       k     fc       C2     fF       d     Gm      fu       feed
=======  ======  =======  ====  =======  ====  =======  =====  =======  ====  ======  =======  ======
tt       193 uA  1.87 mS  4.11  267 MHz  1.06  2.5 MHz  21 pF  375 MHz  0.94  3.9 uS  1.7 MHz  0.049
ss_cold  168 uA  1.89 mS  3.61  305 MHz  0.95  2.2 MHz  24 pF  420 MHz  0.95  3.0 uS  1.0 MHz  0.041
ss_hot   186 uA  1.58 mS  4.03  229 MHz  1.03  1.9 MHz  23 pF  325 MHz  0.95  2.7 uS  1.0 MHz  0.051
ff_cold  197 uA  2.22 mS  4.01  328 MHz  1.04  3.3 MHz  19 pF  453 MHz  0.93  5.4 uS  2.6 MHz  0.046
ff_hot   210 uA  1.81 mS  4.33  248 MHz  1.09  2.8 MHz  19 pF  356 MHz  0.93  4.7 uS  2.4 MHz  0.054
=======  ======  =======  ====  =======  ====  =======  =====  =======  ====  ======  =======  ======

The model and the transistors are compared in the following table, at code 7 unless stated, from ``make model-records``. Worst is over the five corners, each at its own VCM, and need not be the same corner for both. The first two rows are the rows model_agreement and model_band.

==================================  ====================  =======================
Figure                              Model, tt / worst     Transistors, tt / worst
==================================  ====================  =======================
Gain error at 50 MHz, any code      0.014 / 0.044 dB      (the limit is 0.5 dB)
Gain error, 2 to 200 MHz, any code  0.019 / 0.045 dB      (the limit is 0.5 dB)
Upper -3 dB frequency               208.9 / 179.7 MHz     207.8 / 178.8 MHz
Lower -3 dB frequency               2.57 / 3.54 MHz       2.56 / 3.53 MHz
Phase imbalance at 50 MHz           0.25 / 0.65 deg       0.27 / 0.59 deg
Amplitude imbalance at 50 MHz       0.003 / 0.046 dB      0.055 / 0.071 dB
Input noise at 50 MHz               9.78 / 11.60 nV/rtHz  9.77 / 11.58 nV/rtHz
==================================  ====================  =======================

Both imbalances at 50 MHz come mostly through the tail. The single-ended drive leaves (1 - k d)/2 of IN as common mode at the pair, and the tail's admittance lets part of it through to one side. The model takes the DAC's output admittance over frequency from its block run, because at ss_cold with VCM 0.8 V the units sit near their knee and their gates couple the tail's swing into the gate lines (doc/failures.rst, item 19). With the drain-switched DAC the units' gates sit on the decoupled bias line itself. The model's amplitude imbalance sits below the transistors' at most corners (0.003 against 0.055 dB at tt), so the transistors show a path of about 0.05 dB that the model leaves out. The model's imbalance changes by about 0.09 dB and 0.1 deg for 1% of mismatch between the two loads, and not at all for a mismatch of the pair alone, since the tail carries a fixed current. runs/model.txt also gives the model's gain against code and frequency at every corner and its noise against frequency.

11. Sign-off and release
========================

``make check`` runs the tests, draws the core and runs ``signoff run`` on each configuration in signoff/. Only a run that ends in SIGNOFF PASS is signed off. The release runs (``signoff run --release``) and their last lines are recorded in doc/release.rst. The planted faults are the OTA inputs swapped (caught by the phase-margin row's polarity test), the DAC's fourth switch driven from the inverted CODE2 bit in place of its decoded line (caught by gain_monotonic and by the model's gain law, ``python3 -m model.law``), the IREF clamp left out and a code pin's pull-down with its gate on VDD in place of the PDN line (both caught by power_down_current), and OUTP shorted to OUTN in the layout (caught by LVS).
