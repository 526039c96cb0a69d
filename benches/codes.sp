IF VGA gain law over the eight codes
* ==============================================================================
* codes.sp : gain at 50 MHz and loop margins for codes 0 to 7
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
venable drive_en 0   {vdd}
renable drive_en en  1k

* ------------------------------------------------------------------------------
* Input from 50 ohm, loads
* ------------------------------------------------------------------------------
vin     source 0     dc {vcm} ac 1
rsource source in    50
cloadp  outp   0     150f
cloadn  outn   0     150f

xdut vdd 0 in outp outn code2 code1 code0 en iref ifvga

.control
set noaskquit
save v(outp) v(outn) v(in) v(vdd) v(xdut.idle) v(xdut.xloop.diode) v(xdut.xloop.otatail)

* gain per code, and the bias loop's operating point at each code
set ota_min = 1e3
set idle_max = 0
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset

  op
  let tail = v(xdut.xloop.otatail)
  let margin = v(xdut.xloop.diode) - tail - @m.xdut.xloop.xinp.msky130_fd_pr__nfet_01v8[vdsat]
  let side = v(xdut.idle) - tail - @m.xdut.xloop.xinn.msky130_fd_pr__nfet_01v8[vdsat]
  if side < margin
    let margin = side
  end
  let side = v(vdd) - v(xdut.idle) - abs(@m.xdut.xloop.xmirn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if side < margin
    let margin = side
  end
  let side = tail - @m.xdut.xloop.xtail.msky130_fd_pr__nfet_01v8[vdsat]
  if side < margin
    let margin = side
  end
  let margin = 1e3 * margin
  let idle = 1e3 * abs(v(xdut.idle) - v(in))
  let worst = $ota_min
  if margin < worst
    set ota_min = "$&margin"
  end
  let worst = $idle_max
  if idle > worst
    set idle_max = "$&idle"
  end

  ac lin 1 50e6 50e6
  let gain = db(v(outp) - v(outn))
  echo "gain_code$code = $&gain"
  set gain$code = "$&gain"
  destroy
end

* range, each one-code step, smallest step and spread about the mean step
let range_db = $gain7 - $gain0
let mean_step_db = range_db / 7
let step_min_db = $gain1 - $gain0
let step_spread_db = 0
set previous = "$gain0"
set lower = 0
foreach gain $gain1 $gain2 $gain3 $gain4 $gain5 $gain6 $gain7
  let upper = $lower + 1
  let step = $gain - $previous
  echo "step_code{$lower}_to{$&upper}_db = $&step"
  if step < step_min_db
    let step_min_db = step
  end
  let spread = abs(step - mean_step_db)
  if spread > step_spread_db
    let step_spread_db = spread
  end
  set previous = "$gain"
  set lower = "$&upper"
end
echo "range_db = $&range_db"
echo "mean_step_db = $&mean_step_db"
echo "ota_margin_mv = $ota_min"
echo "idle_offset_mv = $idle_max"
echo "step_min_db = $&step_min_db"
echo "step_spread_db = $&step_spread_db"
.endc

.end
