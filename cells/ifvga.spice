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
* Routing that the core is expected to add, until its extraction stands in.
* The loop bench wires the leaves itself and places this cell too.

.subckt ifvga_wiring VSS IN IDLE TAIL OUTP OUTN FOLLOW
cw_outp   OUTP   VSS 60f
cw_outn   OUTN   VSS 60f
cw_follow FOLLOW VSS 40f
cw_in     IN     VSS 15f
cw_idle   IDLE   VSS 10f
cw_tail   TAIL   VSS 15f
.ends ifvga_wiring

* ------------------------------------------------------------------------------
* Top
* ------------------------------------------------------------------------------

.subckt ifvga VDD VSS IN OUTP OUTN CODE2 CODE1 CODE0 IREF
xcore VDD VSS IN IDLE TAIL OUTP OUTN FOLLOW PB NB        ifvga_core
xloop VDD VSS OUTP OUTN IDLE FOLLOW NB                   ifvga_loop
xdac  VDD VSS CODE2 CODE1 CODE0 TAIL IBD                 ifvga_dac
xbias VDD VSS IREF NB PB IBD                             ifvga_bias
xwiring VSS IN IDLE TAIL OUTP OUTN FOLLOW                ifvga_wiring
.ends ifvga
