* ==============================================================================
* ifvga_dac.spice : thermometer-coded tail current DAC
* ==============================================================================

.subckt ifvga_dac VDD VSS CODE2 CODE1 CODE0 TAIL IBD OTAB PDN

* ------------------------------------------------------------------------------
* Code pins
* ------------------------------------------------------------------------------
* A floating pin reads 0. Each pull-down is an exact copy of the PDN diode in
* the bias block, which runs from the supply alone, so it holds with the IP
* off and takes the same small current from a pin driven high. The decoder
* needs only the inverted bits.
xpull2   CODE2  PDN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xpull1   CODE1  PDN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xpull0   CODE0  PDN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* hold-down, about 50 fF, keeps an open pin low while the supply rises
xhold2   CODE2  VSS    sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xhold1   CODE1  VSS    sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xhold0   CODE0  VSS    sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* input inverters, 0.5 um long for low leakage and little through current on
* a released pin
xinv2n   bit2b  CODE2  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xinv2p   bit2b  CODE2  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xinv1n   bit1b  CODE1  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xinv1p   bit1b  CODE1  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xinv0n   bit0b  CODE0  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xinv0p   bit0b  CODE0  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* ------------------------------------------------------------------------------
* Thermometer decoder and switch drivers
* ------------------------------------------------------------------------------
* ONn is high from code n up and drives the gate of switch n directly. Each
* gate rises and falls through starved devices, so a switch gate crosses the
* window in which its unit's drain moves over tens of nanoseconds. The unit's
* drain charge then reaches IBD slowly enough for its diode to absorb, and a
* wrong code lasting a few nanoseconds (pin skew) moves no gate into that
* window. The starve lengths go inversely with the switch widths, so every
* line takes about the same time, and lines 6 and 7 are slower again for the
* largest units.

* line 1, C2 or C1 or C0
xl1p2    ON1    bit2b  l1t    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xl1p1    ON1    bit1b  l1t    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xl1p0    ON1    bit0b  l1t    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xl1n2    ON1    bit2b  l1a    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xl1n1    l1a    bit1b  l1b    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xl1n0    l1b    bit0b  l1s    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xl1s     l1s    nslew  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=5.7  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xl1r     l1t    pslew  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.7  l=5.7  ad=0.203  as=0.203  pd=2.18   ps=2.18

* line 2, C2 or C1
xl2p2    ON2    bit2b  l2t    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xl2p1    ON2    bit1b  l2t    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xl2n2    ON2    bit2b  l2a    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xl2n1    l2a    bit1b  l2s    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xl2s     l2s    nslew  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=4.7  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xl2r     l2t    pslew  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.7  l=4.7  ad=0.203  as=0.203  pd=2.18   ps=2.18

* line 3, C2 or (C1 and C0)
xl3p2    ON3    bit2b  l3t    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xl3p1    l3c    bit1b  l3t    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xl3p0    ON3    bit0b  l3c    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xl3n2    ON3    bit2b  l3a    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xl3n1    l3a    bit1b  l3s    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xl3n0    l3a    bit0b  l3s    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xl3s     l3s    nslew  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=3.8  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xl3r     l3t    pslew  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.7  l=3.8  ad=0.203  as=0.203  pd=2.18   ps=2.18

* line 4, C2
xl4p2    ON4    bit2b  l4t    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xl4n2    ON4    bit2b  l4s    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xl4s     l4s    nslew  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=2.9  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xl4r     l4t    pslew  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.7  l=2.9  ad=0.203  as=0.203  pd=2.18   ps=2.18

* line 5, C2 and (C1 or C0)
xl5p2    l5c    bit2b  l5t    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xl5p1    ON5    bit1b  l5c    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xl5p0    ON5    bit0b  l5c    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xl5n2    ON5    bit2b  l5s    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xl5n1    ON5    bit1b  l5a    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xl5n0    l5a    bit0b  l5s    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xl5s     l5s    nslew  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=2.2  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xl5r     l5t    pslew  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.7  l=2.2  ad=0.203  as=0.203  pd=2.18   ps=2.18

* line 6, C2 and C1
xl6p2    l6c    bit2b  l6t    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xl6p1    ON6    bit1b  l6c    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xl6n2    ON6    bit2b  l6s    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xl6n1    ON6    bit1b  l6s    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xl6s     l6s    nslew  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xl6r     l6t    pslew  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.7  l=2    ad=0.203  as=0.203  pd=2.18   ps=2.18

* line 7, C2 and C1 and C0
xl7p2    l7c    bit2b  l7t    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xl7p1    l7d    bit1b  l7c    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xl7p0    ON7    bit0b  l7d    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xl7n2    ON7    bit2b  l7s    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xl7n1    ON7    bit1b  l7s    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xl7n0    ON7    bit0b  l7s    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xl7s     l7s    nslew  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1.6  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xl7r     l7t    pslew  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.7  l=1.6  ad=0.203  as=0.203  pd=2.18   ps=2.18

* slew bias
* The starved devices get lines of their own. Each decoder gate that
* switches kicks its starve device's gate through the gate-drain overlap, and
* on the OTA's bias line that kick reached IDLE as a step of about 0.7 mV.
xslewsink pslew IBD    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.6  l=1    ad=0.174  as=0.174  pd=1.78   ps=1.78
xslewp   pslew  pslew  VDD    VDD  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58
xslewcopy nslew pslew  VDD    VDD  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58
xslewn   nslew  nslew  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.6  l=1    ad=0.174  as=0.174  pd=1.78   ps=1.78

* ------------------------------------------------------------------------------
* Bias diode and decoupling
* ------------------------------------------------------------------------------
* 40 uA in four 15/0.75 fingers, near weak inversion, so the units stay
* saturated on the 0.13 V tail of ss_cold
xdiode   IBD    IBD    VSS    VSS  sky130_fd_pr__nfet_01v8 w=60.0  l=0.75  nf=4 ad=8.7     as=13.05   pd=61.16  ps=91.74
* 5 pF, with about 3 pF of unit gates, absorbs the units' drain charge
xdecouple IBD   VSS    sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* ------------------------------------------------------------------------------
* Units and switches
* ------------------------------------------------------------------------------
* Every gate stays on IBD, and unit n reaches TAIL through switch n. The
* widths follow the gain law for steps of about 3 dB: code 0 carries 15.4 uA
* at tt, and each unit adds 6.8, 9.7, 14.2, 20.5, 29.3, 41.1 and 55.6 uA, to
* 193 uA at code 7. 0.75 um long puts a third of a 1 um unit's channel
* charge on IBD. At 0.5 um the threshold moved with the drain voltage, and
* with the tail at 0.13 V (ss_cold) code 7 lost 9% of its current. The units
* are 3% wider than the diode ratio for what 0.75 um still loses there. Each
* switch is 0.4 um wide per uA, for 2 mV across it at ss_cold, VCM 0.8 V.
xunit0   TAIL   IBD    VSS    VSS  sky130_fd_pr__nfet_01v8 w=24.8   l=0.75 nf=2 ad=3.596   as=7.192   pd=25.38  ps=50.76
xunit1   drain1 IBD    VSS    VSS  sky130_fd_pr__nfet_01v8 w=10.97  l=0.75 nf=1 ad=3.1813  as=3.1813  pd=22.52  ps=22.52
xunit2   drain2 IBD    VSS    VSS  sky130_fd_pr__nfet_01v8 w=15.76  l=0.75 nf=2 ad=2.2852  as=4.5704  pd=16.34  ps=32.68
xunit3   drain3 IBD    VSS    VSS  sky130_fd_pr__nfet_01v8 w=22.87  l=0.75 nf=2 ad=3.3161  as=6.6323  pd=23.45  ps=46.9
xunit4   drain4 IBD    VSS    VSS  sky130_fd_pr__nfet_01v8 w=32.99  l=0.75 nf=3 ad=6.3781  as=6.3781  pd=45.147 ps=45.147
xunit5   drain5 IBD    VSS    VSS  sky130_fd_pr__nfet_01v8 w=47.12  l=0.75 nf=4 ad=6.8324  as=10.2486 pd=48.28  ps=72.42
xunit6   drain6 IBD    VSS    VSS  sky130_fd_pr__nfet_01v8 w=66.13  l=0.75 nf=6 ad=9.5888  as=12.7851 pd=67.87  ps=90.493
xunit7   drain7 IBD    VSS    VSS  sky130_fd_pr__nfet_01v8 w=89.53  l=0.75 nf=8 ad=12.9818 as=16.2273 pd=91.85  ps=114.812

xswitch1 TAIL   ON1    drain1 VSS  sky130_fd_pr__nfet_01v8 w=2.6   l=0.15 nf=1 ad=0.754   as=0.754   pd=5.78   ps=5.78
xswitch2 TAIL   ON2    drain2 VSS  sky130_fd_pr__nfet_01v8 w=3.8   l=0.15 nf=1 ad=1.102   as=1.102   pd=8.18   ps=8.18
xswitch3 TAIL   ON3    drain3 VSS  sky130_fd_pr__nfet_01v8 w=5.5   l=0.15 nf=1 ad=1.595   as=1.595   pd=11.58  ps=11.58
xswitch4 TAIL   ON4    drain4 VSS  sky130_fd_pr__nfet_01v8 w=8.0   l=0.15 nf=2 ad=1.16    as=2.32    pd=8.58   ps=17.16
xswitch5 TAIL   ON5    drain5 VSS  sky130_fd_pr__nfet_01v8 w=11.4  l=0.15 nf=2 ad=1.653   as=3.306   pd=11.98  ps=23.96
xswitch6 TAIL   ON6    drain6 VSS  sky130_fd_pr__nfet_01v8 w=16.0  l=0.15 nf=3 ad=3.0933  as=3.0933  pd=22.493 ps=22.493
xswitch7 TAIL   ON7    drain7 VSS  sky130_fd_pr__nfet_01v8 w=21.6  l=0.15 nf=4 ad=3.132   as=4.698   pd=22.76  ps=34.14

* ------------------------------------------------------------------------------
* OTA tail bias
* ------------------------------------------------------------------------------
* The loop's unity-gain frequency goes as A1 times the OTA's Gm, and A1 falls
* about 3 dB a code, so the OTA tail doubles every two codes down: 0.3 uA at
* codes 6 and 7, then 0.6, 1.2 and 2.7 uA, the last a little more for the
* OTA's Gm, which grows slower than its current there. Each step is a PMOS
* copy that its line switches off at the source from its code up.
xotasink pbias IBD    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.6   l=1    ad=0.174   as=0.174   pd=1.78   ps=1.78
xotadiode pbias pbias VDD  VDD  sky130_fd_pr__pfet_01v8 w=1     l=1    ad=0.29    as=0.29    pd=2.58   ps=2.58
xotabase OTAB   pbias VDD    VDD  sky130_fd_pr__pfet_01v8 w=1     l=1    ad=0.29    as=0.29    pd=2.58   ps=2.58
xotastep6 OTAB  pbias ota6   VDD  sky130_fd_pr__pfet_01v8 w=1     l=1    ad=0.29    as=0.29    pd=2.58   ps=2.58
xotastep4 OTAB  pbias ota4   VDD  sky130_fd_pr__pfet_01v8 w=2     l=1    nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xotastep2 OTAB  pbias ota2   VDD  sky130_fd_pr__pfet_01v8 w=5     l=1    nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74
xotasw6  ota6   ON6    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xotasw4  ota4   ON4    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xotasw2  ota2   ON2    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26

* OTAB diode, an exact copy of the OTA's tail device
xotab    OTAB   OTAB   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1     l=4    ad=0.29    as=0.29    pd=2.58   ps=2.58
* 0.29 pF smooths each step of the OTA's tail, which otherwise moved IDLE
* at the low codes. 0.8 pF smoothed more but took about 2 us to charge at
* code 7's 0.3 uA after EN rose.
xotabcap OTAB   VSS    sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* ------------------------------------------------------------------------------
* Wire loads (estimate)
* ------------------------------------------------------------------------------
cwirebias IBD   VSS    5f
cwiretail TAIL  VSS    10f
cwireotab OTAB  VSS    5f
cwireon1  ON1   VSS    2f
cwireon2  ON2   VSS    2f
cwireon3  ON3   VSS    2f
cwireon4  ON4   VSS    2f
cwireon5  ON5   VSS    2f
cwireon6  ON6   VSS    2f
cwireon7  ON7   VSS    2f

.ends ifvga_dac
