* ==============================================================================
* ifvga_bias.spice : reference mirrors for core, loop and DAC
* ==============================================================================

.subckt ifvga_bias VDD VSS IREF EN NB PB IBD PRESET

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
* Enable (interim)
* ------------------------------------------------------------------------------
xenpull EN   VDD  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenhold EN   VSS  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xenbn   enb  EN   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenbp   enb  EN   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpren   PRESET EN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xprep   PRESET EN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprecap PRESET VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xclampi IREF enb  VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xclampp PB   EN   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampn NB   enb  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampd IBD  enb  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Wire loads (estimate)
* ------------------------------------------------------------------------------
cw_iref IREF VSS 10f
cw_nb   NB   VSS 10f
cw_pb   PB   VSS 20f
cw_ibd  IBD  VSS 10f

.ends ifvga_bias
