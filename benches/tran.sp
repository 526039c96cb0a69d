IF VGA power-up and 50 MHz tone, top code
* ==============================================================================
* tran.sp : start-up from a supply ramp, then tone gain
* ==============================================================================

.param vdd=1.8 vcm=0.9 iref=10u
.include ../cells/ifvga.spice

* ------------------------------------------------------------------------------
* Supply ramp and late reference
* ------------------------------------------------------------------------------
* The reference comes on 1 us after the supply is up, so the loop starts from
* an unbiased circuit.
vsupply vdd    0     pwl(0 0 1u {vdd})
iref    vdd    iref  pwl(0 0 2u 0 2.01u {iref})

* ------------------------------------------------------------------------------
* Code pins
* ------------------------------------------------------------------------------
* top code, set with 1 ns edges once the supply is up
vcode2  drive2 0     pwl(0 0 1u 0 1.001u {vdd})
vcode1  drive1 0     pwl(0 0 1u 0 1.001u {vdd})
vcode0  drive0 0     pwl(0 0 1u 0 1.001u {vdd})
rcode2  drive2 code2 1k
rcode1  drive1 code1 1k
rcode0  drive0 code0 1k
venable drive_en 0   pwl(0 0 1u 0 1.001u {vdd})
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
save v(in) v(outp) v(outn) v(xdut.idle) v(vdd) v(en)
tran 0.5n 6.5u 0 0.5n
let vin = v(in)
let voutp = v(outp)
let voutn = v(outn)
let idle = v(xdut.idle)
let supply = v(vdd)
let enable = v(en)
wrdata tone.txt vin voutp voutn idle supply enable
.endc

.end
