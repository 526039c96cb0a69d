IF VGA output compression, top code
* ==============================================================================
* p1db.sp : 50 MHz amplitude steps for output 1 dB compression
* ==============================================================================

.param vdd=1.8 vcm=0.9 iref=10u
.include ../cells/ifvga.spice

* ------------------------------------------------------------------------------
* Supply, reference and code pins
* ------------------------------------------------------------------------------
vsupply vdd   0     {vdd}
iref    vdd   iref  {iref}
vcode2  drive2 0    {vdd}
vcode1  drive1 0    {vdd}
vcode0  drive0 0    {vdd}
rcode2  drive2 code2 1k
rcode1  drive1 code1 1k
rcode0  drive0 code0 1k
venable drive_en 0   {vdd}
renable drive_en en  1k

* ------------------------------------------------------------------------------
* Stepped tone from 50 ohm, loads
* ------------------------------------------------------------------------------
* Ten 1 us steps of 5, 20, 40, 60, 70, 80, 90, 100, 110 and 120 mV peak. Each
* source adds one increment from its step on. Every delay is a whole number of
* periods, so the increments stay in phase and the amplitude changes at a zero
* crossing.
vstep1  stack1  0       sin({vcm} 5m  50meg 0)
vstep2  stack2  stack1  sin(0     15m 50meg 1u)
vstep3  stack3  stack2  sin(0     20m 50meg 2u)
vstep4  stack4  stack3  sin(0     20m 50meg 3u)
vstep5  stack5  stack4  sin(0     10m 50meg 4u)
vstep6  stack6  stack5  sin(0     10m 50meg 5u)
vstep7  stack7  stack6  sin(0     10m 50meg 6u)
vstep8  stack8  stack7  sin(0     10m 50meg 7u)
vstep9  stack9  stack8  sin(0     10m 50meg 8u)
vstep10 source  stack9  sin(0     10m 50meg 9u)
rsource source  in      50
cloadp  outp    0       150f
cloadn  outn    0       150f

xdut vdd 0 in outp outn code2 code1 code0 en iref ifvga

.control
set noaskquit
save v(in) v(outp) v(outn)
tran 0.1n 10u 0 0.25n

* table for the compression measurement
let vin = v(in)
let voutp = v(outp)
let voutn = v(outn)
set wr_singlescale
set wr_vecnames
wrdata p1db.txt vin voutp voutn
.endc

.end
