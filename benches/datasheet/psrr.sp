IF VGA supply rejection over the eight codes
* ==============================================================================
* psrr.sp : supply to output transfer and rejection, codes 0 to 7
* ==============================================================================

.param vdd=1.8 vcm=0.9 iref=10u code=7
.include ../../cells/ifvga.spice

* ------------------------------------------------------------------------------
* Supply with 1 V of ripple, reference and code pins
* ------------------------------------------------------------------------------
vsupply vdd    0     dc {vdd} ac 1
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
vin     source 0     dc {vcm} ac 0
rsource source in    50
cloadp  outp   0     150f
cloadn  outn   0     150f

xdut vdd 0 in outp outn code2 code1 code0 en iref ifvga

.control
set noaskquit
save v(outp) v(outn)

set at1 = "_1mhz"
set at10 = "_10mhz"
set at50 = "_50mhz"
set at100 = "_100mhz"
set worst = "_worst"

foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  op

  * supply to output, input quiet
  * reset reads the deck again, so both AC sources are set on every pass
  alter vsupply acmag = 1
  alter vin acmag = 0
  ac dec 100 0.5e6 200e6
  let diff = v(outp) - v(outn)
  let common = (v(outp) + v(outn)) / 2
  meas ac ps_diff_1 find vdb(diff) at=1e6
  meas ac ps_diff_10 find vdb(diff) at=10e6
  meas ac ps_diff_50 find vdb(diff) at=50e6
  meas ac ps_diff_100 find vdb(diff) at=100e6
  meas ac ps_diff_max max vdb(diff) from=1e6 to=100e6
  meas ac ps_cm_1 find vdb(common) at=1e6
  meas ac ps_cm_10 find vdb(common) at=10e6
  meas ac ps_cm_50 find vdb(common) at=50e6
  meas ac ps_cm_100 find vdb(common) at=100e6
  meas ac ps_cm_max max vdb(common) from=1e6 to=100e6

  * The sweep has no point exactly on 1 or 100 MHz, so the values
  * interpolated there join the search for the largest.
  if ps_diff_1 > ps_diff_max
    let ps_diff_max = ps_diff_1
  end
  if ps_diff_100 > ps_diff_max
    let ps_diff_max = ps_diff_100
  end
  if ps_cm_1 > ps_cm_max
    let ps_cm_max = ps_cm_1
  end
  if ps_cm_100 > ps_cm_max
    let ps_cm_max = ps_cm_100
  end
  echo "ps_diff_db_code$code$at1 = $&ps_diff_1"
  echo "ps_diff_db_code$code$at10 = $&ps_diff_10"
  echo "ps_diff_db_code$code$at50 = $&ps_diff_50"
  echo "ps_diff_db_code$code$at100 = $&ps_diff_100"
  echo "ps_diff_db_code$code$worst = $&ps_diff_max"
  echo "ps_cm_db_code$code$at1 = $&ps_cm_1"
  echo "ps_cm_db_code$code$at10 = $&ps_cm_10"
  echo "ps_cm_db_code$code$at50 = $&ps_cm_50"
  echo "ps_cm_db_code$code$at100 = $&ps_cm_100"
  echo "ps_cm_db_code$code$worst = $&ps_cm_max"
  set supply1 = "$&ps_diff_1"
  set supply10 = "$&ps_diff_10"
  set supply50 = "$&ps_diff_50"
  set supply100 = "$&ps_diff_100"
  set supplymax = "$&ps_diff_max"

  * signal gain, supply quiet
  alter vsupply acmag = 0
  alter vin acmag = 1
  ac lin 1 50e6 50e6
  let gain = db(v(outp) - v(outn))
  echo "gain_db_code$code = $&gain"

  * rejection, larger is better
  let psrr = gain - $supply1
  echo "psrr_diff_db_code$code$at1 = $&psrr"
  let psrr = gain - $supply10
  echo "psrr_diff_db_code$code$at10 = $&psrr"
  let psrr = gain - $supply50
  echo "psrr_diff_db_code$code$at50 = $&psrr"
  let psrr = gain - $supply100
  echo "psrr_diff_db_code$code$at100 = $&psrr"
  let psrr = gain - $supplymax
  echo "psrr_diff_db_code$code$worst = $&psrr"
  destroy all
end
.endc

.end
