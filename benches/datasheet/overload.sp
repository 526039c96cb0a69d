IF VGA recovery from a 600 mV input burst, top code
* ==============================================================================
* overload.sp : 50 MHz tone with a 1 us overload burst
* ==============================================================================

.param vdd=1.8 vcm=0.9 iref=10u
.param tstop=8u
.csparam tstop={tstop}
.include ../../cells/ifvga.spice

* ------------------------------------------------------------------------------
* Supply, reference and code pins
* ------------------------------------------------------------------------------
vsupply vdd    0     {vdd}
iref    vdd    iref  {iref}
vcode2  drive2 0     {vdd}
vcode1  drive1 0     {vdd}
vcode0  drive0 0     {vdd}
rcode2  drive2 code2 1k
rcode1  drive1 code1 1k
rcode0  drive0 code0 1k
venable drive_en 0   {vdd}
renable drive_en en  1k

* ------------------------------------------------------------------------------
* Tone with a burst from 50 ohm, loads
* ------------------------------------------------------------------------------
* A 5 mV tone, raised to 600 mV peak from 2 to 3 us. The burst is one source
* that adds 595 mV at 2 us and one that takes it off again at 3 us. Both
* delays are whole periods, so the amplitude changes at a zero crossing.
vtone   stack1 0      sin({vcm} 5m    50meg 0)
vburst  stack2 stack1 sin(0     595m  50meg 2u)
vend    source stack2 sin(0     -595m 50meg 3u)
rsource source in     50
cloadp  outp   0      150f
cloadn  outn   0      150f

xdut vdd 0 in outp outn code2 code1 code0 en iref ifvga

.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(in) v(outp) v(outn) v(xdut.idle)
tran 0.25n $&tstop 0 0.25n

* table for the recovery measurement
let vin = v(in)
let voutp = v(outp)
let voutn = v(outn)
let idle = v(xdut.idle)
wrdata overload.txt vin voutp voutn idle
.endc

.end
