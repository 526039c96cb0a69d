* ==============================================================================
* ifvga_core.spice : input pair, folded diode loads, inverting follower
* ==============================================================================

.subckt ifvga_core VDD VSS IN IDLE TAIL OUTP OUTN FOLLOW PB NB PB3

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* 94 uA a side at code 7 in weak to moderate inversion. L of 0.25 um rather
* than minimum keeps gds near 2% of gm, W of 40 um keeps Cin low. Eight 5 um
* fingers each, interdigitated with shared drains.
xm1 OUTN IN   TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=8 ad=5.8 as=6.525 pd=42.32 ps=47.61
xm2 OUTP IDLE TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=8 ad=5.8 as=6.525 pd=42.32 ps=47.61

* ------------------------------------------------------------------------------
* Folded diode loads
* ------------------------------------------------------------------------------
* IB2 less the pair current, 101 uA at code 7 at tt. W L of 4 um2 holds the
* gm3/gm4 mismatch that the loop does not null.
xm3 OUTN OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 OUTP OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58

* ------------------------------------------------------------------------------
* Load current sources IB2
* ------------------------------------------------------------------------------
* 195 uA each at tt, eight 7.5 um fingers from the 2.5 um PB diode. The load
* current sets gm3 and with it the output pole, which holds 170 MHz at ss_hot
* with the estimated wiring. L of 0.5 um holds IB2/ITAIL over supply.
xib2n OUTN PB VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=9.79 pd=62.32 ps=70.11
xib2p OUTP PB VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=9.79 pd=62.32 ps=70.11

* ------------------------------------------------------------------------------
* Inverting follower
* ------------------------------------------------------------------------------
* 17 uA at a little under the pair's current density, so its source sits just
* above VTAIL, and gm9 (0.34 mS at tt) stays at or above gm10.
xm9  FOLLOW IN     SRC9 VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=0.25 nf=2 ad=1.5225 as=3.045 pd=11.08 ps=22.16
* IB3 less I9, 44 uA. L of 0.5 um halves the gate load on FOLLOW against
* 1 um at the same gm10, which moves the follower pole up.
xm10 FOLLOW FOLLOW VSS  VSS sky130_fd_pr__nfet_01v8 w=2.25 l=0.5 nf=2 ad=0.32625 as=0.6525 pd=2.83 ps=5.66
* IB3, 60 uA from its own line PB3, a PB copy released slowly on wake-up
xib3 FOLLOW PB3    VDD  VDD sky130_fd_pr__pfet_01v8 w=19 l=0.5 nf=4 ad=2.755 as=4.1325 pd=20.16 ps=30.24
* IB4, 17 uA from the NB diode, under 0.1 V of saturation voltage for the
* low S9 at ss_cold. 18 um rather than 17 raises k and the gain at ss_cold.
xib4 SRC9   NB     VSS  VSS sky130_fd_pr__nfet_01v8 w=18 l=1 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74

* C2, 21.6 pF in twelve 30 x 30 um MIM units, grounds M9's source above fc
xc2a  SRC9 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2b  SRC9 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2c  SRC9 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2d  SRC9 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2e  SRC9 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2f  SRC9 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2g  SRC9 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2h  SRC9 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2i  SRC9 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2j  SRC9 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2k  SRC9 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2l  SRC9 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends ifvga_core
