IF VGA floating code pins through a supply ramp
* ==============================================================================
* floating.sp : open code pins while the supply comes up
* ==============================================================================

.param vdd=1.8 vcm=0.9 iref=10u ramp=1u tstop=5u tmax={max(ramp / 100, 0.1n)}
.csparam tstop={tstop}
.csparam tmax={tmax}
.include ../cells/ifvga.spice

* ------------------------------------------------------------------------------
* Supply ramp and reference
* ------------------------------------------------------------------------------
vsupply vdd    0     pwl(0 0 {ramp} {vdd})
iref    vdd    iref  pwl(0 0 {ramp} {iref})
* EN comes up with the supply through 1 kohm.
renable vdd    en    1k

* ------------------------------------------------------------------------------
* Input from 50 ohm, loads
* ------------------------------------------------------------------------------
* The code pins connect to nothing outside the IP.
vin     source 0     {vcm}
rsource source in    50
cloadp  outp   0     150f
cloadn  outn   0     150f

xdut vdd 0 in outp outn code2 code1 code0 en iref ifvga

.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(vdd) v(code2) v(code1) v(code0) v(xdut.tail)
tran 0.1n $&tstop 0 $&tmax
let vdd = v(vdd)
let code2 = v(code2)
let code1 = v(code1)
let code0 = v(code0)
let tail = v(xdut.tail)
wrdata floating.txt vdd code2 code1 code0 tail
.endc

.end
