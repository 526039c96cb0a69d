IF VGA gain law over the eight codes
* ==============================================================================
* codes.sp : gain at 50 MHz for codes 0 to 7
* ==============================================================================

.param vdd=1.8 vcm=0.9 iref=10u code=7
.include ../cells/ifvga.spice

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

* ------------------------------------------------------------------------------
* Input from 50 ohm, loads
* ------------------------------------------------------------------------------
vin     source 0     dc {vcm} ac 1
rsource source in    50
cloadp  outp   0     150f
cloadn  outn   0     150f

xdut vdd 0 in outp outn code2 code1 code0 iref ifvga

.control
set noaskquit
save v(outp) v(outn)

* gain per code
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  ac lin 1 50e6 50e6
  let gain = db(v(outp) - v(outn))
  echo "gain_code$code = $&gain"
  set gain$code = "$&gain"
  destroy
end

* range and smallest step
let range_db = $gain7 - $gain0
let step_min_db = $gain1 - $gain0
let step = $gain2 - $gain1
if step < step_min_db
  let step_min_db = step
end
let step = $gain3 - $gain2
if step < step_min_db
  let step_min_db = step
end
let step = $gain4 - $gain3
if step < step_min_db
  let step_min_db = step
end
let step = $gain5 - $gain4
if step < step_min_db
  let step_min_db = step
end
let step = $gain6 - $gain5
if step < step_min_db
  let step_min_db = step
end
let step = $gain7 - $gain6
if step < step_min_db
  let step_min_db = step
end
echo "range_db = $&range_db"
echo "step_min_db = $&step_min_db"
.endc

.end
