IF VGA current with EN low, code 7 held by its drivers
* ==============================================================================
* powerdown.sp : supply and pin currents after EN falls
* ==============================================================================

.param vdd=1.8 vcm=0.9 iref=10u
.include ../cells/ifvga.spice

* ------------------------------------------------------------------------------
* Supply, reference and pins
* ------------------------------------------------------------------------------
* The reference has its own supply, so the current that the bench forces
* into IREF is left out of the supply current. EN falls at 1 us with a 1 ns
* edge, and the code pins stay driven high.
vsupply vdd    0     {vdd}
vrefsup vref   0     {vdd}
iref    vref   iref  {iref}
venable drive_en 0   pwl(0 {vdd} 1u {vdd} 1.001u 0)
renable drive_en en  1k
vcode2  drive2 0     {vdd}
vcode1  drive1 0     {vdd}
vcode0  drive0 0     {vdd}
rcode2  drive2 code2 1k
rcode1  drive1 code1 1k
rcode0  drive0 code0 1k

* ------------------------------------------------------------------------------
* Input from 50 ohm, loads
* ------------------------------------------------------------------------------
vin     source 0     {vcm}
rsource source in    50
cloadp  outp   0     150f
cloadn  outn   0     150f

xdut vdd 0 in outp outn code2 code1 code0 en iref ifvga

.control
set noaskquit
set wr_singlescale
set wr_vecnames
tran 2n 6u 0 2n
let supply = v(vdd)
let enable = v(en)
wrdata enable.txt supply enable

* means over the last microsecond, each as current into the IP
meas tran isupply avg i(vsupply) from=5u to=6u
meas tran icode2  avg i(vcode2)  from=5u to=6u
meas tran icode1  avg i(vcode1)  from=5u to=6u
meas tran icode0  avg i(vcode0)  from=5u to=6u
meas tran ienable avg i(venable) from=5u to=6u
meas tran iinput  avg i(vin)     from=5u to=6u
meas tran iforced avg i(vrefsup) from=5u to=6u
meas tran viref   avg v(iref)    from=5u to=6u
meas tran voutp   avg v(outp)    from=5u to=6u
meas tran voutn   avg v(outn)    from=5u to=6u
let vdd_ua = -1e6 * isupply
let pins_ua = 1e6 * (abs(icode2) + abs(icode1) + abs(icode0) + abs(ienable) + abs(iinput))
let power_down_ua = abs(vdd_ua) + pins_ua
let iref_forced_ua = -1e6 * iforced
let iref_mv = 1e3 * viref
let outp_mv = 1e3 * voutp
let outn_mv = 1e3 * voutn
print vdd_ua pins_ua power_down_ua iref_forced_ua iref_mv outp_mv outn_mv
.endc

.end
