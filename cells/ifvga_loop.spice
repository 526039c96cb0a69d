* ==============================================================================
* ifvga_loop.spice : output-difference OTA and C1 of the bias loop
* ==============================================================================

.subckt ifvga_loop VDD VSS OUTP OUTN IDLE FOLLOW OTAB IN PRESET

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* Weak to moderate inversion, so Gm follows the tail current as the DAC
* steps it: about 3.7 uS at 0.3 uA (code 7) and 27 uS at 2.7 uA (code 0) at
* tt. The standard-VT device takes the largest VGS of the kit's 1.8 V NMOS,
* so the tail node stays low when the output common mode rises at code 0.
* 4 um2 each for about 3 mV of offset, and no more, because each gate loads
* an output. OUTP drives the mirror-diode side, so IDLE rises when OUTP is
* above OUTN.
xinp  diode OUTP otatail VSS sky130_fd_pr__nfet_01v8     w=4   l=1   ad=1.16  as=1.16  pd=8.58 ps=8.58
xinn  IDLE  OUTN otatail VSS sky130_fd_pr__nfet_01v8     w=4   l=1   ad=1.16  as=1.16  pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* PMOS mirror
* ------------------------------------------------------------------------------
* Low-VT at W/L of 2/3, so the diode still sits near IDLE's level at the
* 2.7 uA of code 0 and leaves the diode-side input device above 100 mV of
* margin at ss_cold. A standard-VT diode took 1.15 V of VSG at ss_cold and
* starved that device, and a diode far above IDLE gives systematic offset
* through the unequal drain voltages of the two sides.
xmirp diode diode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2   l=3       ad=0.58  as=0.58  pd=4.58 ps=4.58
xmirn IDLE  diode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2   l=3       ad=0.58  as=0.58  pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Tail
* ------------------------------------------------------------------------------
* Exact copy of the OTAB diode in the DAC, which steps its current with the
* code so that the loop's unity-gain frequency stays near code 7's at every
* code. 4 um long for output resistance at a tail node near 0.4 V.
xtail otatail OTAB  VSS     VSS sky130_fd_pr__nfet_01v8     w=1   l=4   ad=0.29  as=0.29  pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* C1
* ------------------------------------------------------------------------------
* 1.5 pF, so the loop's unity-gain frequency stays above 100 kHz at code 0,
* where A1 is lowest, and IDLE settles within a few microseconds of a code
* step. Bottom plate on FOLLOW, so its substrate load falls on the
* low-impedance side.
xc1   IDLE FOLLOW sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

* ------------------------------------------------------------------------------
* Preset switch
* ------------------------------------------------------------------------------
* Holds IDLE at IN while PRESET is high, so the pair wakes balanced and the
* loop only has to take up its own offset. Low-VT devices, because at 1.62 V
* and VCM 0.8 V a standard-VT gate barely conducts. The NMOS carries most of
* the conductance (1.7 kohm at ss_cold, 250 ohm at ff_hot); the PMOS is kept
* small for VCM 1.0 V at low supply. Both fold around a shared drain on IDLE,
* which holds the switch to 4.6 fF on IDLE.
xpresetn IDLE PRESET  IN  VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpresetp IDLE presetb IN  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* inverter for the PMOS gate, minimum size
xinvn    presetb PRESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp    presetb PRESET VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* FOLLOW's load while PRESET is high
* ------------------------------------------------------------------------------
* On waking, M9 carries IB3 into C2 in triode and holds FOLLOW near its
* source, and once C2 is charged FOLLOW rises by about 0.85 V as fast as the
* excess current grows, 13 V/us into C1 alone at ss_cold, which the preset
* switch's resistance turned into a 44 mV kick on IDLE. The excess grows at a
* fixed rate, so the slope falls only as the square root of FOLLOW's load:
* 8.3 pF more brings it to about 5 V/us and the kick under 20 mV. Four
* 32 x 32 um MIM units, top plate on the switch. The switch is low-VT and
* 4 um wide, because with 1 um the kick was 19.6 mV against 16.9 mV at
* ss_cold (an ideal 8 pF load, wakeup bench); FOLLOW ends near 1 V, where a
* narrow switch barely conducts. Its two fingers share the drain on FOLLOW,
* to keep the junction there small while it is open.
xcslowsw  FOLLOW PRESET cslow VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xcslowa   cslow  VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcslowb   cslow  VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcslowc   cslow  VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcslowd   cslow  VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* the load held at VSS while PRESET is low, so it has a DC level in operation;
* the inverter's delay opens the FOLLOW switch before this one closes.
* Minimum size.
xcslowrst cslow  presetb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Wire loads (estimate)
* ------------------------------------------------------------------------------
cw_diode   diode   VSS 2f
cw_otatail otatail VSS 2f
cw_idle    IDLE    VSS 10f
cw_preset  presetb VSS 1f
cw_cslow   cslow   VSS 2f

.ends ifvga_loop
