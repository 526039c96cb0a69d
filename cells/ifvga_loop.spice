* ==============================================================================
* ifvga_loop.spice : output-difference OTA and C1 of the bias loop
* ==============================================================================

.subckt ifvga_loop VDD VSS OUTP OUTN IDLE FOLLOW NB

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* About 0.2 uA a side in moderate inversion for a Gm near 3 uS. W/L of 1/8
* raises VGS, so the tail node sits low enough to keep the diode-side device
* saturated at ss_cold. OUTP drives the mirror-diode side, so IDLE rises when
* OUTP is above OUTN.
xinp  diode OUTP otatail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn  IDLE  OUTN otatail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* PMOS mirror
* ------------------------------------------------------------------------------
* W/L of 2 keeps the diode near weak inversion. At ss_cold a 1/4 diode took
* 1.2 V of VSG and pushed the input device on its side out of saturation.
* 18 um2 each holds the mirror's share of the OTA offset, which the loop
* leaves on the outputs.
xmirp diode diode VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmirn IDLE  diode VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ------------------------------------------------------------------------------
* Tail
* ------------------------------------------------------------------------------
* W/L of 0.4 copies 0.4 uA from the 10/1 NB diode. The long channel keeps the
* tail current steady while the tail node sits near 0.3 V.
xtail otatail NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* C1
* ------------------------------------------------------------------------------
* 3 pF, bottom plate on FOLLOW so its substrate load falls on the low-impedance side
xc1   IDLE FOLLOW sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7

* ------------------------------------------------------------------------------
* Wire loads (estimate)
* ------------------------------------------------------------------------------
cw_diode   diode   VSS 2f
cw_otatail otatail VSS 2f
cw_idle    IDLE    VSS 10f

.ends ifvga_loop
