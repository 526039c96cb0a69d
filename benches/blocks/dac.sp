ifvga_dac testbench
* ==============================================================================
* dac.sp : tail current of every code and IBD's kick on each step
* ==============================================================================

.param vdd=1.8 vtail=0.35
.temp 27
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/ifvga_bias.spice
.include ../../cells/ifvga_dac.spice

.options reltol=1e-4 method=gear

* ------------------------------------------------------------------------------
* Supply, bias and tail
* ------------------------------------------------------------------------------
* The pair's sources are stood in for by a source at the tail level behind
* 300 ohm (1/(gm1 + gm2) at code 7) and 200 fF.
vsupply vdd    0     {vdd}
iref    vdd    iref  10u
venable en     0     {vdd}
xbias   vdd 0 iref en nb pb ibd preset pdn pb3 ifvga_bias
vtail   hold   0     {vtail}
rtail   hold   tail  300
ctail   tail   0     200f

* ------------------------------------------------------------------------------
* Code drive
* ------------------------------------------------------------------------------
* Codes 0 to 7 and back to 0, each held 0.5 us from 1 us, through 1 kohm
* with 1 ns edges. Then 3, and 3 to 4 with the pins 5 ns apart through code 0.
.param t1=1u h=0.5u
vcode0  d0 0 pwl(0 0 {t1} 0 {t1+1n} {vdd} {t1+h} {vdd} {t1+h+1n} 0 {t1+2*h} 0 {t1+2*h+1n} {vdd}
+ {t1+3*h} {vdd} {t1+3*h+1n} 0 {t1+4*h} 0 {t1+4*h+1n} {vdd} {t1+5*h} {vdd} {t1+5*h+1n} 0
+ {t1+6*h} 0 {t1+6*h+1n} {vdd} {t1+7*h} {vdd} {t1+7*h+1n} 0 {t1+8*h} 0 {t1+8*h+1n} {vdd}
+ {t1+9*h} {vdd} {t1+9*h+1n} 0 {t1+10*h} 0 {t1+10*h+1n} {vdd} {t1+11*h} {vdd} {t1+11*h+1n} 0
+ {t1+12*h} 0 {t1+12*h+1n} {vdd} {t1+13*h} {vdd} {t1+13*h+1n} 0 {t1+14*h} 0 {t1+14*h+1n} {vdd}
+ {t1+15*h} {vdd} {t1+15*h+1n} 0)
vcode1  d1 0 pwl(0 0 {t1+h} 0 {t1+h+1n} {vdd} {t1+3*h} {vdd} {t1+3*h+1n} 0 {t1+5*h} 0 {t1+5*h+1n} {vdd}
+ {t1+8*h} {vdd} {t1+8*h+1n} 0 {t1+10*h} 0 {t1+10*h+1n} {vdd} {t1+12*h} {vdd} {t1+12*h+1n} 0
+ {t1+14*h} 0 {t1+14*h+1n} {vdd} {t1+15*h+5n} {vdd} {t1+15*h+6n} 0)
vcode2  d2 0 pwl(0 0 {t1+3*h} 0 {t1+3*h+1n} {vdd} {t1+10*h} {vdd} {t1+10*h+1n} 0
+ {t1+15*h+10n} 0 {t1+15*h+11n} {vdd})
rcode0  d0 code0 1k
rcode1  d1 code1 1k
rcode2  d2 code2 1k

xdac    vdd 0 code2 code1 code0 tail ibd otab pdn ifvga_dac

.control
set noaskquit
save v(ibd) i(vtail) i(vsupply)
tran 0.5n 9.5u 0 1n
let itail = -i(vtail)

* settled tail current of each hold, and IBD's largest move in each step
compose codes values 0 1 2 3 4 5 6 7 6 5 4 3 2 1 0 3 4
let step = 0
while step lt 17
  let finish = 1u + step * 0.5u
  let begin = finish - 0.1u
  meas tran level avg itail from=$&begin to=$&finish
  meas tran rest avg v(ibd) from=$&begin to=$&finish
  let code = codes[step]
  let value = level * 1e6
  echo "itail_hold{$&step}_code{$&code}_ua = $&value"
  if step lt 16
    meas tran high max v(ibd) from=$&finish to=$&finish+0.5u
    meas tran low min v(ibd) from=$&finish to=$&finish+0.5u
    let move = 1e3 * (high - rest)
    if rest - low > high - rest
      let move = 1e3 * (rest - low)
    end
    echo "ibd_move_step{$&step}_mv = $&move"
  end
  let step = step + 1
end
.endc

.end
