======================================
IF VGA design failures and their fixes
======================================

Items 1 to 7 were met while the first circuit was brought up on the schematic, and the later items while the corners were closed and the core was drawn. The runs named are ``signoff sim signoff/ifvga.toml BENCH --corner CORNER`` unless stated otherwise.

1. Noise from the PMOS bias line
================================

The first noise run at tt gave 22.3 nV/rtHz at 50 MHz against the stretch limit of 12 nV/rtHz. The device contributions of the ``noise`` bench showed 83% of the output noise coming from the reference diode, the mirror into the PMOS diode and the diode itself. PB also biases IB3, and the follower passes IB3's noise to the idle gate through C1, so it reaches the outputs as a differential signal. A 5 pF MIM capacitor from PB to VDD puts the bias-line pole near 3 MHz, and the noise fell to 9.25 nV/rtHz.

2. Operating point lost at the slow corners
===========================================

At ss_cold and ss_hot the ``codes`` bench lost every code below 7 and the ``tran`` bench could not start, with gmin and source stepping both failing. The DAC alone reproduced it, and removing devices one at a time pointed to the weak pull-down on each code pin (nfet_01v8, W 0.42 um, L 20 um). With the pin driven low the device has no voltage across it, and at L near 20 um the model returns NaN there. The pull-down is now 15 um long. The non-overlap latch of each bit switch was replaced at the same time by plain gates on the code and a delayed copy of it, which keeps break-before-make switching and leaves a single operating point. A transient of one bit switch with 1 ns code edges through 1 kohm, run at tt, ff_cold and ss_hot, showed the two enables crossing half-supply 60 ps to 600 ps apart on both edges, with the enable that turns off always first.

3. False phase imbalance near 180 degrees
=========================================

The ``ac`` bench first read 30.8 degrees of phase imbalance at ff_cold with VCM 0.8 V, and in a few mismatch seeds at tt, while the amplitude imbalance stayed under 0.1 dB. The phase of OUTP over OUTN sits near 180 degrees and wrapped between two sweep points, so interpolation at 50 MHz returned a value between the two branches. The bench now takes the phase of the negated ratio, which sits near zero.

4. Upper edge short of 150 MHz at ss_hot
========================================

With 30 fF of estimated routing on each output, the ``ac`` bench gave 145 MHz at ss_hot. With the routing that the drawn core is expected to add (60 fF on each output and 40 fF on FOLLOW) it gave 131 MHz. IB2 delivered only 126 uA at tt against the 158 uA of its width ratio, because the 2.5 um wide PB diode sits in a narrower model bin, so gm3 was low. IB2 was widened from 40 um to 56 um (173 uA at tt). The gain at ss_hot fell from 19.5 dB to 17.2 dB, and the upper edge rose to 158 MHz with the larger wiring estimate, which the schematic now carries.

5. Amplitude imbalance under mismatch at ss_cold
================================================

The mismatch rows (20 fixed seeds at each of the five corners and both VCM ends, 200 runs in all) gave up to 0.81 dB of amplitude imbalance at ss_cold, with ten of the 200 runs over 0.5 dB. The loop nulls the OTA input, so the OTA offset appears between the outputs and splits the load currents. At ss_cold the OTA's 1/4 PMOS diode took about 1.2 V of VSG, which left the input device on its side with 60 mV across it, and the systematic offset reached 14.5 mV. The mirror is now 6/3 (W/L of 2, 18 um2) and the input pair 1/8, which lowers the diode's VSG, raises the input devices' VGS and reduces the random offset. The worst of the same 200 runs was then 0.37 dB.

6. Follower sink short of its 50 mV spare
=========================================

The first ``make headroom`` record gave 30 mV between M9's source and IB4's saturation voltage at ss_cold with VCM 0.8 V, and 43 mV at ss_hot. The NB diode was doubled to W/L of 10, so IB4 (now 17/1) runs at a lower overdrive for the same 17 uA, and M9 was widened from 7.73 um to 10.5 um, so its source sits a little above the tail. The margin was then 69 mV.

7. Output conductance budget not met
====================================

The architecture budgets gds of M2 plus IB2 under 5% of gm3. The headroom record gives 11% to 18%, and gm1/gm3 falls to 4.08 at ss_cold with VCM 0.8 V against a target of 4.2. The gain rows hold at every corner (16.7 dB worst against 15 dB), so the budget miss is left open. Longer IB2 devices would reduce it at the cost of output capacitance, which the upper edge cannot spare.

8. Bias loop out of range at code 0
===================================

At code 0 the output common mode rises to 1.14 V at ss_cold. The OTA tail followed it to 0.43 V while the standard-VT PMOS mirror diode (6/3) took 1.15 V of VSG at 0.37 uA and held its node at 0.47 V, which left the diode-side input device 43 mV. IDLE sat 316 mV below IN and the code-0 gain fell to -15 dB. A low-VT mirror at the same 6/3 mended the range but sat only 0.31 V below VDD at ff_hot, where the unequal drain voltages of the two OTA sides left 11 mV of systematic offset and IDLE 33 mV from IN at code 0. The mirror is now low-VT at 1/8 in strong inversion, 0.6 to 0.9 V below VDD, and the input pair is standard-VT 1/8, whose larger VGS keeps the tail node lower. ``make headroom`` (runs/headroom.txt, columns ota7, ota0, idle7 and idle0, codes 7 and 0 at every corner and both VCM ends) gives IDLE within 10.2 mV of IN and at least 103 mV beyond saturation on every OTA device.

9. Loop too slow at code 0
==========================

With the loop in range, its unity-gain frequency at code 0 was 45 kHz at ss_cold (``loop`` bench, code-0 case), because fu scales with A1, which is about eleven times lower at code 0 than at code 7. A code step that moves IDLE by a few millivolts would then take about 10 us to settle to 1 mV. C1 was halved to 1.5 pF and the OTA tail raised from 0.37 uA to 0.55 uA. The code-0 fu is now 102 kHz or more, the lower edge 2.98 MHz worst (ff_cold) and the phase margin 76.7 deg worst (ff_hot), and the ``steps`` runs of ``make crossings`` settle within 2.5 us.

10. False second crossing of the loop gain
==========================================

The ``loop`` bench measured the loop gain by a voltage injected between the OTA output and the M2 gate. At code 0 and ss_hot it read a second 0 dB crossing at 1 GHz, so no phase margin was printed. The measured gain rose at 20 dB per decade above 10 MHz, which is the injection's own error term (the impedance of the OTA side over that of the M2 gate), not the loop. The bench now adds a current injection at the same point and combines the two by Middlebrook's method, which reads -49 dB at 1 GHz there.

11. Upper edge short of its 170 MHz target
==========================================

The schematic with its wire estimates gave 155.2 MHz at ss_hot, against a target of 170 MHz before drawing. Three changes brought it to 174.4 MHz (``signoff sim signoff/ifvga.toml ac --corner ss_hot --schematic --at core_wiring=1``): the drain areas of the drawn fingers in place of single-finger ones (about 5%), M10 at 2.25/0.5 in place of 4.5/1, which halves its gate load on FOLLOW (about 2%), and IB2 widened to 66 um with the DAC units 10.7% wider (about 6%). The follower pole mattered more than estimated: removing the 40 fF FOLLOW estimate alone gave 7.5%.

12. Open code pins above the supply on a ramp
=============================================

With the code pins open, the ``floating`` runs of ``make crossings`` showed a pin at 1.73 V while VDD was at 0.59 V on a 1 us ramp, and 5.5 V on a 10 ns ramp. The pull-down's gate is on VDD. As VDD passes its threshold, the channel forms and the model takes 40% of its charge from the drain, about 2.9 fC, from a pin that carries only 1.1 fF of buffer gate. A 50 fF MIM (5 x 5 um) from each pin to VSS now divides that charge down. The peak is 0.08 V or less on the 1 us ramp and 0.39 V on the 10 ns ramp, always below the supply.

13. Loop bench without the wiring estimates
===========================================

When the wire estimates left the core for the top cell, the ``loop`` bench, which wires the leaves itself, lost them too. The top cell's estimates now form a cell of their own (ifvga_wiring) that the top cell and the loop bench both place.

14. Gain spread under mismatch
==============================

200 fixed seeds of the ``ac`` bench at ss_cold gave a gain sigma of 0.58 dB and a worst seed of 14.89 dB, against 16.9 dB nominal. Runs with the mismatch of one group of devices switched off at a time (100 seeds at ss_cold, VCM 0.8 V, from a copy of the tree) gave the share of the gain variance of each group: the single 2.5/0.5 um PMOS copy of PB that feeds the DAC (63%), the PMOS copy and NMOS diode of NB (23%, through IB4, M9 and the follower gain), the DAC diode (9%), the PB diode (6%) and the core devices (none measurable). The PB diode's own error scales IB2 and the tail together and cancels in their ratio, but the DAC's copy sets the tail alone, and the gain takes a tail error twice, through gm1 and through I3 = IB2 - ITAIL/2. The DAC is now fed by four exact copies of the PB diode (40 uA) into four diode units, and NB by two copies into two diodes. One device of four times the width was tried first, but the kit's corner shift of the threshold depends on the total width, and it moved the copy's ratio to PB by 1% at the corners. A copy with a longer channel moved it by 12% or more. The extra 40 uA of bias was paid for by IB2 at 60 um in place of 66 um, which also raised the nominal gain at ss_cold. ``make mismatch`` (runs/mismatch.txt) now gives a gain sigma of about 0.37 dB, and every seed meets the binding limits.

15. Output common mode of the drawn core
========================================

With the core drawn, its extraction put the output common mode at code 0 55 mV higher than the schematic at ss_hot (1.375 V against 1.32 V), and the loop's DC gain at code 0 fell to 9.5, so the loop bench gave no phase margin there. Two causes were found. The diodes M3 and M4 were drawn as 1 um fingers, whose narrow-width threshold raised VGS3 by about 30 mV, and the schematic's single wide devices did not show the per-finger behaviour of the drawn ones. The diodes are now two 2 um fingers a side, the schematic gives every multi-finger device its finger count (nf), so schematic and extraction agree within 0.1 dB of gain, and the OTA mirror is 1/5 in place of 1/8, which lifts the diode node. The OTA keeps at least 110 mV beyond saturation at every code and corner (``make headroom``, columns ota7 and ota0).

16. One seed over the imbalance limit
=====================================

``make mismatch`` (runs/mismatch.txt) gave 0.608 dB of amplitude imbalance for seed 114 at ss_cold with VCM 0.8 V, over the 0.5 dB limit, while the other 1,999 seeds of the record stayed at 0.47 dB or less and the mismatch rows of ``make signoff`` (20 seeds at every corner and both VCM ends) gave 0.40 dB worst. The seed appeared when the bias copies became separate instances, which draws new mismatch for every later device. Its cause is not traced to one device. It is not the OTA offset, which is 5.1 mV at that seed against 14 mV at the worst seed for offset, and it is not the tail's impedance, because a copy of the tree with the DAC units and diodes 30% wider gave 0.60 dB for the same seed. On the schematic, where the core's fingers share one draw each, the worst of the same 200 seeds is 0.48 dB, and switching off the mismatch of one group at a time (copies of the tree, 200 seeds at ss_cold with VCM 0.8 V) lowered the imbalance sigma from 0.103 dB only to 0.091 dB (OTA inputs), 0.093 dB (M3 and M4), 0.101 dB (IB2) and 0.102 dB (follower), so the spread is shared among many devices. Larger diodes (6/1.5 in place of 4/1) left the worst at 0.50 dB. The seed stayed in the record as a miss, and the next attempt was to lower the nominal imbalance at ss_cold with VCM 0.8 V, 0.134 dB against 0.05 dB at 1.0 V. The third attempt followed the model (item 19): the gate lines of the DAC now carry MIM decoupling, the nominal imbalance at ss_cold with VCM 0.8 V fell from 0.134 dB to 0.055 dB and its sigma over 200 seeds from 0.115 dB to 0.075 dB, and ``make mismatch`` gives 0.418 dB at worst (seed 156), with no seed of the 2,000 outside a limit. The new instances draw new mismatch for the devices after them, so the seeds are not the same draws as before, but the nominal and the sigma show the change.

17. Follower gain of the model fitted at 1 MHz
==============================================

The first model took gm9 and gm10 at 1 MHz, where C2 does not yet ground M9's source. The real part of the source impedance (IB4's output conductance) still degenerated M9 there, so the fit read gm9 5% low and the follower gain k 3.5% low, and the model's gain at 50 MHz was 0.25 dB under the transistors at every corner. A deck of the core with C1 on IDLE, run at tt, gave k = 1.04 at 50 MHz against the model's 1.01 and the same share d (0.917), which placed the error in k. gm9 and gm10 are now taken at 50 MHz and only the corner fc at 1 MHz, and the model's gain is within 0.10 dB of the transistors at every code and corner (``make model-records``, runs/model.txt).

18. Pair mismatch in the model's imbalance
==========================================

The first model drove each output with its own device's transconductance, so 1% of mismatch between M1 and M2 moved its amplitude imbalance by 0.09 dB. With the tail fed by a current source, both drains carry the same signal current, gm1 gm2/(gm1 + gm2) per volt, so a mismatch of the pair alone makes no imbalance. The model now drives both sides with that current, and only the tail's admittance (the core's and the DAC's, from their block runs) lets the input's common mode through to one side.

19. Amplitude imbalance at ss_cold through the DAC
==================================================

The model first gave 0.025 dB of amplitude imbalance at ss_cold with VCM 0.8 V where the transistors gave 0.134 dB, while the phase imbalance agreed. A run of the whole circuit with an ideal current source in place of the DAC gave 0.007 dB, so the tail was the path. Its block run showed why the model missed it: the DAC's output admittance at that corner was 0.11 mS at 1 MHz but 0.57 + j0.28 mS at 50 MHz, so a conductance and capacitance fitted at two frequencies did not describe it. The tail sits at 0.128 V there, near the units' knee, and its swing couples through the units' gate capacitance into their gate lines. Those lines sit behind the switches and are not held at IF, so the units turn the coupled swing into current, and the input's common mode ((1 - k d)/2 of IN, since k d is 0.88 at ss_cold) reaches the outputs through the tail. The model now takes the DAC's admittance over frequency from its run and gives 0.17 dB and 0.83 deg against 0.134 dB and 0.81 deg. The gate lines now carry about 0.8 pF of MIM for each unit (gate1 20 x 20 um, gate2 28.3 x 28.3 um, gate4 40 x 40 um). Three sizes were run at ss_cold with VCM 0.8 V over 200 seeds, with the worst seed at 0.454 dB for 25 x 25 um on every line, 0.401 dB for 40 x 40 um on every line and 0.418 dB for the weighted set, which takes 2,800 um2 in place of 4,800 um2. The nominal imbalance there fell to 0.055 dB and 0.54 deg.

20. Bias-line dip from the gate-line decoupling
===============================================

With the gate lines of the DAC decoupled (item 19), each line that a code step turns on took its charge from the bias line IBD through a 1/0.3 um switch in a few ns. The DAC's block bench gave a dip of the bias line of 220 mV on the 3 to 4 step, and ``make crossings`` gave up to 265 mV at the crossings, against about 60 mV before, which brought back the gain dip of design review R14. The connect switch is now 0.42/1 um, so a line charges over about 100 ns while IBD's own current keeps up. The dip is 53 mV on the block bench and 33 to 95 mV at the crossings (``make crossings``), the tail is within 0.1% of its final current 1 us after the step, and the largest excursion of the mean output on a code step is 10.9 mV, against 18 mV before. Switches of 0.42/4 and 0.42/8 um held the dip to 14 and 7 mV but left the tail 33% and 58% short 1 us after the step.


21. Second harmonic through the follower
========================================

With 200 mV peak differential out at code 7 the second harmonic was -24.4 dBc at tt and -22.5 dBc at ss_cold. It was traced by path with the core extracted (benches/datasheet/hd2_paths.sp). FOLLOW carries -17.5 dBc at tt, IDLE takes it unchanged through C1, and the pair driven by IN alone, with the plate of C1 held at FOLLOW's DC level, gives -41.4 dBc at tt and -33.2 dBc at ss_cold. The follower's drain current sets the figure, because M9 runs near weak inversion and its exponential law passes into the drive of M2 at half the pair's input. Three cures were run on copies of the core (runs/hd2/README.txt, with a patch for each). A PMOS diode load that carries M9's own current cancels the exponential with its logarithm and gives -33.9 dBc, but FOLLOW then follows VDD and the supply-to-differential gain at code 7 rises from -17.5 dB to +11.7 dB. More overdrive on M9 gives 1.4 to 3.5 dB at a cost of S9's margin at ss_cold (41 and 4 mV against the 50 mV rule). Source degeneration at IF with four times the follower current gives -36.7 dBc at tt but takes the supply current to 0.593 mA against the 0.55 mA budget and the gain at ss_cold to 15.6 dB. None fits, so the row hd2 stays unmet with the figure of the circuit as it is, and no headroom or current target was eased for it.

22. Gain collapse on the carry from code 3 to 4
===============================================

The binary DAC turned three units off and four on at the carry. The break-before-make enables passed through a state with every bit off, and the four gate lines, with 0.8 pF of decoupling each, then charged from the bias line IBD through the weak connect switch of item 20. IBD dipped 51 to 86 mV, every unit's current fell with it, and the gain at ss_cold with VCM 0.8 V fell 24 dB below code 3's for about 0.5 us (``staircase`` bench on the first release, 22.9 dB at tt). The DAC now decodes the code into seven thermometer lines, one for each unit, so a one-code step switches one unit. A line that turns on is first charged from a precharge source of its own into a replica diode at the bias line's level, and its 4/0.15 um switch to IBD closes only when a timing window of 54 to 98 ns ends. The gate-line decoupling is gone, because a strong switch onto the 5 pF IBD line holds the lines at IF as well (imbalance at ss_cold with VCM 0.8 V 0.058 dB against 0.055 dB). The steps 1 to 2, 3 to 4 and 5 to 6 move several pins at once and pulsed other lines for a few hundred ps, which dipped IBD 8 mV, so each line has a glitch filter of about 1 ns. The DAC's block bench gives IBD moves of 0.36 to 1.13 mV over the corners on every one-code step, and the staircase bench gives the rows step_dip and step_settle.

23. Slow loop at code 0 and a weak preset on waking
===================================================

The loop's unity-gain frequency scales with A1, which is 11 times lower at code 0 than at code 7, so with a fixed OTA current IDLE took about 4 us to settle after EN rose at code 0 (``wakeup`` bench at tt, 3.94 us). The OTA pair now runs in weak to moderate inversion (4/1 um), where its Gm follows its current, and the DAC steps the OTA's tail bias OTAB with the thermometer lines from 0.3 uA at codes 5 to 7 to 2.7 uA at code 0. The loop bench runs at every code and gives unity-gain frequencies within 0.78 to 1.0 times code 7's at tt. A second miss followed at ss_cold with VCM 0.8 V, where waking took 3.84 us at code 7. FOLLOW rises by about 0.7 V while the bias comes up, and through C1 it pulled IDLE to 1.25 V past the preset switch (a 1/0.5 um transmission gate), after which the OTA slewed IDLE back at 0.3 uA into 1.5 pF for 2 us. The switch is now 3/0.18 um, and the same case wakes in 1.56 us.

24. Pumped enable pin and a floating node in the DAC
====================================================

With EN left open on a 10 ns supply ramp, the channel charge of the long stacked pull-down reached the pin and held it near 1 V for about 5 us. A 0.42/2.5 um keeper, on while the pin's buffer reads low, holds it below 0.3 V, and the stack alone sets the single operating point. The DAC's code pins take their stack's top gate from the pin for the same reason. At ff_hot with IBD held low, the DAC's window node floated near 1 V and its gate lines drew 14.6 uA with the IP off. A keeper on that node brings the DAC to 1.2 uA of leakage at that corner.

25. Gain hole when the code pins change apart
=============================================

The thermometer DAC of item 22 switched its units' gates through a sequencer on each line. With the code pins changing 1 or 5 ns apart, a step from code 3 to 4 or back passed through code 0, the lines pulsed off ran their 54 to 98 ns precharge window again, and the gain sat 14 to 15 dB below code 3's for about 100 ns at ss_cold and ff_hot. The staircase bench drove every pin at once, so no row saw it. Every unit's gate now stays on IBD and each unit reaches TAIL through a series switch on its thermometer line. Each line is driven by its decoder gate through starved devices on both sides, so the switch gate crosses the window in which the unit's drain moves in tens of nanoseconds, and a wrong code that lasts 5 ns moves no switch gate into that window. The skew bench drives the steps that move two or three pins with the pins 1 and 5 ns apart, in the order that passes through the lowest code (row step_skew).

26. Late DAC after a supply ramp
================================

After a 10 ns supply ramp the first wake at ss_cold and code 7 took 3.22 us with EN tied high and 3.24 us with EN raised later. The DAC's precharge bias was held at VDD by its own capacitor and slewed down at about 0.74 V/us, so the gate lines connected 2.4 us after the supply. The wakeup bench started from an operating point with EN low, where that bias already sat at 1.07 V, so the row did not see it. The DAC of item 25 has no precharge and is ready as soon as IBD is. The wakeup bench now ramps the supply with EN low before it raises EN, and the row startup ramps the supply in 10 ns with EN tied high.

27. EN held constant by the sequence bench
==========================================

In benches/enable.sp ngspice pasted the brace terms of the EN driver (``{en_period > 0} * max(...) + {en_period == 0} * v(drive_en)``) into the B-source as text, so EN sat at a constant 1.0 V from the start and every EN-driven case of the crossings record woke on the supply ramp. The wake measurement then read 0 us where the IP had settled before its reference. Each brace term is now in parentheses, the EN-driven benches check their own EN waveform (measure/enable.py), the wake measurement takes its reference from the run's own EN or supply waveform, and it fails when the gain and IDLE are already settled at that reference (tests/test_wakeup.py).

28. Tail current lost to the units' short channels
==================================================

Units of 0.5 um length put a quarter of the channel charge of 1 um units on IBD when their switches open, but at ss_cold with VCM 0.8 V the tail sits at 0.13 V while the IBD diode's drain sits at 0.67 V. The units' threshold then lies higher than the diode's through the drain's pull on the barrier, code 7 carried 8.7% less tail current than with 1 um units, and the gain at ss_cold fell to 15.75 dB (schematic) against 16.61 dB. A self-cascoded diode left its lower device in triode at 30 to 80 mV. The units are now 0.75 um long and 3% wider than the diode ratio, which gives 16.46 dB at ss_cold with the core's wiring estimate, and IBD moves at most 1.17 mV on any one-code step at ff_hot and 0.35 mV at ss_cold (DAC block bench with the tail held at 0.40 and 0.13 V behind 300 ohm).

29. Starved drivers kicking the OTA's bias
==========================================

The starved PMOS of the line drivers first shared their gate line with the OTA's tail copies. Each decoder gate that switches kicks its starve device's gate through the gate-drain overlap, and at every pin edge the OTA's tail moved and IDLE stepped by about 0.7 mV, which showed in the staircase as falls of 0.2 to 0.3 dB on the steps up. The starved devices now have their own PMOS and NMOS lines from IBD (pslew and nslew), and the same steps show no fall (staircase at ff_hot, eight samples, schematic).

30. False dips from the tone measurement
========================================

The tone's phasor over each period was a trapezoid sum of the product of the samples with the rotating phasor. That sum is exact on an even grid, but ngspice packs its steps around every edge, and in the period that holds an edge the input's DC level of about 1 V leaked into the 50 MHz term. The staircase read falls of 0.13 to 0.24 dB on the steps up at 0.5 ns steps where the same run at 0.1 ns steps read none, and the fine run's waveforms read on the coarse run's time points gave the false falls again. measure/tone.py now integrates the straight-line interpolant exactly over each step, which reads the same in both runs, and tests/test_tone.py holds a tone with a packed cluster of steps and a 1 V level.

31. OTA tail steps reaching IDLE
================================

The OTA's tail steps at lines 2, 4 and 6 change its systematic offset within the lines' edge, and the loop then moves IDLE by about 1.8 mV at the low codes. At ss_cold the staircase fell 0.40 dB below code 1's gain on the step from code 2 to 1 (schematic). A capacitor on OTAB smooths each step. 0.8 pF brought the fall to 0.08 dB but left OTAB charging for about 2 us at code 7's 0.3 uA after EN rose, and waking at ss_cold took 3.32 us. 0.29 pF (12 x 12 um) gives 0.19 dB and wakes in 1.74 us at ss_cold (schematic).

32. Noise through the IB3 line
==============================

IB3's gate line PB3 follows PB through a 0.42/1 um pass device of about 20 kohm, and with no capacitor on PB3 that resistance's noise reached IB3 and the follower in band. The input noise at tt rose from 9.84 to 16.8 nV/rtHz (row noise, stretch). 2 pF from PB3 to VDD puts a pole near 4 MHz, and the noise is 9.75 nV/rtHz again.

33. FOLLOW's rise while the preset holds IDLE
=============================================

FOLLOW rises by about 0.9 V on waking, and through C1 it pulls IDLE away from IN while the preset switch holds it. A low-VT transmission gate (8/0.15 um NMOS, 2/0.35 um PMOS, 4.6 fF on IDLE) brings the kick at ss_cold from 460 mV to about 58 mV, and it meets 20 mV at tt and at the fast corners. Limiting FOLLOW to about 4 V/us was tried by releasing IB3's line slowly, through a long device into its own capacitor, with NMOS, PMOS and combined pass devices. FOLLOW rises fastest when M9 leaves triode as C2 ends charging, with IB3 already at 60 to 75% of its current, so a slow IB3 only brought the slope from 15 to 11 V/us and left FOLLOW unsettled at the release. A PMOS gate capacitor of 1.2 or 2.5 pF switched onto FOLLOW while PRESET is high was run at ss_cold, VCM 0.8 V, code 7 (wakeup bench). The kick stayed at 43 to 44 mV with the core's schematic and with its extraction, so it was not kept.

The cause was then traced in the same case (wakeup bench, ss_cold, VCM 0.8 V, code 7, extracted core) by saving FOLLOW, M9's source and the bias lines. C2 is empty in the off state, so when IB3 comes up M9 carries it into C2 in triode and holds FOLLOW at 0.05 to 0.1 V. When M9's source nears its operating level of 0.146 V, M9 saturates, and the current that was charging C2 moves into FOLLOW within about 50 ns: FOLLOW goes from 0.11 to 0.89 V at up to 13 V/us, and 19.8 uA through C1 and the switch's 2.2 kohm gives the 44 mV. The current into FOLLOW grows at a fixed rate, about gm9 times the slope of M9's source, so FOLLOW's slope falls only as the square root of its load. With an ideal 3, 6 and 10 pF capacitor switched onto FOLLOW by a 4/0.15 um low-VT NMOS the kick was 25.5, 19.5 and 15.5 mV, which fits that law. Why the PMOS gate capacitor did not act was not run down.

A linear load was then kept: four 32 x 32 um MIM units (8.3 pF) switched onto FOLLOW by that NMOS while PRESET is high. It brought the kick to 16.5 mV at ss_cold, but the slower FOLLOW then finished rising after the release at the hot corners with VCM 1.0 V, where M9's source settles near 0.4 V and C2 takes 9 pC: ss_hot woke in 3.1 us at code 0 and gave no wake time at code 7. IB3's line lagged PB by about 0.4 us through its 20 kohm pass and 2 pF, while IB4 came up with PB and held M9's source down. A 0.42/0.15 um low-VT NMOS now bypasses the pass while PRESET is high, so IB3 comes up with PB and C2 is charged sooner. Its junctions and overlaps load PB3 towards VSS against the 2 pF to VDD: a 1 um bypass took 0.13 dB of supply rejection at 10 MHz and the minimum one 0.06 dB (psrr bench of the datasheet, tt, code 0, extracted core). In the four cases traced (ss_cold VCM 0.8 V code 7, ss_hot VCM 1.0 V codes 0 and 7, ff_hot VCM 1.0 V code 7) FOLLOW is within 3 mV of its final level at the release and passed 90% of it 250 to 470 ns before. FOLLOW's pull on IDLE is at most 17.0 mV (ss_cold), row preset_kick is met, and waking takes at most 2.22 us, against 2.54 us before (wakeup bench, every corner, extracted core).

34. A crossings run lost to an ngspice note
===========================================

With the bypass of item 33, the core bench's operating point needed gmin stepping at five of the crossings (``python3 scripts/crossings.py --group core``), and five core runs and the loop runs that depend on them crashed: ngspice writes its notes to stderr unbuffered, and with stdout and stderr in one file the note "Starting dynamic gmin stepping" landed inside the printed row of device currents, which then read 25 values for 66 devices. The run helper in model/spice.py now gives stderr a file of its own and reads it for fatal messages as it reads the log, and the 30 core and loop runs pass with the figures they gave before. The load of item 33 also sat on a node with no DC path while PRESET was low, so a minimum NMOS holds it at VSS then; the loop block's saturation check counts both of the load's devices as switches.

35. The low codes' steps under mismatch on the extracted core
=============================================================

The devices added for items 33 and 34 move the mismatch draws that the fixed seeds give to the DAC and bias devices, so the eight seeds of row step_dip_mismatch are new samples. At ff_cold seed 3 the staircase falls 0.46 dB below code 1's gain on the step from code 2 to 1 (``signoff run signoff/ifvga.toml``, extracted core), where the earlier draws stayed within 0.25 dB at every corner. The fall lasts one to two tone periods. It was traced only as far as the output difference: within about 100 ns of the edge the difference moves by 3.1 mV (1.9 mV without mismatch, 3.9 mV at seed 5, which falls 0.27 dB), and the loop brings it back over about 0.4 us. Three cures were run at ff_cold with 8 seeds (``signoff sim signoff/ifvga.toml staircase --corner ff_cold --samples 8``, extracted core) and none was kept:

- A larger capacitor on OTAB (0.58 pF against 0.29 pF), which smooths the OTA's tail step on that edge, brought the fall to 0.39 dB, and the wake at ss_cold with VCM 1.0 V, code 7, went from 1.86 to 2.78 us.
- A filter of a 0.42/20 um PMOS and 0.29 pF on the gate of each OTA tail step's switch loaded the DAC's starved lines, which could not charge it: the tail units switched late, the step from code 4 to 3 was not complete within its 0.5 us hold, and the staircase fell up to 2.9 dB.
- A filter of two 0.42/15 um NMOS in series and the 0.29 pF between the OTAB diode and the OTA's tail gate (0.42/20 um devices stopped the wake-up transient at its first point) brought the nominal fall at ff_cold from 0.15 to 0.05 dB, but one of the eight seeds, which the two added devices draw anew, still fell 0.51 dB on the step from code 2 to 1, and the wake at ss_cold with VCM 1.0 V, code 7, took 2.74 us.

Three further runs with the step of line 2 changed but no device added, so with the same draws (the same staircase command at ff_cold, ss_cold and tt, extracted core), moved the fall: with that step held on at every code every seed stays within 0.14 dB, with it held off one still falls 0.41 dB, and with it moved to line 4 the nominal falls reach 0.29 dB at ss_cold and 0.32 dB with mismatch. Seed 3 at ff_cold was then run again from the sign-off run's own deck with IDLE, OTAB and TAIL saved (ngspice, extracted core). As unit 2's switch opens, TAIL rises by 10 mV and the output difference steps by 3.2 mV within about 40 ns, while IDLE moves by about 5 mV over the next 0.4 us; and over fixed 20 ns windows no window after the edge falls more than 0.01 dB below code 1's settled gain. The fall that the row reads lies in the tone periods that hold that step of the output's DC level, and the OTA's current at the codes about the step changes the figure. Halving the slew bias of the DAC's starved drivers (the slew sink 2 um long in place of 1 um, no device added; the same staircase command at every corner, extracted core) brought ff_cold to 0.20 dB, but seed 4 at ss_cold then fell 1.07 dB, and the steps settled in up to 0.22 us. The figure jumps between seeds and corners with small changes of the edge or of the OTA's current, as a DC step read within a tone period would, so neither cures it by itself; a smaller step of the output's DC level under mismatch, from the loads' and the pair's matching, is the cure left, to be held against the drawn core. The row stands in signoff/pending with this figure, beside the schematic seeds of the same steps.

