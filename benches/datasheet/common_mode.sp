IF VGA output common mode over the eight codes
* ==============================================================================
* common_mode.sp : (OUTP + OUTN) / 2 at the operating point, codes 0 to 7
* ==============================================================================

.param vdd=1.8 vcm=0.9 iref=10u code=7
.include ../../cells/ifvga.spice

* ------------------------------------------------------------------------------
* Supply, reference and code pins
* ------------------------------------------------------------------------------
vsupply vdd    0     {vdd}
iref    vdd    iref  {iref}
vcode2  drive2 0     {vdd * floor(code / 4)}
vcode1  drive1 0     {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vcode0  drive0 0     {vdd * (code - 2 * floor(code / 2))}
rcode2  drive2 code2 1k
rcode1  drive1 code1 1k
rcode0  drive0 code0 1k
venable drive_en 0   {vdd}
renable drive_en en  1k

* ------------------------------------------------------------------------------
* Input from 50 ohm, loads
* ------------------------------------------------------------------------------
vin     source 0     dc {vcm}
rsource source in    50
cloadp  outp   0     150f
cloadn  outn   0     150f

xdut vdd 0 in outp outn code2 code1 code0 en iref ifvga

.control
set noaskquit
save v(outp) v(outn)

foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  op
  let common = (v(outp) + v(outn)) / 2
  let offset_mv = 1e3 * (v(outp) - v(outn))
  echo "vocm_code$code = $&common"
  echo "offset_mv_code$code = $&offset_mv"
  destroy all
end
.endc

.end
