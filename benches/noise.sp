IF VGA input-referred noise, top code
* ==============================================================================
* noise.sp : input-referred noise density at 50 MHz
* ==============================================================================

.param vdd=1.8 vcm=0.9 iref=10u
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
* Input from 50 ohm, loads
* ------------------------------------------------------------------------------
* The 50 ohm source adds its own 0.9 nV/rtHz to the input-referred figure.
vin     source 0     dc {vcm} ac 1
rsource source in    50
cloadp  outp   0     150f
cloadn  outn   0     150f

xdut vdd 0 in outp outn code2 code1 code0 en iref ifvga

.control
set noaskquit
noise v(outp, outn) vin lin 1 50e6 50e6
setplot noise1
let en_nv = inoise_spectrum * 1e9
echo "en_nv = $&en_nv"
.endc

.end
