IF VGA start-up from a supply ramp with EN tied high and a 50 MHz tone running
* ==============================================================================
* startup.sp : EN and code pins tied to the rails
* ==============================================================================

* A run of 4.05 us holds a 3 us start-up from the end of the ramp and the
* 1 us window that gives the settled levels after it.
.param vdd=1.8 vcm=0.9 iref=10u code=7
.param ramp=10n tstop=4.05u
.csparam tstop={tstop}
.include ../cells/ifvga.spice

* ------------------------------------------------------------------------------
* Supply, reference and pins
* ------------------------------------------------------------------------------
vsupply vdd    0     pwl(0 0 {ramp} {vdd})
vrefsup vref   0     pwl(0 0 {ramp} {vdd})
iref    vref   iref  pwl(0 0 {ramp} {iref})
ecode2  tie2   0     vdd 0 {floor(code / 4)}
ecode1  tie1   0     vdd 0 {floor(code / 2) - 2 * floor(code / 4)}
ecode0  tie0   0     vdd 0 {code - 2 * floor(code / 2)}
rcode2  tie2   code2 1k
rcode1  tie1   code1 1k
rcode0  tie0   code0 1k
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
wrdata startup.txt vin voutp voutn idle supply enable preset isupply
.endc

.end
