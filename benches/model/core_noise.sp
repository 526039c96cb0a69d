IF VGA model block run, core noise
* ==============================================================================
* core_noise.sp : short-circuit noise currents of outputs and follower
* ==============================================================================

.param vdd=1.8 vcm=0.9 iref=10u itail7=190u
.include ../../cells/ifvga.spice

* ------------------------------------------------------------------------------
* Supply, reference and tail
* ------------------------------------------------------------------------------
* The tail takes the top code's current from the DAC run, noiseless, since
* the DAC run gives the tail's own noise.
vsupply vdd    0      {vdd}
iref    vdd    iref   {iref}
itail   tail   0      {itail7}
vdactail dactail 0    0.4
venable en     0      {vdd}
xbias   vdd 0 iref en nb pb ibd preset pdn pb3        ifvga_bias
xdac    vdd 0 0 0 0 dactail ibd otab pdn                ifvga_dac

* ------------------------------------------------------------------------------
* Gates and loads, as in the core run
* ------------------------------------------------------------------------------
vin     in     0      dc {vcm} ac 0
vidle   idle   0      dc {vcm} ac 0
cloadp  outp   0      150f
cloadn  outn   0      150f
xwiring 0 in idle tail outp outn follow                 ifvga_wiring
vota    otaout 0      {vcm}
xota    vdd 0 outp outn otaout otaout otab in preset  ifvga_loop
xcore   vdd 0 in idle tail outp outn follow pb nb pb3   ifvga_core

* ------------------------------------------------------------------------------
* Shorts
* ------------------------------------------------------------------------------
* Each node is shorted through 1 F and 1 ohm, open at DC, so a device's
* contribution across the 1 ohm is its short-circuit noise current.
cshortp outp   sensep 1
rsensep sensep 0      1
cshortn outn   sensen 1
rsensen sensen 0      1
cshortf follow sensef 1
rsensef sensef 0      1

.control
set noaskquit
set filetype=ascii

* differential output current
noise v(sensep, sensen) vin dec 5 1e6 1e9 1
* The densities are the plot before the integrated noise.
setplot previous
write noise_outputs.raw
destroy all

* follower current
noise v(sensef) vin dec 5 1e6 1e9 1
setplot previous
write noise_follow.raw
.endc

.end
