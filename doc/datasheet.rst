=========================================
IFVGA: IF variable-gain amplifier, SKY130
=========================================

The IFVGA is a single-ended-in, differential-out variable-gain amplifier for the IF strip of a receiver, built from the SKY130 1.8 V devices. It takes the mixer's output, DC-coupled at a common mode of 0.8 to 1.0 V, and gives a balanced output with at least 15 dB of gain to 150 MHz into 150 fF a side. A 3-bit code sets the gain from about -3 dB to 18 dB (Section 3, extracted core). It follows the amplifier of "A 2-V CMOS IF Amplifier with Improved Single-to-Differential Signal Converter" (Palmisano and Pennisi, Section 2 and Fig. 2).

Every figure below names its source (the extracted core, the schematic or the model) and the run that made it. "Extracted core" means that ifvga_core was simulated from the capacitance extraction of its drawn layout and ifvga_loop, ifvga_dac and ifvga_bias from their schematics, with the estimated wiring between the blocks in the top cell. The runs are make targets of the project, and their records are committed under runs/.

1. Description
==============

The input is an NMOS pair (M1, M2) with folded diode loads (M3, M4) fed by PMOS sources (IB2). The idle gate M2 is held by a feedback bias loop, an OTA that senses OUTP minus OUTN and integrates on C1, so the loop nulls the output difference and cancels the pair's offset at DC. C1 returns to the output of an inverting follower (M9, M10), which is DC-free through C2, so above a few MHz the idle gate is driven in antiphase with IN and the gain nearly doubles. The code steers the tail current between the pair and the fixed load currents, so the supply current does not move with code. A static decoder turns the code into seven thermometer lines, one for each tail unit, so a one-code step switches one unit, and each line is precharged from a replica diode before it joins the DAC's bias line, so that line barely moves. The OTA's tail current steps with the code, so the loop's unity-gain frequency stays near that of the top code at every code. EN switches the IP off: every bias line is clamped, the reference runs to VSS, and a switch in the loop holds the idle gate at IN until a delay after EN and the supply are both ready. The mid-band gain is

.. code-block:: text

   A = (1 + k d - e) A1 / (1 + T_IF),   A1 = gm1/gm3,   k = gm9/gm10,   d = C1/(C1 + C_IDLE)

where T_IF is the loop gain that the OTA keeps in band and e the pull of IN on the idle gate through M2's own gate. Section 10 gives the fitted values of every term.

The four leaf blocks and the nets between them are shown below.

.. code-block:: text

   IREF, EN -> [ifvga_bias] --NB, PB--> core            --IBD--> [ifvga_dac] --OTAB--> loop
                     |  PRESET --------------------------------------------------> loop
   IN -----> [ifvga_core: M1 | M2 pair, M3 M4 diodes, 2x IB2 ; M9 M10 follower, IB3, IB4, C2] ---> OUTP, OUTN
                  TAIL ^          IDLE ^            | FOLLOW                            |
   CODE[2:0] -> [ifvga_dac] --TAIL    [ifvga_loop: OTA, C1, preset switch] <-- OUTP, OUTN, IN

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

The rows of the specification are given in the following table, from ``make signoff`` (``signoff run signoff/ifvga.toml``, extracted core, which ended in SIGNOFF PASS). Minimum and maximum are over the five corners and both ends of VCM where the row runs there, and tt gives VCM 0.8 and 1.0 V. The binding limit holds at every corner.

====================================  ==============  ==========  =============  ==========  ==================
Parameter                             Limit           Minimum     tt             Maximum     Worst at
====================================  ==============  ==========  =============  ==========  ==================
Gain at 50 MHz, code 7                at least 15 dB  16.55 dB    17.58 / 18.09  18.28 dB    ss_cold, VCM 0.8 V
Upper -3 dB frequency, code 7         >= 150 MHz      180.0 MHz   210.7 / 210.7  258.5 MHz   ss_hot, VCM 1.0 V
Lower -3 dB frequency, codes 0 and 7  <= 5 MHz        1.93 MHz    2.44 / 2.52    3.18 MHz    ff_cold, VCM 1.0 V
Bias-loop phase margin                >= 60 deg       84.1 deg    85.6 / 85.5    86.9 deg    ff_hot, VCM 1.0 V
Gain range, code 0 to 7               >= 18 dB        20.50 dB    20.85 / 20.86  21.49 dB    ss_cold, VCM 0.8 V
Smallest gain step                    >= 0 dB         1.24 dB     1.26 / 1.27    1.29 dB     ff_hot, VCM 1.0 V
Amplitude imbalance at 50 MHz         <= 0.5 dB       0.007 dB    0.014 / 0.011  0.055 dB    ss_cold, VCM 0.8 V
Phase imbalance at 50 MHz             <= 5 deg        0.14 deg    0.31 / 0.15    0.54 deg    ss_cold, VCM 0.8 V
Amplitude imbalance, 20 seeds         <= 0.5 dB       0.000 dB                   0.238 dB    ss_cold, VCM 0.8 V
Phase imbalance, 20 seeds             <= 5 deg        0.02 deg                   0.74 deg    ss_cold, VCM 0.8 V
Input impedance at 100 MHz            >= 5 kohm       10.73 kohm  11.22 / 10.93  11.64 kohm  ff_cold, VCM 1.0 V
Supply current, any code (tt)         <= 0.6 mA                   0.536 mA                   tt
Tone gain after power-up (tt)         >= 15 dB                    17.87 dB                   tt
Tone gain after power-up              >= 15 dB        16.53 dB    17.57 / 18.08  18.27 dB    ss_cold, VCM 0.8 V
Model against transistors, any code   <= 0.5 dB       0.083 dB    0.096          0.102 dB    ss_hot
====================================  ==============  ==========  =============  ==========  ==================

The lower edge and phase margin rows run the loop bench, which places the leaves itself. The model row is the largest gain difference over the eight codes (Section 10). The drawn core also has a configuration of its own (signoff/ifvga_core.toml: KLayout and Magic DRC, LVS, extraction and an upper edge of 180.0 MHz at ss_hot), whose last run ended in SIGNOFF PASS.

The gain of every code at 50 MHz is given in the following table, from ``make model-records`` (the whole-circuit deck of the model bench, extracted core, each corner at its own VCM). doc/plot_gain_code.png draws the same law over the corners from ``make plot-runs``.

=======  =====  ====  ====  =====  =====  =====  =====  =====
Code     0      1     2     3      4      5      6      7
=======  =====  ====  ====  =====  =====  =====  =====  =====
tt       -2.99  4.92  8.85  11.50  13.53  15.19  16.61  17.89
ss_cold  -3.96  3.79  7.63  10.24  12.23  13.87  15.29  16.55
ss_hot   -3.79  4.36  8.43  11.17  13.25  14.93  16.37  17.63
ff_cold  -3.03  4.71  8.55  11.16  13.16  14.81  16.24  17.53
ff_hot   -2.63  5.36  9.31  11.97  13.99  15.63  17.03  18.28
=======  =====  ====  ====  =====  =====  =====  =====  =====

.. image:: plot_gain_frequency.png
   :width: 560

.. image:: plot_gain_code.png
   :width: 560

4. Mismatch and corner crossings
================================

The mismatch record (``make mismatch``, runs/mismatch.txt, extracted core) runs 200 fixed seeds of the ac bench and 50 of the codes bench at every corner and both VCM ends. Its worst figures are given in the following table.

===============================  ==============  =========================  ==================
Figure                           Limit           Worst of the seeds         Where
===============================  ==============  =========================  ==================
Gain at 50 MHz, code 7           at least 15 dB  15.56 dB (sigma 0.35 dB)   ss_cold, VCM 0.8 V
Upper -3 dB frequency            >= 150 MHz      166.4 MHz                  ss_hot, VCM 1.0 V
Amplitude imbalance              <= 0.5 dB       0.418 dB (sigma 0.075 dB)  ss_cold, VCM 0.8 V
Phase imbalance                  <= 5 deg        0.94 deg                   ss_cold, VCM 0.8 V
Gain range                       >= 18 dB        20.25 dB                   ss_cold, VCM 0.8 V
OTA beyond saturation, any code  above 0 mV      49 mV                      ss_hot, VCM 0.8 V
===============================  ==============  =========================  ==================

No seed of the 2,000 lies outside a binding limit. The worst amplitude imbalance is at ss_cold with VCM 0.8 V, where the tail sits near the DAC units' knee (Section 10). doc/plot_imbalance_seeds.png gives the amplitude imbalance of 200 seeds there (``make plot-runs``, extracted core).

.. image:: plot_imbalance_seeds.png
   :width: 560

The crossings record (``make crossings``, runs/crossings.txt, schematic) runs each block's bench at the crossings of the specification's ranges, the whole circuit with IREF at 9 and 11 uA, code steps, open code pins and supply ramps. Every run passes. IDLE settles to 1 mV within 2.45 us of any code step (ss_cold, VCM 1.0 V, code 7 to 0), and an open code pin stays below the supply on a 10 ns ramp.

5. Output DC offset
===================

The output DC offset is untrimmed, because the bias loop nulls the OTA's input, not the outputs, so the OTA's own offset and the load mismatch remain. The figures are given in the following table.

=========================  ===========================  =====================================
Condition                  Offset                       Source, run
=========================  ===========================  =====================================
No mismatch, every corner  -2.20 to +0.27 mV            extracted core, ``make user-records``
200 seeds, every corner    15.0 mV worst, sigma 5.3 mV  extracted core, ``make mismatch``
=========================  ===========================  =====================================

6. Stretch characteristics
==========================

The specification gives two stretch rows, which are printed by sign-off and bind nothing. They are given in the following table, from ``make signoff`` (extracted core, tt).

=================================  ====================  ============  =============
Parameter                          Stretch limit         tt            ss_hot
=================================  ====================  ============  =============
Input noise at 50 MHz, code 7      at most 12 nV/rtHz    9.88 nV/rtHz  11.69 nV/rtHz
Output 1 dB compression at 50 MHz  at least 200 mV peak  307 mV peak
=================================  ====================  ============  =============

The noise includes the 50 ohm source (0.9 nV/rtHz). The ss_hot figure is from the noise sweep of ``make plot-runs``. The model (Section 10, runs/model.txt from ``make model-records``) puts 83% of the output noise power at 50 MHz in the follower's devices, whose current reaches the idle gate at the follower's gain, and 15% in the pair and its loads.

.. image:: plot_noise.png
   :width: 560

.. image:: plot_compression.png
   :width: 560

7. Characteristics beyond the specification
===========================================

No row binds the figures of this section, which a user of the IP needs for the system budget. They come from ``make user-records`` (runs/user.txt, extracted core, every corner at its own VCM unless stated), and the tables give tt and the worst corner.

7.1 Supply rejection
--------------------

A 1 V ripple on VDD with the input quiet reaches the outputs as given in the following table, over 1 to 100 MHz and every code. The differential part grows with the signal gain from code to code, so the rejection stays near 34 dB at every code. Which branch carries the ripple was not traced.

===========================================  ========  ====================
Figure                                       tt        Worst (corner, code)
===========================================  ========  ====================
PSRR of OUTP - OUTN at 50 MHz, code 7        35.0 dB   33.4 dB (ss_hot)
PSRR of OUTP - OUTN, 1 to 100 MHz, any code  34.5 dB   32.1 dB (ss_hot, 0)
Supply to common-mode output, 1 to 100 MHz   -21.8 dB  -16.2 dB (ss_hot, 0)
===========================================  ========  ====================

7.2 Overload recovery
---------------------

A 600 mV burst at IN for 1 us, on a 5 mV tone at 50 MHz and code 7, pulls IDLE down by up to 339 mV in its mean and leaves the recovery times given in the following table, counted from the end of the burst.

=================================  =======  =================
Figure                             tt       Worst (corner)
=================================  =======  =================
Tone back within 1 dB              0.52 us  0.69 us (ss_cold)
IDLE back within 1 mV of its mean  0.90 us  1.14 us (ss_hot)
=================================  =======  =================

7.3 Reference current
---------------------

The gain and upper edge follow IREF, because every bias current scales with it. Their values at code 7 with IREF from 8 to 12 uA are given in the following table. The untrimmed offset without mismatch moves by less than 0.3 mV over the same range.

=====================  ==================  =====================
Figure                 tt, 8 to 12 uA      Worst corner, at 8 uA
=====================  ==================  =====================
Gain at 50 MHz         16.94 to 18.66 dB   15.71 dB (ss_cold)
Upper -3 dB frequency  188.5 to 229.9 MHz  162.0 MHz (ss_hot)
=====================  ==================  =====================

7.4 Input common mode outside the operating range
-------------------------------------------------

The figures at code 7 with VCM outside the range of 0.8 to 1.0 V are given in the following table. The specification's limits do not apply there, and at ss_cold with VCM 0.7 V the gain and the amplitude imbalance would miss them.

===================  ==========================  ==========================
Figure               VCM 0.7 V, tt / worst       VCM 1.1 V, tt / worst
===================  ==========================  ==========================
Gain at 50 MHz       16.76 / 14.26 dB (ss_cold)  18.24 / 17.45 dB (ss_cold)
Amplitude imbalance  0.078 / 0.664 dB (ss_cold)  0.006 / 0.037 dB (ss_cold)
Phase imbalance      0.88 / 1.87 deg (ss_cold)   0.12 / 0.18 deg (ss_cold)
===================  ==========================  ==========================

8. Against the RC-biased input stage
====================================

The IP replaces a plain input stage, a pair with the same folded diode loads whose idle gate is fed from IN through a poly resistor and returned to VSS by a capacitor. The comparison bench (benches/datasheet/rc_pair.sp, ``make compare``, runs/compare.txt) builds that stage from the same devices at the same currents, with the DAC and bias blocks, a res_high_po resistor of about 2.7 kohm and the MIM area of C1 and C2 (about 23.4 pF), so that both lower edges sit near 2.5 MHz at tt. The results at code 7 are given in the following table, each corner at its own VCM. The IP is the extracted core and the RC-biased stage is a schematic with the top cell's wiring estimate.

==========================  ==========  =========  ==========  ==========  ===========  ===========
Figure                      IP, tt      RC, tt     IP, ss_hot  RC, ss_hot  IP, ss_cold  RC, ss_cold
==========================  ==========  =========  ==========  ==========  ===========  ===========
Gain at 50 MHz              17.89 dB    11.88 dB   17.63 dB    11.74 dB    16.55 dB     10.96 dB
Upper -3 dB frequency       210.6 MHz   277.4 MHz  180.2 MHz   236.2 MHz   237.4 MHz    314.7 MHz
Lower -3 dB frequency       2.49 MHz    2.50 MHz   1.93 MHz    1.92 MHz    2.17 MHz     2.04 MHz
Input impedance at 100 MHz  11.05 kohm  2.58 kohm  11.64 kohm  3.00 kohm   11.63 kohm   2.84 kohm
==========================  ==========  =========  ==========  ==========  ===========  ===========

The follower's antiphase drive gives the IP 6 dB more gain, and the RC stage's resistor loads its input to about a quarter of the IP's impedance. The RC stage's upper edge is its output pole alone, about 30% above the IP's, whose follower pole also shapes the response. Its outputs are balanced only by matching, with no loop to cancel the pair's offset, so the comparison without mismatch shows no offset for either.

9. Layout
=========

The core is drawn by the klayout.db script layout/ifvga_core.py (128 x 114 um) with common-centroid M1/M2, M3/M4 and IB2 rows, dummies and twelve MIM units for C2 (doc/layout.rst). It is clean under the kit's KLayout and Magic rules and matches its schematic. The loop, DAC and bias blocks are not drawn.

.. image:: ifvga_core_layout.png
   :width: 480

10. Model
=========

The model (model/ifvga.py) gives the gain, imbalance and noise from the terms of Section 1, with both upper poles, the OTA's mirror pole and the tail's common-mode leak. Its values come from block decks (benches/model) that the model bench runs at each corner through the corner's models and netlist, with the extracted core: the DAC's unit currents at each code's tail voltage, the core's output admittance, pair and follower transconductances, the loop's Gm and C1, and each node's short-circuit noise current. The fitted terms at code 7 are given in the following table, from ``make model-records`` (runs/model.txt).

=======  ======  =======  ====  =======  ====  =======  =====  =======  ====  ======  =======  =======
Corner   ITAIL   gm1      A1    fo       k     fc       C2     fF       d     Gm      fu       T_IF
=======  ======  =======  ====  =======  ====  =======  =====  =======  ====  ======  =======  =======
tt       191 uA  1.86 mS  4.08  268 MHz  1.06  2.5 MHz  21 pF  308 MHz  0.92  3.7 uS  1.6 MHz  0.11 dB
ss_cold  170 uA  1.91 mS  3.65  305 MHz  0.95  2.2 MHz  24 pF  349 MHz  0.93  3.7 uS  1.3 MHz  0.10 dB
ss_hot   186 uA  1.58 mS  4.03  229 MHz  1.03  1.9 MHz  23 pF  269 MHz  0.93  3.1 uS  1.2 MHz  0.12 dB
ff_cold  194 uA  2.19 mS  3.94  332 MHz  1.04  3.3 MHz  19 pF  371 MHz  0.91  4.5 uS  2.1 MHz  0.08 dB
ff_hot   206 uA  1.78 mS  4.24  250 MHz  1.10  2.8 MHz  19 pF  291 MHz  0.91  3.8 uS  1.9 MHz  0.10 dB
=======  ======  =======  ====  =======  ====  =======  =====  =======  ====  ======  =======  =======

The model and the transistors are compared in the following table, at code 7 unless stated, from ``make model-records``. Worst is over the five corners, each at its own VCM, and need not be the same corner for both. The gain row is the row model_agreement of Section 3.

==============================  ====================  =======================
Figure                          Model, tt / worst     Transistors, tt / worst
==============================  ====================  =======================
Gain error at 50 MHz, any code  0.096 / 0.102 dB      (the limit is 0.5 dB)
Upper -3 dB frequency           209.6 / 181.5 MHz     210.2 / 180.1 MHz
Lower -3 dB frequency           2.61 / 3.38 MHz       2.49 / 3.18 MHz
Phase imbalance at 50 MHz       0.21 / 0.59 deg       0.19 / 0.54 deg
Amplitude imbalance at 50 MHz   0.006 / 0.070 dB      0.015 / 0.055 dB
Input noise at 50 MHz           9.67 / 11.46 nV/rtHz  9.91 / 11.73 nV/rtHz
==============================  ====================  =======================

Both imbalances at 50 MHz come mostly through the tail. The single-ended drive leaves (1 - k d)/2 of IN as common mode at the pair, and the tail's admittance lets part of it through to one side. The model takes the DAC's output admittance over frequency from its block run, because at ss_cold with VCM 0.8 V the units sit near their knee and their gates couple the tail's swing into the gate lines, which made the admittance 0.57 + j0.28 mS at 50 MHz (the model bench's DAC run at ss_cold, schematic) before the gate lines were decoupled. That path set the gate-line decoupling of the DAC (doc/failures.rst, item 19). The model's imbalance changes by about 0.09 dB and 0.1 deg for 1% of mismatch between the two loads, and not at all for a mismatch of the pair alone, since the tail carries a fixed current. runs/model.txt also gives the model's gain against code and frequency at every corner and its noise against frequency.

11. Sign-off and release
========================

``make check`` runs the tests, draws the core and runs ``signoff run`` on each configuration in signoff/. Only a run that ends in SIGNOFF PASS is signed off. The release runs (``signoff run --release``) and their last lines are recorded in doc/release.rst. The planted faults are the OTA inputs swapped (caught by the phase-margin row's polarity test), the DAC's fourth gate line wired to the CODE2 bit in place of its decoded line (caught by gain_monotonic and by the model's gain law, ``python3 -m model.law``), the IREF clamp left out (caught by power_down_current) and OUTP shorted to OUTN in the layout (caught by LVS).
