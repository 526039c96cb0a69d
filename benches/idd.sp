IF VGA supply current over the eight codes
* ==============================================================================
* idd.sp : supply current at each code from a transient
* ==============================================================================

.param vdd=1.8 vcm=0.9 iref=10u
.include ../cells/ifvga.spice

* ------------------------------------------------------------------------------
* Supply ramp and reference
* ------------------------------------------------------------------------------
vsupply vdd    0     pwl(0 0 1u {vdd})
iref    vdd    iref  pwl(0 0 1u {iref})

* ------------------------------------------------------------------------------
* Code pins
* ------------------------------------------------------------------------------
* Code n is held from 2 + 2n us to 4 + 2n us, with 1 ns edges.
vcode0  drive0 0     pwl(0 0 4u 0 4.001u {vdd} 6u {vdd} 6.001u 0 8u 0 8.001u {vdd} 10u {vdd} 10.001u 0 12u 0 12.001u {vdd} 14u {vdd} 14.001u 0 16u 0 16.001u {vdd})
vcode1  drive1 0     pwl(0 0 6u 0 6.001u {vdd} 10u {vdd} 10.001u 0 14u 0 14.001u {vdd})
vcode2  drive2 0     pwl(0 0 10u 0 10.001u {vdd})
rcode2  drive2 code2 1k
rcode1  drive1 code1 1k
rcode0  drive0 code0 1k
venable drive_en 0   pwl(0 0 1u {vdd})
renable drive_en en  1k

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
save i(vsupply)
tran 5n 18u 0 5n

* mean over the last microsecond of each code
let idd_max_ma = 0
foreach code 0 1 2 3 4 5 6 7
  let begin = 3e-6 + 2e-6 * $code
  let finish = begin + 1e-6
  meas tran isupply avg i(vsupply) from=$&begin to=$&finish
  let idd_ma = -isupply * 1e3
  echo "idd_ma_code$code = $&idd_ma"
  if idd_ma > idd_max_ma
    let idd_max_ma = idd_ma
  end
end
echo "idd_max_ma = $&idd_max_ma"
.endc

.end
