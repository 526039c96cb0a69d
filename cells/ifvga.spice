* ==============================================================================
* ifvga.spice : IF VGA top, wires the four leaf blocks
* ==============================================================================

.include ifvga_core.spice
.include ifvga_loop.spice
.include ifvga_dac.spice
.include ifvga_bias.spice

* ------------------------------------------------------------------------------
* Wire loads between the blocks (estimate)
* ------------------------------------------------------------------------------
* Routing between the blocks, which is not drawn: about 150 um of metal 2 from
* each output to the OTA and the pins, and short runs from FOLLOW to C1, from
* TAIL to the DAC and from the loop to the M2 gate. The drawn core's own
* wiring comes from its extraction. core_wiring = 1 adds the estimate that
* stood for that wiring before the core was drawn, for runs of the schematic.
* The loop bench wires the leaves itself and places this cell too.

.param core_wiring = 0

.subckt ifvga_wiring VSS IN IDLE TAIL OUTP OUTN FOLLOW
cw_outp   OUTP   VSS {20f + core_wiring * 40f}
cw_outn   OUTN   VSS {20f + core_wiring * 40f}
cw_follow FOLLOW VSS {10f + core_wiring * 30f}
cw_in     IN     VSS {10f + core_wiring * 5f}
cw_idle   IDLE   VSS 10f
cw_tail   TAIL   VSS {10f + core_wiring * 5f}
.ends ifvga_wiring

* ------------------------------------------------------------------------------
* Top
* ------------------------------------------------------------------------------

.subckt ifvga VDD VSS IN OUTP OUTN CODE2 CODE1 CODE0 EN IREF
xcore VDD VSS IN IDLE TAIL OUTP OUTN FOLLOW PB NB PB3    ifvga_core
xloop VDD VSS OUTP OUTN IDLE FOLLOW OTAB IN PRESET       ifvga_loop
xdac  VDD VSS CODE2 CODE1 CODE0 TAIL IBD OTAB PDN        ifvga_dac
xbias VDD VSS IREF EN NB PB IBD PRESET PDN PB3          ifvga_bias
xwiring VSS IN IDLE TAIL OUTP OUTN FOLLOW                ifvga_wiring
.ends ifvga
