* ==============================================================================
* ifvga_loop.spice : output-difference OTA and C1 of the bias loop
* ==============================================================================

.subckt ifvga_loop VDD VSS OUTP OUTN IDLE FOLLOW NB

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* About 0.28 uA a side in moderate inversion for a Gm near 3 uS. The
* standard-VT device takes the largest VGS of the kit's 1.8 V NMOS, so the
* tail node stays low when the output common mode rises to 1.35 V at code 0,
* and the IDLE-side device keeps 100 mV beyond saturation at ss_hot. 3.6 um2
* each, as small as the offset allows, because each gate loads an output.
* OUTP drives the mirror-diode side, so IDLE rises when OUTP is above OUTN.
xinp  diode OUTP otatail VSS sky130_fd_pr__nfet_01v8     w=0.6 l=6   ad=0.174 as=0.174 pd=1.78 ps=1.78
xinn  IDLE  OUTN otatail VSS sky130_fd_pr__nfet_01v8     w=0.6 l=6   ad=0.174 as=0.174 pd=1.78 ps=1.78

* ------------------------------------------------------------------------------
* PMOS mirror
* ------------------------------------------------------------------------------
* Low-VT and in strong inversion at 1/5, so the diode sits 0.5 to 0.8 V below
* VDD at every corner. A standard-VT diode took 1.15 V of VSG at ss_cold and left the
* diode-side input device 43 mV at code 0, and a wide low-VT diode sat only
* 0.3 V down at ff_hot, where the unequal drain voltages of the two sides
* left 10 mV of systematic offset. With the diode near IDLE's level the
* systematic offset stays under 3.4 mV at code 7.
xmirp diode diode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=5       ad=0.29  as=0.29  pd=2.58 ps=2.58
xmirn IDLE  diode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=5       ad=0.29  as=0.29  pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Tail
* ------------------------------------------------------------------------------
* W/L of 0.6 copies about 0.55 uA from the NB diodes (10/1 each at 10 uA). The long channel
* keeps the tail current steady while the tail node sits near 0.25 V.
xtail otatail NB    VSS     VSS sky130_fd_pr__nfet_01v8     w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* ------------------------------------------------------------------------------
* C1
* ------------------------------------------------------------------------------
* 1.5 pF, so the loop's unity-gain frequency stays above 100 kHz at code 0,
* where A1 is lowest, and IDLE settles within a few microseconds of a code
* step. Bottom plate on FOLLOW, so its substrate load falls on the
* low-impedance side.
xc1   IDLE FOLLOW sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

* ------------------------------------------------------------------------------
* Wire loads (estimate)
* ------------------------------------------------------------------------------
cw_diode   diode   VSS 2f
cw_otatail otatail VSS 2f
cw_idle    IDLE    VSS 10f

.ends ifvga_loop
