* ==============================================================================
* ifvga_dac.spice : 3-bit binary-weighted tail current DAC
* ==============================================================================

* ------------------------------------------------------------------------------
* Bit switch
* ------------------------------------------------------------------------------
* Connects GATE to the bias line when CODE is high and to VSS when it is low,
* break-before-make. A floating CODE pin is pulled low.

.subckt ifvga_dac_switch VDD VSS CODE BIAS GATE

* weak pull-down, 15 um long so a driven pin loses about 4 uA. At 20 um the
* device sits on the model bin edge and the operating point fails with the pin low.
xpulldown  CODE    VDD     VSS     VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=15   ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* pin hold-down, about 50 fF
* As VDD ramps, the pull-down's channel forms and takes part of its charge
* from the drain. On an open pin of 1 fF that pumped the pin to 1.7 V while
* VDD was at 0.6 V. The cap divides that charge down to tens of mV.
xholddown  CODE    VSS     sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* input buffer, minimum size
xbuf1n     coden   CODE    VSS     VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xbuf1p     coden   CODE    VDD     VDD     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xbuf2n     codep   coden   VSS     VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xbuf2p     codep   coden   VDD     VDD     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* delayed copy
* 0.5 um long for about 100 ps a stage
xdel1n     delayn  codep   VSS     VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xdel1p     delayn  codep   VDD     VDD     sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xdel2n     delayp  delayn  VSS     VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xdel2p     delayp  delayn  VDD     VDD     sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* break-before-make enables
* connect is CODE and its delayed copy, ground is neither, so each enable
* turns on only after the other has been off for the delay. Plain gates with
* no feedback leave a single operating point.
* series PMOS at 4x the NMOS width to balance the NOR edges
xnorcn1    connect coden   VSS     VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnorcn2    connect delayn  VSS     VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnorcp1    norc    coden   VDD     VDD     sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xnorcp2    connect delayn  norc    VDD     sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xnorgn1    ground  codep   VSS     VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnorgn2    ground  delayp  VSS     VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnorgp1    norg    codep   VDD     VDD     sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xnorgp2    ground  delayp  norg    VDD     sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94

* gate switches
* The connect switch is weak on purpose. A gate line with its decoupling
* takes its charge from the bias line, and a fast switch let the 3 to 4 step
* dip that line by 220 mV. At 0.42/1 the line charges over about 100 ns,
* the bias line dips about 50 mV, and the tail settles well within 1 us.
xconnect   BIAS    connect GATE    VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* 1 um wide empties a gate line in a few ns, 0.3 um long keeps its off
* leakage from the bias line low at the hot corner
xground    GATE    ground  VSS     VSS     sky130_fd_pr__nfet_01v8 w=1    l=0.3  ad=0.29   as=0.29   pd=2.58  ps=2.58

.ends ifvga_dac_switch

* ------------------------------------------------------------------------------
* DAC
* ------------------------------------------------------------------------------

.subckt ifvga_dac VDD VSS CODE2 CODE1 CODE0 TAIL IBD OTAB

* bias diode
* Four units of W/L 20 at 10 uA each put it near weak inversion, about
* 0.1 V of saturation voltage, 1 um long for output resistance and matching
xdiodea    IBD     IBD     VSS     VSS     sky130_fd_pr__nfet_01v8 w=20   l=1    ad=5.8    as=5.8    pd=40.58 ps=40.58
xdiodeb    IBD     IBD     VSS     VSS     sky130_fd_pr__nfet_01v8 w=20   l=1    ad=5.8    as=5.8    pd=40.58 ps=40.58
xdiodec    IBD     IBD     VSS     VSS     sky130_fd_pr__nfet_01v8 w=20   l=1    ad=5.8    as=5.8    pd=40.58 ps=40.58
xdioded    IBD     IBD     VSS     VSS     sky130_fd_pr__nfet_01v8 w=20   l=1    ad=5.8    as=5.8    pd=40.58 ps=40.58

* bias line decoupling, 40 um square for about 3.2 pF
xdecouple  IBD     VSS     sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* always-on unit
* width sets 15.3 uA at the 10 uA reference (tt)
xunit0     TAIL    IBD     VSS     VSS     sky130_fd_pr__nfet_01v8 w=32.1  l=1    ad=9.309  as=9.309  pd=64.78  ps=64.78

* bit units
* width sets 24.6 uA per unit at the 10 uA reference (tt)
xunit1a    TAIL    gate1   VSS     VSS     sky130_fd_pr__nfet_01v8 w=52.9  l=1    ad=15.34  as=15.34  pd=106.38 ps=106.38
xunit2a    TAIL    gate2   VSS     VSS     sky130_fd_pr__nfet_01v8 w=52.9  l=1    ad=15.34  as=15.34  pd=106.38 ps=106.38
xunit2b    TAIL    gate2   VSS     VSS     sky130_fd_pr__nfet_01v8 w=52.9  l=1    ad=15.34  as=15.34  pd=106.38 ps=106.38
xunit4a    TAIL    gate4   VSS     VSS     sky130_fd_pr__nfet_01v8 w=52.9  l=1    ad=15.34  as=15.34  pd=106.38 ps=106.38
xunit4b    TAIL    gate4   VSS     VSS     sky130_fd_pr__nfet_01v8 w=52.9  l=1    ad=15.34  as=15.34  pd=106.38 ps=106.38
xunit4c    TAIL    gate4   VSS     VSS     sky130_fd_pr__nfet_01v8 w=52.9  l=1    ad=15.34  as=15.34  pd=106.38 ps=106.38
xunit4d    TAIL    gate4   VSS     VSS     sky130_fd_pr__nfet_01v8 w=52.9  l=1    ad=15.34  as=15.34  pd=106.38 ps=106.38

* bit switches
xswitch1   VDD     VSS     CODE0   IBD     gate1   ifvga_dac_switch
xswitch2   VDD     VSS     CODE1   IBD     gate2   ifvga_dac_switch
xswitch4   VDD     VSS     CODE2   IBD     gate4   ifvga_dac_switch

* gate line decoupling
* The tail's swing couples through the units' gate capacitance into their
* gate lines, which sit behind the switches, and the units turn it into
* current. At ss_cold with VCM at 0.8 V, where the units run near their
* knee, that let the input's common mode through the tail and gave 0.13 dB
* of amplitude imbalance. About 0.8 pF for each unit on the line holds it.
xholdgate1 gate1   VSS     sky130_fd_pr__cap_mim_m3_1 w=20   l=20
xholdgate2 gate2   VSS     sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xholdgate4 gate4   VSS     sky130_fd_pr__cap_mim_m3_1 w=40   l=40

* OTA tail bias (interim, fixed)
xotasink   otaref  IBD     VSS     VSS     sky130_fd_pr__nfet_01v8 w=0.6  l=1    ad=0.174  as=0.174  pd=1.78  ps=1.78
xotaref    otaref  otaref  VDD     VDD     sky130_fd_pr__pfet_01v8 w=1    l=4    ad=0.29   as=0.29   pd=2.58  ps=2.58
xotacopy   OTAB    otaref  VDD     VDD     sky130_fd_pr__pfet_01v8 w=1    l=4    ad=0.29   as=0.29   pd=2.58  ps=2.58
xotadiode  OTAB    OTAB    VSS     VSS     sky130_fd_pr__nfet_01v8 w=1    l=4    ad=0.29   as=0.29   pd=2.58  ps=2.58

* wire loads (estimate)
cwirebias  IBD     VSS     5f
cwire1     gate1   VSS     5f
cwire2     gate2   VSS     5f
cwire4     gate4   VSS     5f
cwiretail  TAIL    VSS     10f

.ends ifvga_dac
