* ==============================================================================
* ifvga_bias.spice : reference mirrors, power-down and preset timing
* ==============================================================================

.subckt ifvga_bias VDD VSS IREF EN NB PB IBD PRESET PDN PB3

* ------------------------------------------------------------------------------
* Reference diode and PMOS diode
* ------------------------------------------------------------------------------
xref    IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5     l=1   ad=1.45 as=1.45 pd=10.58 ps=10.58
xpbsink PB   IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5     l=1   ad=1.45 as=1.45 pd=10.58 ps=10.58
* 10 uA unit of IB2, IB3 and IBD, 2.5 um wide to keep the bias branches small
xpb     PB   PB   VDD VDD sky130_fd_pr__pfet_01v8 w=2.532 l=0.5 ad=0.73 as=0.73 pd=6.12  ps=6.12

* ------------------------------------------------------------------------------
* NB diode
* ------------------------------------------------------------------------------
* NB gets its own diode fed from PB, so the load on the IREF pin never reaches
* the IB4 and OTA tail gates. W/L of 10 keeps the overdrive low, so IB4
* stays saturated under the low M9 source at ss_cold. Two PB units (20 uA), each an exact copy of the PB diode,
* halve the share of the source's mismatch in I9, and with it in the
* follower gain.
xnbsrca NB   PB   VDD VDD sky130_fd_pr__pfet_01v8 w=2.532 l=0.5 ad=0.73 as=0.73 pd=6.12  ps=6.12
xnbsrcb NB   PB   VDD VDD sky130_fd_pr__pfet_01v8 w=2.532 l=0.5 ad=0.73 as=0.73 pd=6.12  ps=6.12
xnba    NB   NB   VSS VSS sky130_fd_pr__nfet_01v8 w=10    l=1   ad=2.9  as=2.9  pd=20.58 ps=20.58
xnbb    NB   NB   VSS VSS sky130_fd_pr__nfet_01v8 w=10    l=1   ad=2.9  as=2.9  pd=20.58 ps=20.58

* ------------------------------------------------------------------------------
* DAC bias current
* ------------------------------------------------------------------------------
* Four PB units (40 uA) into the DAC's own diode, each an exact copy of the
* PB diode, since one device of four times the width moves its ratio to PB by
* 1% at the corners. IB2 and the tail both come
* from PB, so the PB diode's own mismatch cancels in their ratio, and this
* source was left as the largest random term in I3 = IB2 - ITAIL/2. As a
* single unit it set 63% of the gain variance over mismatch seeds at ss_cold.
xibda   IBD  PB   VDD VDD sky130_fd_pr__pfet_01v8 w=2.532 l=0.5 ad=0.73 as=0.73 pd=6.12  ps=6.12
xibdb   IBD  PB   VDD VDD sky130_fd_pr__pfet_01v8 w=2.532 l=0.5 ad=0.73 as=0.73 pd=6.12  ps=6.12
xibdc   IBD  PB   VDD VDD sky130_fd_pr__pfet_01v8 w=2.532 l=0.5 ad=0.73 as=0.73 pd=6.12  ps=6.12
xibdd   IBD  PB   VDD VDD sky130_fd_pr__pfet_01v8 w=2.532 l=0.5 ad=0.73 as=0.73 pd=6.12  ps=6.12

* ------------------------------------------------------------------------------
* Bias line decoupling
* ------------------------------------------------------------------------------
* PB carries the reference and mirror noise into IB3, and the follower passes
* it to the outputs as a differential signal. 5 pF to VDD puts the PB pole near
* 3 MHz, well below the band.
xcpb    PB   VDD sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* 10 x 10 um for about 0.2 pF
xcnb    NB   VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ------------------------------------------------------------------------------
* IB3 line
* ------------------------------------------------------------------------------
* PB3 follows PB through an NMOS pass and has its own clamp. The pass
* conducts at every corner, with PB 0.33 V above VSS at ss_cold and 0.9 V at
* ff_hot. Releasing PB3 slowly into its own capacitor did not slow FOLLOW:
* FOLLOW rises fastest when M9 leaves triode as C2 ends charging, and a slow
* PB3 only delayed FOLLOW's settling past the release.
xpb3pass  PB3      VDD      PB       VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* bypass of the pass while PRESET is high, so IB3 comes up with PB and C2
* is charged through M9 sooner. Through the pass alone PB3 lagged PB by
* about 0.4 us, and at the hot corners with VCM 1.0 V, where M9's source
* settles near 0.4 V, FOLLOW was still rising when the preset let go.
* Low-VT and minimum size: its junctions and overlaps load PB3 towards VSS
* against the 2 pF to VDD, and 1 um of width took 0.13 dB of supply
* rejection at 10 MHz (psrr bench, tt), 0.42 um 0.06 dB. Its channel holds
* about 0.5 fC, under 1 mV on PB3 when it opens.
xpb3fast  PB3      PRESET   PB       VSS   sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* 2 pF to VDD with the pass's 20 kohm puts a pole near 4 MHz, so the pass's
* own noise does not reach IB3 and the follower in band
xcpb3     PB3      VDD      sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* ------------------------------------------------------------------------------
* Pin pull-down bias
* ------------------------------------------------------------------------------
* Eight long PMOS with their gates on VSS need no bias and run with the IP
* off. At full gate drive the current spreads only about three times over
* the corners, 42 nA at ss_hot to 131 nA at ff_cold. 18 um keeps each device
* inside one model bin, whose upper end is 20.2 um.
xleg1     leg1     VSS      VDD      VDD   sky130_fd_pr__pfet_01v8     w=0.42  l=18    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xleg2     leg2     VSS      leg1     VDD   sky130_fd_pr__pfet_01v8     w=0.42  l=18    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xleg3     leg3     VSS      leg2     VDD   sky130_fd_pr__pfet_01v8     w=0.42  l=18    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xleg4     leg4     VSS      leg3     VDD   sky130_fd_pr__pfet_01v8     w=0.42  l=18    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xleg5     leg5     VSS      leg4     VDD   sky130_fd_pr__pfet_01v8     w=0.42  l=18    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xleg6     leg6     VSS      leg5     VDD   sky130_fd_pr__pfet_01v8     w=0.42  l=18    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xleg7     leg7     VSS      leg6     VDD   sky130_fd_pr__pfet_01v8     w=0.42  l=18    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xleg8     PDN      VSS      leg7     VDD   sky130_fd_pr__pfet_01v8     w=0.42  l=18    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* diode, 8 um long so that a pin held at VDD draws within a few percent of
* the leg current
xpdn      PDN      PDN      VSS      VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=8     ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* EN pin
* ------------------------------------------------------------------------------
* pull-down, exact copy of the PDN diode, as on every code pin
xpulldown EN       PDN      VSS      VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=8     ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* hold-down, about 50 fF
xholddown EN       VSS      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* buffer, PMOS 0.5 um long for low leakage at ff_hot
xbuf1n    disable  EN       VSS      VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xbuf1p    disable  EN       VDD      VDD   sky130_fd_pr__pfet_01v8     w=0.84  l=0.5   ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xbuf2n    enable   disable  VSS      VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xbuf2p    enable   disable  VDD      VDD   sky130_fd_pr__pfet_01v8     w=0.84  l=0.5   ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* ------------------------------------------------------------------------------
* Power-down clamps
* ------------------------------------------------------------------------------
* IREF to VSS, 1 um wide for at most 13 mV at 10 uA
xclampref IREF     disable  VSS      VSS   sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
* PB and PB3 to VDD, 0.5 um long for low leakage into the lines
xclamppb  PB       enable   VDD      VDD   sky130_fd_pr__pfet_01v8     w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xclamppb3 PB3      enable   VDD      VDD   sky130_fd_pr__pfet_01v8     w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* NB and IBD to VSS, minimum size
xclampnb  NB       disable  VSS      VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xclampibd IBD      disable  VSS      VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Supply-ready detector
* ------------------------------------------------------------------------------
* SENSE rises once a long pfet_01v8 with the whole supply on its gate carries
* more than a copy of the reference. The trip is one PMOS drop near the
* density where its temperature coefficient vanishes, and the NMOS copy grows
* with the PMOS from ss to ff, so the trip stays at 1.46 to 1.52 V over the
* corners.
* detector, 12 um long to trip near 1.5 V on the reference copy
xsense    sense    disable  VDD      VDD   sky130_fd_pr__pfet_01v8     w=0.42  l=12    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* reference copy, 0.42/3 for about 0.4 uA
xsenseref sense    IREF     VSS      VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=3     ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* off state, minimum size
xsenseoff sense    disable  VSS      VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* inverter, 1 um long for a small through current on a slow supply
xready1n  notready sense    VSS      VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xready1p  notready sense    VDD      VDD   sky130_fd_pr__pfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Release delay
* ------------------------------------------------------------------------------
* The timer is held empty while EN is low or the supply is not ready, so the
* delay runs from the later of the two. Its charging current is a PB copy,
* which flows only once PB has come down from VDD, so the delay also covers
* the settling of the bias lines.
* charging current, four 0.42/0.5 in series for about 0.6 uA from PB
* At the PB diode's own length the current stays within 0.55 to 0.70 uA over
* the corners. One 0.42/2 device gave 0.48 uA at ss_hot and 0.71 uA at ss_cold.
xcharge1  charge1  PB       VDD      VDD   sky130_fd_pr__pfet_01v8     w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xcharge2  charge2  PB       charge1  VDD   sky130_fd_pr__pfet_01v8     w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xcharge3  charge3  PB       charge2  VDD   sky130_fd_pr__pfet_01v8     w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xcharge4  timer    PB       charge3  VDD   sky130_fd_pr__pfet_01v8     w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* reset switches in parallel, 0.5 um long for low leakage
xempty1   timer    disable  VSS      VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xempty2   timer    notready VSS      VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* timer, 15 x 15 um for a release 1.2 to 1.8 us after EN, once FOLLOW has
* settled
xtimer    timer    VSS      sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* output buffer, first stage 1 um long for a small through current
* The first and last stages have low-VT PMOS, so PRESET follows the supply
* from about 0.75 V on a 1 us ramp at ss_cold. With standard-VT PMOS it stayed
* low up to 1.0 V.
xwait1n   waiting  timer    VSS      VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xwait1p   waiting  timer    VDD      VDD   sky130_fd_pr__pfet_01v8_lvt w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xwait2n   released waiting  VSS      VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xwait2p   released waiting  VDD      VDD   sky130_fd_pr__pfet_01v8     w=0.84  l=0.5   ad=0.2436 as=0.2436 pd=2.26  ps=2.26
* PRESET, 1 um long low-VT PMOS for low leakage at ff_hot, drives about 10 fF
xwait3n   PRESET   released VSS      VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xwait3p   PRESET   released VDD      VDD   sky130_fd_pr__pfet_01v8_lvt w=0.84  l=1     ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* ------------------------------------------------------------------------------
* Wire loads (estimate)
* ------------------------------------------------------------------------------
cw_iref IREF VSS 10f
cw_nb   NB   VSS 10f
cw_pb   PB   VSS 20f
cw_ibd  IBD  VSS 10f
cw_en   EN   VSS 5f
cw_pb3  PB3  VSS 10f
cw_pdn  PDN  VSS 10f

.ends ifvga_bias
