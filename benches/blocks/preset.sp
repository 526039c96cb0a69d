IF VGA preset hold after a 10 ns supply ramp, EN tied high
* ==============================================================================
* preset.sp : IDLE against IN and FOLLOW's slope while PRESET is high
* ==============================================================================

.param vdd=1.8 vcm=0.9 iref=10u ramp=10n tstop=4u
.csparam tstop={tstop}
.include ../../cells/ifvga.spice

* ------------------------------------------------------------------------------
* Supply ramp, reference and pins
* ------------------------------------------------------------------------------
* The reference, EN and the code pins come up with the supply, as from logic
* and a reference on the same rail. Code 7.
vsupply vdd    0     pwl(0 0 {ramp} {vdd})
iref    vdd    iref  pwl(0 0 {ramp} {iref})
renable vdd    en    1k
rcode2  vdd    code2 1k
rcode1  vdd    code1 1k
rcode0  vdd    code0 1k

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
save v(vdd) v(en) v(in) v(xdut.idle) v(xdut.follow) v(xdut.preset) i(vsupply)
tran 1n $&tstop 0 2n

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
meas tran vdd_5n_v    find v(vdd) at=5n
meas tran vdd_20n_v   find v(vdd) at=20n
meas tran en_20n_v    find v(en)  at=20n
meas tran in_20n_v    find v(in)  at=20n

* ------------------------------------------------------------------------------
* Hold while PRESET is high
* ------------------------------------------------------------------------------
* From 20 ns, once the supply is up, to 10 ns before PRESET falls through
* half the supply
meas tran release     when v(xdut.preset)=0.5*v(vdd) fall=1 td=20n
let release_us = release * 1e6
echo "release_us = $&release_us"
let hold_end = release - 10n
let offset = abs(v(xdut.idle) - v(in))
meas tran idle_offset max offset from=20n to=$&hold_end
let idle_offset_mv = idle_offset * 1e3
echo "idle_offset_mv = $&idle_offset_mv"
let slope = deriv(v(xdut.follow))
meas tran follow_slope max slope from=20n to=$&hold_end
let follow_slope_v_us = follow_slope * 1e-6
echo "follow_slope_v_us = $&follow_slope_v_us"

* ------------------------------------------------------------------------------
* FOLLOW at the release against its final level
* ------------------------------------------------------------------------------
meas tran follow_release find v(xdut.follow) at=$&release
let settle_end = tstop - 0.1u
meas tran follow_final   find v(xdut.follow) at=$&settle_end
let follow_left_mv = (follow_final - follow_release) * 1e3
echo "follow_left_mv = $&follow_left_mv"
meas tran idle_final     find v(xdut.idle)   at=$&settle_end
meas tran in_final       find v(in)          at=$&settle_end
let idle_final_mv = (idle_final - in_final) * 1e3
echo "idle_final_mv = $&idle_final_mv"
meas tran isupply avg i(vsupply) from=$&settle_end to=$&tstop
let idd_ma = -isupply * 1e3
echo "idd_ma = $&idd_ma"
.endc

.end
