IF VGA second harmonic by path, top code
* ==============================================================================
* hd2_paths.sp : pair alone against the follower's drive through C1
* ==============================================================================

.param vdd=1.8 vcm=0.9 iref=10u out_peak=0.2 hold=0
.csparam vcm={vcm}
.csparam out_peak={out_peak}
.include ../../cells/ifvga.spice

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
* Tone from 50 ohm, loads
* ------------------------------------------------------------------------------
vin     source 0     dc {vcm} ac 1 sin({vcm} 25m 50e6)
rsource source in    50
cloadp  outp   0     150f
cloadn  outn   0     150f

* ------------------------------------------------------------------------------
* Leaf blocks, C1's plate apart from the follower
* ------------------------------------------------------------------------------
* With hold = 1 the plate of C1 is held at the follower's DC level by a
* bench source behind 1 ohm, so the pair sees IN alone and the follower still
* runs into its own load. With hold = 0 the 1 ohm joins the two as in the IP.
xcore   vdd 0 in idle tail outp outn follow pb nb pb3  ifvga_core
xloop   vdd 0 outp outn idle plate otab in preset      ifvga_loop
xdac    vdd 0 code2 code1 code0 tail ibd otab pdn      ifvga_dac
xbias   vdd 0 iref en nb pb ibd preset pdn pb3         ifvga_bias
xwiring 0 in idle tail outp outn follow                ifvga_wiring
rjoin   follow plate {1 + 1e12 * hold}
vplate  held   0     dc 0.9
rhold   held   plate {1 + 1e12 * (1 - hold)}

.control
set noaskquit
set wr_singlescale
set wr_vecnames

* plate source at the follower's own level
op
let level = v(follow)
alter vplate dc = $&level
echo "follow_dc = $&level"

* input amplitude for the wanted output, from the small-signal gain
ac lin 1 50e6 50e6
let gain = mag(v(outp) - v(outn))
let amplitude = out_peak / gain
let in_mv = 1e3 * amplitude
echo "in_mv = $&in_mv"
alter @vin[sin] = [ $&vcm $&amplitude 50e6 ]
destroy all

save v(outp) v(outn) v(follow) v(idle) v(in)
tran 0.1n 2u 0 0.1n
let voutp = v(outp)
let voutn = v(outn)
let follow = v(follow)
let idle = v(idle)
let vin = v(in)
wrdata hd2.txt voutp voutn follow idle vin
.endc

.end
