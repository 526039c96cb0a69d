=====================================
IF VGA design failures and their fixes
=====================================

Each failure below was met while the first circuit was brought up on the schematic. The runs named are ``signoff sim signoff/ifvga.toml BENCH --corner CORNER`` unless stated otherwise.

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

The mismatch rows gave up to 0.81 dB of amplitude imbalance at ss_cold, with ten of 200 seeds over 0.5 dB. The loop nulls the OTA input, so the OTA offset appears between the outputs and splits the load currents. At ss_cold the OTA's 1/4 PMOS diode took about 1.2 V of VSG, which left the input device on its side with 60 mV across it, and the systematic offset reached 14.5 mV. The mirror is now 6/3 (W/L of 2, 18 um2) and the input pair 1/8, which lowers the diode's VSG, raises the input devices' VGS and reduces the random offset. The worst of 200 seeds is now 0.37 dB.

6. Follower sink short of its 50 mV spare
=========================================

The first ``make headroom`` record gave 30 mV between M9's source and IB4's saturation voltage at ss_cold with VCM 0.8 V, and 43 mV at ss_hot. The NB diode was doubled to W/L of 10, so IB4 (now 17/1) runs at a lower overdrive for the same 17 uA, and M9 was widened from 7.73 um to 10.5 um, so its source sits a little above the tail. The margin is now 69 mV.

7. Output conductance budget not met
====================================

The architecture budgets gds of M2 plus IB2 under 5% of gm3. The headroom record gives 11% to 18%, and gm1/gm3 falls to 4.08 at ss_cold with VCM 0.8 V against a target of 4.2. The gain rows hold at every corner (16.7 dB worst against 15 dB), so the budget miss is left open. Longer IB2 devices would reduce it at the cost of output capacitance, which the upper edge cannot spare.
