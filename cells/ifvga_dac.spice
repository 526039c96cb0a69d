* ==============================================================================
* ifvga_dac.spice : thermometer-coded tail current DAC
* ==============================================================================

* ------------------------------------------------------------------------------
* Code pin
* ------------------------------------------------------------------------------
* A floating pin reads 0. The pull-down is 49 devices of 0.42/15 in series
* (0.42/735 in all), so a pin driven high loses at most 0.16 uA (ff_cold).
* The devices are 15 um long because 20 um sits on a model bin edge. The pin
* group is ifvga_dac_pin with its stack ifvga_dac_stack.

.subckt ifvga_dac_stack TOP BOTTOM VDD VSS
xstack1      TOP        VDD        s1         VSS        sky130_fd_pr__nfet_01v8 w=0.42  l=15   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xstack2      s1         VDD        s2         VSS        sky130_fd_pr__nfet_01v8 w=0.42  l=15   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xstack3      s2         VDD        s3         VSS        sky130_fd_pr__nfet_01v8 w=0.42  l=15   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xstack4      s3         VDD        s4         VSS        sky130_fd_pr__nfet_01v8 w=0.42  l=15   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xstack5      s4         VDD        s5         VSS        sky130_fd_pr__nfet_01v8 w=0.42  l=15   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xstack6      s5         VDD        s6         VSS        sky130_fd_pr__nfet_01v8 w=0.42  l=15   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xstack7      s6         VDD        s7         VSS        sky130_fd_pr__nfet_01v8 w=0.42  l=15   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xstack8      s7         VDD        BOTTOM     VSS        sky130_fd_pr__nfet_01v8 w=0.42  l=15   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
.ends ifvga_dac_stack

.subckt ifvga_dac_pin VDD VSS PIN OUTB OUT

* pull-down, 0.42/735
* The top device takes its gate from the pin, not from VDD. On a fast supply
* ramp the stack's channel charge is drawn from its ends, and with every gate
* on VDD an open pin was pumped to 1.0 V. With its gate on the pin the top
* device stays off while the pin is low, so the pin keeps its charge.
xtop         PIN        PIN        p1         VSS        sky130_fd_pr__nfet_01v8 w=0.42  l=15   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xstacka      p1         p2         VDD        VSS        ifvga_dac_stack
xstackb      p2         p3         VDD        VSS        ifvga_dac_stack
xstackc      p3         p4         VDD        VSS        ifvga_dac_stack
xstackd      p4         p5         VDD        VSS        ifvga_dac_stack
xstacke      p5         p6         VDD        VSS        ifvga_dac_stack
xstackf      p6         VSS        VDD        VSS        ifvga_dac_stack

* hold-down, about 50 fF
xholddown    PIN        VSS        sky130_fd_pr__cap_mim_m3_1 w=5     l=5

* input buffer, minimum size
xbuf1n       OUTB       PIN        VSS        VSS        sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xbuf1p       OUTB       PIN        VDD        VDD        sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xbuf2n       OUT        OUTB       VSS        VSS        sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xbuf2p       OUT        OUTB       VDD        VDD        sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26

.ends ifvga_dac_pin

* ------------------------------------------------------------------------------
* Thermometer decoder
* ------------------------------------------------------------------------------
* ONBn is low from code n up, one static gate for each line. Series devices
* are widened by their stack depth.

.subckt ifvga_dac_decoder VDD VSS C2 C1 C0 ONB1 ONB2 ONB3 ONB4 ONB5 ONB6 ONB7

* line 1, NOR3
xl1n2        ONB1       C2         VSS        VSS        sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xl1n1        ONB1       C1         VSS        VSS        sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xl1n0        ONB1       C0         VSS        VSS        sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xl1p2        l1a        C2         VDD        VDD        sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xl1p1        l1b        C1         l1a        VDD        sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xl1p0        ONB1       C0         l1b        VDD        sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1

* line 2, NOR2
xl2n2        ONB2       C2         VSS        VSS        sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xl2n1        ONB2       C1         VSS        VSS        sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xl2p2        l2a        C2         VDD        VDD        sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xl2p1        ONB2       C1         l2a        VDD        sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1

* line 3, not (C2 or C1 and C0)
xl3n2        ONB3       C2         VSS        VSS        sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xl3n1        ONB3       C1         l3a        VSS        sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xl3n0        l3a        C0         VSS        VSS        sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xl3p2        l3b        C2         VDD        VDD        sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xl3p1        ONB3       C1         l3b        VDD        sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xl3p0        ONB3       C0         l3b        VDD        sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1

* line 4, inverter
xl4n2        ONB4       C2         VSS        VSS        sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xl4p2        ONB4       C2         VDD        VDD        sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* line 5, not (C2 and (C1 or C0))
xl5n2        ONB5       C2         l5a        VSS        sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xl5n1        l5a        C1         VSS        VSS        sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xl5n0        l5a        C0         VSS        VSS        sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xl5p2        ONB5       C2         VDD        VDD        sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xl5p1        ONB5       C1         l5b        VDD        sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xl5p0        l5b        C0         VDD        VDD        sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94

* line 6, NAND2
xl6n2        ONB6       C2         l6a        VSS        sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xl6n1        l6a        C1         VSS        VSS        sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xl6p2        ONB6       C2         VDD        VDD        sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xl6p1        ONB6       C1         VDD        VDD        sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* line 7, NAND3
xl7n2        ONB7       C2         l7a        VSS        sky130_fd_pr__nfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xl7n1        l7a        C1         l7b        VSS        sky130_fd_pr__nfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xl7n0        l7b        C0         VSS        VSS        sky130_fd_pr__nfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xl7p2        ONB7       C2         VDD        VDD        sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xl7p1        ONB7       C1         VDD        VDD        sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xl7p0        ONB7       C0         VDD        VDD        sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26

.ends ifvga_dac_decoder

* ------------------------------------------------------------------------------
* Gate line switch
* ------------------------------------------------------------------------------
* A line that turns on is first charged from CHARGE into its own replica
* diode and reaches BIAS only when the precharge window closes, so the bias
* line gives almost no charge. The precharge ends a few gate delays after
* the connect switch closes. That overlap is harmless, because both paths
* hold the line at the same level. Connect and ground are break-before-make.
* ON is high while the line is on.

.subckt ifvga_dac_line VDD VSS ONB CHARGE TIMING BIAS GATE ON

* glitch filter
* A one-code step that moves two or three pins can pulse other lines for a
* fraction of a nanosecond while the decoder settles. A 1 um channel into
* about 20 fF makes the line ignore pulses shorter than about 1 ns.
xfiltn       filter     ONB        VSS        VSS        sky130_fd_pr__nfet_01v8 w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xfiltp       filter     ONB        VDD        VDD        sky130_fd_pr__pfet_01v8 w=0.84  l=1    ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xfiltcap     filter     VSS        sky130_fd_pr__cap_mim_m3_1 w=3     l=3
xoffn        off        filter     VSS        VSS        sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xoffp        off        filter     VDD        VDD        sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xonn         ON         off        VSS        VSS        sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xonp         ON         off        VDD        VDD        sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* precharge window
* A copy of the precharge diode (TIMING, about 0.4 uA) charges about 35 fF
* past the inverter threshold, so the window follows the precharge current
* over the corners (54 to 98 ns). It is cleared at once when the line turns
* off.
xslowp       slowsrc    off        VDD        VDD        sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xslowsrc     slow       TIMING     slowsrc    VDD        sky130_fd_pr__pfet_01v8 w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
xslown       slow       off        VSS        VSS        sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xslowcap     slow       VSS        sky130_fd_pr__cap_mim_m3_1 w=4     l=4
* The keeper holds the node high once it has crossed. With the bias line
* at VSS the source only leaks, and at ff_hot that left the node near 1 V
* and the inverters below drawing 2 uA a line.
xslowkeep    slow       lateb      VDD        VDD        sky130_fd_pr__pfet_01v8 w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
* 0.5 um long, so the slow ramp draws little crossbar current
xlate1n      lateb      slow       VSS        VSS        sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlate1p      lateb      slow       VDD        VDD        sky130_fd_pr__pfet_01v8 w=0.84  l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xlate2n      late       lateb      VSS        VSS        sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlate2p      late       lateb      VDD        VDD        sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
* 0.5 um long for the overlap of connect and precharge
xlast1n      lastb      late       VSS        VSS        sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlast1p      lastb      late       VDD        VDD        sky130_fd_pr__pfet_01v8 w=0.84  l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xlast2n      last       lastb      VSS        VSS        sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlast2p      last       lastb      VDD        VDD        sky130_fd_pr__pfet_01v8 w=0.84  l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* connect, on and late
xconn1       connect    off        VSS        VSS        sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xconn2       connect    lateb      VSS        VSS        sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xconp1       conna      off        VDD        VDD        sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xconp2       connect    lateb      conna      VDD        sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94

* ground, neither on nor late
xgndn1       ground     ON         VSS        VSS        sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xgndn2       ground     late       VSS        VSS        sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xgndp1       gnda       ON         VDD        VDD        sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xgndp2       ground     late       gnda       VDD        sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94

* precharge, on and not last
xpren1       precharge  off        VSS        VSS        sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xpren2       precharge  last       VSS        VSS        sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xprep1       prea       off        VDD        VDD        sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xprep2       precharge  last       prea       VDD        sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94

* connect switch
* 4 um wide for about 0.4 kohm onto BIAS. The tail's swing couples through
* each unit's gate-drain capacitance into its line, and a weak switch let
* that through to the outputs (0.11 dB of imbalance at 1 um, ss_cold, VCM
* 0.8 V).
xconnect     BIAS       connect    GATE       VSS        sky130_fd_pr__nfet_01v8 w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
* 1 um wide empties a line in a few ns, 0.3 um long keeps its off leakage
* from the bias line low at the hot corners
xground      GATE       ground     VSS        VSS        sky130_fd_pr__nfet_01v8 w=1     l=0.3  ad=0.29   as=0.29   pd=2.58   ps=2.58

* precharge switches
xcharge      CHARGE     precharge  GATE       VSS        sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xreplsw      GATE       precharge  replica    VSS        sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58

* replica diode
* At the 4.8 uA precharge current (tt) this width leaves the line about
* 13 mV below BIAS when the window closes. That offsets the charge that the
* connect switch's channel takes from BIAS as it turns on.
xreplica     replica    replica    VSS        VSS        sky130_fd_pr__nfet_01v8 w=14    l=1    ad=4.06   as=4.06   pd=28.58  ps=28.58

* wire load (estimate)
cwire        GATE       VSS        5f

.ends ifvga_dac_line

* ------------------------------------------------------------------------------
* DAC
* ------------------------------------------------------------------------------

.subckt ifvga_dac VDD VSS CODE2 CODE1 CODE0 TAIL IBD OTAB PDN

* bias diode
* Four units of W/L 20 at 10 uA each put it near weak inversion, about
* 0.1 V of saturation voltage, 1 um long for output resistance and matching
xdiodea      IBD        IBD        VSS        VSS        sky130_fd_pr__nfet_01v8 w=20    l=1    ad=5.8    as=5.8    pd=40.58  ps=40.58
xdiodeb      IBD        IBD        VSS        VSS        sky130_fd_pr__nfet_01v8 w=20    l=1    ad=5.8    as=5.8    pd=40.58  ps=40.58
xdiodec      IBD        IBD        VSS        VSS        sky130_fd_pr__nfet_01v8 w=20    l=1    ad=5.8    as=5.8    pd=40.58  ps=40.58
xdioded      IBD        IBD        VSS        VSS        sky130_fd_pr__nfet_01v8 w=20    l=1    ad=5.8    as=5.8    pd=40.58  ps=40.58

* bias line decoupling
* 50 um square for about 5 pF. The gate lines hang on the bias line through
* their connect switches, so it also holds them against the tail's swing.
xdecouple    IBD        VSS        sky130_fd_pr__cap_mim_m3_1 w=50    l=50

* always-on unit
* width sets 15.3 uA at the 10 uA reference (tt)
xunit0       TAIL       IBD        VSS        VSS        sky130_fd_pr__nfet_01v8 w=32.1  l=1    ad=9.309  as=9.309  pd=64.78  ps=64.78

* switched units, unit n on from code n
* width sets 24.6 uA per unit at the 10 uA reference (tt)
xunit1       TAIL       gate1      VSS        VSS        sky130_fd_pr__nfet_01v8 w=52.9  l=1    ad=15.34  as=15.34  pd=106.38 ps=106.38
xunit2       TAIL       gate2      VSS        VSS        sky130_fd_pr__nfet_01v8 w=52.9  l=1    ad=15.34  as=15.34  pd=106.38 ps=106.38
xunit3       TAIL       gate3      VSS        VSS        sky130_fd_pr__nfet_01v8 w=52.9  l=1    ad=15.34  as=15.34  pd=106.38 ps=106.38
xunit4       TAIL       gate4      VSS        VSS        sky130_fd_pr__nfet_01v8 w=52.9  l=1    ad=15.34  as=15.34  pd=106.38 ps=106.38
xunit5       TAIL       gate5      VSS        VSS        sky130_fd_pr__nfet_01v8 w=52.9  l=1    ad=15.34  as=15.34  pd=106.38 ps=106.38
xunit6       TAIL       gate6      VSS        VSS        sky130_fd_pr__nfet_01v8 w=52.9  l=1    ad=15.34  as=15.34  pd=106.38 ps=106.38
xunit7       TAIL       gate7      VSS        VSS        sky130_fd_pr__nfet_01v8 w=52.9  l=1    ad=15.34  as=15.34  pd=106.38 ps=106.38

* code pins and decoder
xpin2        VDD        VSS        CODE2      bit2b      bit2       ifvga_dac_pin
xpin1        VDD        VSS        CODE1      bit1b      bit1       ifvga_dac_pin
xpin0        VDD        VSS        CODE0      bit0b      bit0       ifvga_dac_pin
xdecoder     VDD        VSS        bit2       bit1       bit0       onb1       onb2       onb3       onb4       onb5       onb6       onb7       ifvga_dac_decoder

* precharge current
* Two 2/1 devices in series take 0.44 uA from the bias line into the PMOS
* diode. The source copies it about 11 times (4.8 uA) into whichever line
* is precharging, and each line times its window from the same diode.
xchargesinka chargesink IBD        VSS        VSS        sky130_fd_pr__nfet_01v8 w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58
xchargesinkb chargebias IBD        chargesink VSS        sky130_fd_pr__nfet_01v8 w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58
xchargediode chargebias chargebias VDD        VDD        sky130_fd_pr__pfet_01v8 w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
xchargesrc   charge     chargebias VDD        VDD        sky130_fd_pr__pfet_01v8 w=30    l=0.5  ad=8.7    as=8.7    pd=60.58  ps=60.58
* The source's drain falls from VDD each time a line connects to it. About
* 0.4 pF holds its gate against that step.
xchargehold  chargebias VDD        sky130_fd_pr__cap_mim_m3_1 w=14    l=14

* line switches
xline1       VDD        VSS        onb1       charge     chargebias IBD        gate1      on1        ifvga_dac_line
xline2       VDD        VSS        onb2       charge     chargebias IBD        gate2      on2        ifvga_dac_line
xline3       VDD        VSS        onb3       charge     chargebias IBD        gate3      on3        ifvga_dac_line
xline4       VDD        VSS        onb4       charge     chargebias IBD        gate4      on4        ifvga_dac_line
xline5       VDD        VSS        onb5       charge     chargebias IBD        gate5      on5        ifvga_dac_line
xline6       VDD        VSS        onb6       charge     chargebias IBD        gate6      on6        ifvga_dac_line
xline7       VDD        VSS        onb7       charge     chargebias IBD        gate7      on7        ifvga_dac_line

* ------------------------------------------------------------------------------
* OTA tail bias
* ------------------------------------------------------------------------------
* Four 2/1 devices in series take 0.21 uA from the bias line into the PMOS
* diode, so the sink tracks the bias diode over the corners. The base copy
* gives 0.3 uA at every code. Each step adds its share below its code and is
* switched off at its source by ON of the line of the same number. Narrow
* PMOS devices in this kit carry far more current per width than wide ones,
* so every step width was set by simulation at tt, and the two smallest
* steps are longer to keep their widths above the minimum.

xotasinka    otasinka   IBD        VSS        VSS        sky130_fd_pr__nfet_01v8 w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58
xotasinkb    otasinkb   IBD        otasinka   VSS        sky130_fd_pr__nfet_01v8 w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58
xotasinkc    otasinkc   IBD        otasinkb   VSS        sky130_fd_pr__nfet_01v8 w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58
xotasinkd    otabias    IBD        otasinkc   VSS        sky130_fd_pr__nfet_01v8 w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58
* short channels keep the diode's gate load small, so OTAB settles within
* 0.4 us of the bias line coming up
xotadiode    otabias    otabias    VDD        VDD        sky130_fd_pr__pfet_01v8 w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
xotabase     OTAB       otabias    VDD        VDD        sky130_fd_pr__pfet_01v8 w=3.04  l=0.5  ad=0.8816 as=0.8816 pd=6.66   ps=6.66

* steps
* step 1 (1.65 uA, code 0) by line 1, step 2 (0.39 uA, codes 0 and 1) by
* line 2, step 3 (0.18 uA) by line 3, step 4 (0.105 uA) by line 4 and
* step 5 (0.075 uA, codes 0 to 4) by line 5
xotastep1    OTAB       otabias    ota1       VDD        sky130_fd_pr__pfet_01v8 w=30.12 l=0.5  ad=8.735  as=8.735  pd=60.82  ps=60.82
xotastep2    OTAB       otabias    ota2       VDD        sky130_fd_pr__pfet_01v8 w=4.96  l=0.5  ad=1.438  as=1.438  pd=10.5   ps=10.5
xotastep3    OTAB       otabias    ota3       VDD        sky130_fd_pr__pfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xotastep4    OTAB       otabias    ota4       VDD        sky130_fd_pr__pfet_01v8 w=1.58  l=0.7  ad=0.4582 as=0.4582 pd=3.74   ps=3.74
xotastep5    OTAB       otabias    ota5       VDD        sky130_fd_pr__pfet_01v8 w=0.43  l=0.8  ad=0.1247 as=0.1247 pd=1.44   ps=1.44
xotasw1      ota1       on1        VDD        VDD        sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xotasw2      ota2       on2        VDD        VDD        sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xotasw3      ota3       on3        VDD        VDD        sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xotasw4      ota4       on4        VDD        VDD        sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xotasw5      ota5       on5        VDD        VDD        sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* OTAB clear
* With the bias line at VSS the OTAB diode would float at a few hundred mV
* on its copies' leakage. The sense device holds idle low while the bias
* line is up, against 90 nA from eight 0.42/15 PMOS in series with their
* gates on VSS. When the line falls idle rises and the clear device pulls
* OTAB to VSS.
xidleup1     idleu1     VSS        VDD        VDD        sky130_fd_pr__pfet_01v8 w=0.42  l=15   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xidleup2     idleu2     VSS        idleu1     VDD        sky130_fd_pr__pfet_01v8 w=0.42  l=15   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xidleup3     idleu3     VSS        idleu2     VDD        sky130_fd_pr__pfet_01v8 w=0.42  l=15   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xidleup4     idleu4     VSS        idleu3     VDD        sky130_fd_pr__pfet_01v8 w=0.42  l=15   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xidleup5     idleu5     VSS        idleu4     VDD        sky130_fd_pr__pfet_01v8 w=0.42  l=15   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xidleup6     idleu6     VSS        idleu5     VDD        sky130_fd_pr__pfet_01v8 w=0.42  l=15   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xidleup7     idleu7     VSS        idleu6     VDD        sky130_fd_pr__pfet_01v8 w=0.42  l=15   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xidleup8     idle       VSS        idleu7     VDD        sky130_fd_pr__pfet_01v8 w=0.42  l=15   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
* 2/1 sinks about 1 uA at the bias line's level, ten times the pull-up
xidlesense   idle       IBD        VSS        VSS        sky130_fd_pr__nfet_01v8 w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58
xotaclear    OTAB       idle       VSS        VSS        sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* OTAB diode, a copy of the OTA's tail device
xotab        OTAB       OTAB       VSS        VSS        sky130_fd_pr__nfet_01v8 w=1     l=4    ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Wire loads (estimate)
* ------------------------------------------------------------------------------
cwirebias    IBD        VSS        5f
cwiretail    TAIL       VSS        10f
cwireotab    OTAB       VSS        5f

.ends ifvga_dac
