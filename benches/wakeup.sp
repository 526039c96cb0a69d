IF VGA wake-up from EN with a 50 MHz tone running
* ==============================================================================
* wakeup.sp : EN rising after the supply is up
* ==============================================================================

.param vdd=1.8 vcm=0.9 iref=10u code=7
.include ../cells/ifvga.spice

* ------------------------------------------------------------------------------
* Supply, reference and code pins
* ------------------------------------------------------------------------------
* The IP starts off, from the operating point with EN low, and EN rises at
* 1 us with a 1 ns edge.
vsupply vdd    0     {vdd}
iref    vdd    iref  {iref}
venable drive_en 0   pwl(0 0 1u 0 1.001u {vdd})
renable drive_en en  1k
vcode2  drive2 0     {vdd * floor(code / 4)}
vcode1  drive1 0     {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vcode0  drive0 0     {vdd * (code - 2 * floor(code / 2))}
rcode2  drive2 code2 1k
rcode1  drive1 code1 1k
rcode0  drive0 code0 1k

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
save v(in) v(outp) v(outn) v(xdut.idle)
tran 0.5n 5.5u 0 0.5n
let vin = v(in)
let voutp = v(outp)
let voutn = v(outn)
let idle = v(xdut.idle)
wrdata wake vin voutp voutn idle
.endc

.end
