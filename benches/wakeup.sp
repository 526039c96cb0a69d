IF VGA wake-up from EN after a supply ramp, with a 50 MHz tone running
* ==============================================================================
* wakeup.sp : EN rising once the IP has settled off
* ==============================================================================

.param vdd=1.8 vcm=0.9 iref=10u code=7
.param ramp=10n en_rise=2u tstop=6.5u
.csparam tstop={tstop}
.include ../cells/ifvga.spice

* ------------------------------------------------------------------------------
* Supply, reference and code pins
* ------------------------------------------------------------------------------
* The run starts from zero volts, because the operating point with EN low is
* not the state that a power-up leaves. The reference and the code pins come
* up with the supply. The reference has its own source, so the supply current
* before EN rises holds no forced reference current.
vsupply vdd    0     pwl(0 0 {ramp} {vdd})
vrefsup vref   0     pwl(0 0 {ramp} {vdd})
iref    vref   iref  pwl(0 0 {ramp} {iref})
ecode2  drive2 0     vdd 0 {floor(code / 4)}
ecode1  drive1 0     vdd 0 {floor(code / 2) - 2 * floor(code / 4)}
ecode0  drive0 0     vdd 0 {code - 2 * floor(code / 2)}
rcode2  drive2 code2 1k
rcode1  drive1 code1 1k
rcode0  drive0 code0 1k

* ------------------------------------------------------------------------------
* EN
* ------------------------------------------------------------------------------
venable drive_en 0   pwl(0 0 {en_rise} 0 {en_rise + 1n} {vdd})
renable drive_en en  1k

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
save v(in) v(outp) v(outn) v(xdut.idle) v(vdd) v(en) v(xdut.preset) i(vsupply)
tran 0.5n $&tstop 0 0.5n uic
let vin = v(in)
let voutp = v(outp)
let voutn = v(outn)
let idle = v(xdut.idle)
let supply = v(vdd)
let enable = v(en)
let preset = v(xdut.preset)
let isupply = -i(vsupply)
wrdata wake.txt vin voutp voutn idle supply enable preset isupply
.endc

.end
