IF VGA code step with a 50 MHz tone running
* ==============================================================================
* steps.sp : one code step, loop settling and output excursion
* ==============================================================================

.param vdd=1.8 vcm=0.9 iref=10u
.param code_from=0 code_to=7 tstep=1u tstop=13u
.csparam code_to={code_to}
.csparam tstop={tstop}
.include ../cells/ifvga.spice

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
vsupply vdd    0     {vdd}
iref    vdd    iref  {iref}

* ------------------------------------------------------------------------------
* Code pins
* ------------------------------------------------------------------------------
* The run starts from the operating point of code_from and steps to code_to at
* tstep with 1 ns edges. With skew above 0 the pins change skew apart, CODE0
* first for order 1 and CODE2 first for order -1.
.param skew=0 order=1
.param from2={floor(code_from / 4)} from1={floor(code_from / 2) - 2 * floor(code_from / 4)}
.param from0={code_from - 2 * floor(code_from / 2)}
.param to2={floor(code_to / 4)} to1={floor(code_to / 2) - 2 * floor(code_to / 4)}
.param to0={code_to - 2 * floor(code_to / 2)}
.param edge0={tstep + skew * (1 - order)} edge1={tstep + skew} edge2={tstep + skew * (1 + order)}
vcode2  drive2 0     pwl(0 {vdd * from2} {edge2} {vdd * from2} {edge2 + 1n} {vdd * to2})
vcode1  drive1 0     pwl(0 {vdd * from1} {edge1} {vdd * from1} {edge1 + 1n} {vdd * to1})
vcode0  drive0 0     pwl(0 {vdd * from0} {edge0} {vdd * from0} {edge0 + 1n} {vdd * to0})
rcode2  drive2 code2 1k
rcode1  drive1 code1 1k
rcode0  drive0 code0 1k
venable drive_en 0   {vdd}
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

* ------------------------------------------------------------------------------
* Step
* ------------------------------------------------------------------------------
save v(in) v(outp) v(outn) v(xdut.idle) v(xdut.follow) v(xdut.tail) v(xdut.nb) v(xdut.pb) v(xdut.ibd)
tran 0.5n $&tstop 0 0.5n
let vin = v(in)
let voutp = v(outp)
let voutn = v(outn)
let idle = v(xdut.idle)
let follow = v(xdut.follow)
let tail = v(xdut.tail)
let nb = v(xdut.nb)
let pb = v(xdut.pb)
let ibd = v(xdut.ibd)
wrdata steps.txt vin voutp voutn idle follow tail nb pb ibd

* ------------------------------------------------------------------------------
* Operating point of the final code
* ------------------------------------------------------------------------------
alterparam code_from = $&code_to
reset
op
let dc_voutp = v(outp)
let dc_voutn = v(outn)
let dc_idle = v(xdut.idle)
let dc_follow = v(xdut.follow)
let dc_tail = v(xdut.tail)
let dc_nb = v(xdut.nb)
let dc_pb = v(xdut.pb)
let dc_ibd = v(xdut.ibd)
print dc_voutp dc_voutn dc_idle dc_follow dc_tail dc_nb dc_pb dc_ibd
.endc

.end
