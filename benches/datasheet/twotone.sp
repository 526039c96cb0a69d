IF VGA two-tone intermodulation at 50 and 51 MHz, top code
* ==============================================================================
* twotone.sp : two tones, each 100 mV peak differential out
* ==============================================================================

.param vdd=1.8 vcm=0.9 iref=10u tone_peak=0.1
.csparam vcm={vcm}
.csparam tone_peak={tone_peak}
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
* Two tones from 50 ohm, loads
* ------------------------------------------------------------------------------
vtone1  stack  0     dc {vcm} ac 1 sin({vcm} 10m 50e6)
vtone2  source stack dc 0     ac 0 sin(0 10m 51e6)
rsource source in    50
cloadp  outp   0     150f
cloadn  outn   0     150f

xdut vdd 0 in outp outn code2 code1 code0 en iref ifvga

.control
set noaskquit
set wr_singlescale
set wr_vecnames

* both tones at the input level of the wanted output, from the gain at 50 MHz
ac lin 1 50e6 50e6
let gain = mag(v(outp) - v(outn))
let amplitude = tone_peak / gain
let in_mv = 1e3 * amplitude
echo "in_mv = $&in_mv"
alter @vtone1[sin] = [ $&vcm $&amplitude 50e6 ]
alter @vtone2[sin] = [ 0 $&amplitude 51e6 ]
destroy all

* The transient starts from the operating point. As in hd2.sp, 1.5 us leaves
* the loop settled, and one whole period of the 1 MHz beat follows.
save v(outp) v(outn)
tran 0.1n 2.5u 0 0.1n
let voutp = v(outp)
let voutn = v(outn)
wrdata twotone.txt voutp voutn
.endc

.end
