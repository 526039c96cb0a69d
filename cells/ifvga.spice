* ==============================================================================
* ifvga.spice : IF VGA top, wires the four leaf blocks
* ==============================================================================

.include ifvga_core.spice
.include ifvga_loop.spice
.include ifvga_dac.spice
.include ifvga_bias.spice

.subckt ifvga VDD VSS IN OUTP OUTN CODE2 CODE1 CODE0 IREF
xcore VDD VSS IN IDLE TAIL OUTP OUTN FOLLOW PB NB        ifvga_core
xloop VDD VSS OUTP OUTN IDLE FOLLOW NB                   ifvga_loop
xdac  VDD VSS CODE2 CODE1 CODE0 TAIL IBD                 ifvga_dac
xbias VDD VSS IREF NB PB IBD                             ifvga_bias
.ends ifvga
