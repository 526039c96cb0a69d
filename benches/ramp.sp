IF VGA start-up from a supply ramp with a 50 MHz tone running
* ==============================================================================
* ramp.sp : supply ramp at code 7, loop start-up and tone gain
* ==============================================================================

.param vdd=1.8 vcm=0.9 iref=10u ramp=10n settle=12u start=0
.param tstop={ramp + settle} tsave={max(ramp - 2u, 0)}
.csparam tstop={tstop}
.csparam tsave={tsave}
.include ../cells/ifvga.spice

* ------------------------------------------------------------------------------
* Supply ramp and reference
* ------------------------------------------------------------------------------
* The reference and the code pins come up with the supply, as from logic and
* a reference on the same rail. Setting start to 1 holds both at their final
* values, for the operating point that the run must end at.
vsupply vdd    0     pwl(0 {start * vdd} {ramp} {vdd})
iref    vdd    iref  pwl(0 {start * iref} {ramp} {iref})
rcode2  vdd    code2 1k
rcode1  vdd    code1 1k
rcode0  vdd    code0 1k
renable vdd    en    1k

* ------------------------------------------------------------------------------
* 5 mV tone from 50 ohm, loads
* ------------------------------------------------------------------------------
vin     source 0     sin({vcm} 5m 50e6)
rsource source in    50
cloadp  outp   0     150f
cloadn  outn   0     150f

xdut vdd 0 in outp outn code2 code1 code0 en iref ifvga

.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(in) v(outp) v(outn) v(xdut.idle) v(xdut.follow) v(xdut.tail) v(xdut.nb) v(xdut.pb) v(xdut.ibd)
tran 0.5n $&tstop $&tsave 0.5n
let vin = v(in)
let voutp = v(outp)
let voutn = v(outn)
let idle = v(xdut.idle)
let follow = v(xdut.follow)
let tail = v(xdut.tail)
let nb = v(xdut.nb)
let pb = v(xdut.pb)
let ibd = v(xdut.ibd)
wrdata ramp.txt vin voutp voutn idle follow tail nb pb ibd

* ------------------------------------------------------------------------------
* Operating point with the supply up
* ------------------------------------------------------------------------------
alterparam start = 1
reset
op
let dc_voutp = v(outp)
let dc_voutn = v(outn)
let dc_idle = v(xdut.idle)
let dc_follow = v(xdut.follow)
let dc_tail = v(xdut.tail)
let dc_nb = v(xdut.nb)
let dc_pb = v(xdut.pb)
let dc_ibd = v(xdut.ibd)
print dc_voutp dc_voutn dc_idle dc_follow dc_tail dc_nb dc_pb dc_ibd
.endc

.end
