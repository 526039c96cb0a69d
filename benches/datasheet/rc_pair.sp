RC-biased input stage, small-signal response at the top code
* ==============================================================================
* rc_pair.sp : the input stage that the IF VGA replaces
* ==============================================================================

.param vdd=1.8 vcm=0.9 iref=10u
.include ../../cells/ifvga_dac.spice
.include ../../cells/ifvga_bias.spice

* ------------------------------------------------------------------------------
* RC-biased pair
* ------------------------------------------------------------------------------
* The IF VGA's core without the follower and the bias loop. The idle gate
* takes the input's common mode through an RC low-pass, so the outputs are
* balanced at DC only by matching.

.subckt rc_pair VDD VSS IN OUTP OUTN CODE2 CODE1 CODE0 EN IREF

* input pair, as M1 and M2 of the core
xm1   OUTN IN   TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=8 ad=5.8 as=6.525 pd=42.32 ps=47.61
xm2   OUTP IDLE TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=8 ad=5.8 as=6.525 pd=42.32 ps=47.61

* folded diode loads, as M3 and M4
xm3   OUTN OUTN VSS  VSS sky130_fd_pr__nfet_01v8     w=4  l=1    nf=2 ad=0.58 as=0.58  pd=4.58  ps=4.58
xm4   OUTP OUTP VSS  VSS sky130_fd_pr__nfet_01v8     w=4  l=1    nf=2 ad=1.16 as=0.58  pd=9.16  ps=4.58

* load current sources, as IB2
xib2n OUTN PB   VDD  VDD sky130_fd_pr__pfet_01v8     w=60 l=0.5  nf=8 ad=8.7  as=9.79  pd=62.32 ps=70.11
xib2p OUTP PB   VDD  VDD sky130_fd_pr__pfet_01v8     w=60 l=0.5  nf=8 ad=8.7  as=9.79  pd=62.32 ps=70.11

* idle gate bias
* The resistor returns to IN, the mixer's output, which carries its common
* mode. Returned to a quiet source at VCM instead, it would hold the idle gate
* at AC ground at every frequency, leaving no lower edge and no load on IN.
* 2.7 kohm with the capacitor below puts the lower edge at 2.5 MHz at tt,
* where the bias loop puts the IF VGA's. 1.41 um is a standard width of the
* kit's resistor, and 10.2 um of length sets the value. res_xhigh_po is not
* used because it loses its temperature coefficient in ngspice.
xrbias IN   IDLE VSS sky130_fd_pr__res_high_po w=1.41 l=10.2
* Twelve 30 x 30 um units and one 27.4 x 27.4 um unit, about 23.4 pF at tt.
* This is the MIM area of C1 and C2 together, the most that the stage may
* spend.
xcbias1  IDLE VSS sky130_fd_pr__cap_mim_m3_1 w=30   l=30
xcbias2  IDLE VSS sky130_fd_pr__cap_mim_m3_1 w=30   l=30
xcbias3  IDLE VSS sky130_fd_pr__cap_mim_m3_1 w=30   l=30
xcbias4  IDLE VSS sky130_fd_pr__cap_mim_m3_1 w=30   l=30
xcbias5  IDLE VSS sky130_fd_pr__cap_mim_m3_1 w=30   l=30
xcbias6  IDLE VSS sky130_fd_pr__cap_mim_m3_1 w=30   l=30
xcbias7  IDLE VSS sky130_fd_pr__cap_mim_m3_1 w=30   l=30
xcbias8  IDLE VSS sky130_fd_pr__cap_mim_m3_1 w=30   l=30
xcbias9  IDLE VSS sky130_fd_pr__cap_mim_m3_1 w=30   l=30
xcbias10 IDLE VSS sky130_fd_pr__cap_mim_m3_1 w=30   l=30
xcbias11 IDLE VSS sky130_fd_pr__cap_mim_m3_1 w=30   l=30
xcbias12 IDLE VSS sky130_fd_pr__cap_mim_m3_1 w=30   l=30
xcbias13 IDLE VSS sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

* tail at the code's current and the bias lines, the IF VGA's own cells
* OTAB and PRESET serve the bias loop and PB3 the follower, neither of which
* this stage has.
xdac  VDD VSS CODE2 CODE1 CODE0 TAIL IBD OTAB PDN ifvga_dac
xbias VDD VSS IREF EN NB PB IBD PRESET PDN PB3 ifvga_bias

* wire loads (estimate)
* The IF VGA top cell's estimate with the core's own wiring included
* (core_wiring = 1), since this stage is not drawn.
cw_outp OUTP VSS 60f
cw_outn OUTN VSS 60f
cw_in   IN   VSS 15f
cw_idle IDLE VSS 10f
cw_tail TAIL VSS 15f

.ends rc_pair

* ------------------------------------------------------------------------------
* Supply, reference and code pins
* ------------------------------------------------------------------------------
vsupply vdd    0     {vdd}
iref    vdd    iref  {iref}
vcode2  drive2 0     {vdd}
vcode1  drive1 0     {vdd}
vcode0  drive0 0     {vdd}
rcode2  drive2 code2 1k
rcode1  drive1 code1 1k
rcode0  drive0 code0 1k
venable drive_en 0   {vdd}
renable drive_en en  1k

* ------------------------------------------------------------------------------
* Input from 50 ohm, loads
* ------------------------------------------------------------------------------
vin     source 0     dc {vcm} ac 1
rsource source sense 50
vzin    sense  in    0
cloadp  outp   0     150f
cloadn  outn   0     150f

xdut vdd 0 in outp outn code2 code1 code0 en iref rc_pair

.control
set noaskquit
save v(outp) v(outn) v(in) i(vzin)

* output offset, untrimmed
op
let offset_mv = 1e3 * (v(outp) - v(outn))
echo "offset_mv = $&offset_mv"

* One sweep serves both edges. It starts at the loop bench's 10 kHz and
* ends at the ac bench's 2 GHz on the same 50 points a decade, so every
* measure reads the points that those benches read.
ac dec 50 10k 2G

* gain and both edges
let vdiff = v(outp) - v(outn)
meas ac gain_db find vdb(vdiff) at=50e6
meas ac peak_db max vdb(vdiff) from=1e6 to=1e9
let edge_db = peak_db - 3
meas ac fh_hz when vdb(vdiff)=edge_db fall=last
meas ac fl_hz when vdb(vdiff)=edge_db rise=1
let fh_mhz = fh_hz / 1e6
let fl_mhz = fl_hz / 1e6

* input impedance at 100 MHz
let zin = mag(v(in) / i(vzin))
meas ac zin_ohm find zin at=100e6
let zin_kohm = zin_ohm / 1e3

echo "fh_mhz = $&fh_mhz"
echo "fl_mhz = $&fl_mhz"
echo "zin_kohm = $&zin_kohm"
.endc

.end
