IF VGA second harmonic at 200 mV peak differential out, top code
* ==============================================================================
* hd2.sp : 50 MHz tone scaled to 200 mV peak differential out
* ==============================================================================

.param vdd=1.8 vcm=0.9 iref=10u out_peak=0.2
.csparam vcm={vcm}
.csparam out_peak={out_peak}
.include ../cells/ifvga.spice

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
* Tone from 50 ohm, loads
* ------------------------------------------------------------------------------
vin     source 0     dc {vcm} ac 1 sin({vcm} 25m 50e6)
rsource source in    50
cloadp  outp   0     150f
cloadn  outn   0     150f

xdut vdd 0 in outp outn code2 code1 code0 en iref ifvga

.control
set noaskquit
set wr_singlescale
set wr_vecnames

* input amplitude for the wanted output, from the small-signal gain
ac lin 1 50e6 50e6
let gain = mag(v(outp) - v(outn))
let amplitude = out_peak / gain
let in_mv = 1e3 * amplitude
echo "in_mv = $&in_mv"
alter @vin[sin] = [ $&vcm $&amplitude 50e6 ]
destroy all

* The loop's lower edge is near 3 MHz, so 1.5 us leaves the DC levels settled
* for the last 0.5 us.
save v(outp) v(outn) v(xdut.follow) v(xdut.idle)
tran 0.25n 2u 0 0.25n
let voutp = v(outp)
let voutn = v(outn)
let follow = v(xdut.follow)
let idle = v(xdut.idle)
wrdata hd2.txt voutp voutn follow idle
.endc

.end
