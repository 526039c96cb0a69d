IF VGA code pins and EN released from high by a tri-stated driver
* ==============================================================================
* pins.sp : pull-down of each pin after its driver lets go
* ==============================================================================

.param vdd=1.8 vcm=0.9 iref=10u ramp=10n
.param t_low=2u t_high=12u t_en=20u window=6u tstop=26u
.csparam tstop={tstop}
.include ../cells/ifvga.spice

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
vsupply vdd    0     pwl(0 0 {ramp} {vdd})
iref    vdd    iref  pwl(0 0 {ramp} {iref})

* ------------------------------------------------------------------------------
* Tri-stated drivers
* ------------------------------------------------------------------------------
* Each driver is a source behind a switch of 1 kohm that opens when its
* output enable falls. The code pins are driven high and released at t_low
* with EN driven low, driven high again after the window, released again at
* t_high with EN driven high, and driven high again after the window. EN is
* then released from high at t_en. The switches stand for logic outside the
* IP.
.model driver sw vt=0.5 vh=0.1 ron=1k roff=1e14
voecode oe_code 0    pwl(0 1 {t_low} 1 {t_low + 1n} 0 {t_low + window} 0 {t_low + window + 1n} 1
+                    {t_high} 1 {t_high + 1n} 0 {t_high + window} 0 {t_high + window + 1n} 1)
voeen   oe_en   0    pwl(0 1 {t_en} 1 {t_en + 1n} 0)
venable drive_en 0   pwl(0 0 {t_low + window} 0 {t_low + window + 1n} {vdd})
scode2  vdd    code2 oe_code 0 driver
scode1  vdd    code1 oe_code 0 driver
scode0  vdd    code0 oe_code 0 driver
senable drive_en en  oe_en   0 driver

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
save v(vdd) v(code2) v(code1) v(code0) v(en) v(oe_code) v(oe_en)
tran 1n $&tstop 0 5n uic
let supply = v(vdd)
let code2 = v(code2)
let code1 = v(code1)
let code0 = v(code0)
let enable = v(en)
let oe_code = v(oe_code)
let oe_en = v(oe_en)
wrdata pins.txt supply code2 code1 code0 enable oe_code oe_en
.endc

.end
