IF VGA bias loop, closed-loop lower edge and loop gain
* ==============================================================================
* loop.sp : lower -3 dB frequency and bias-loop phase margin
* ==============================================================================

.param vdd=1.8 vcm=0.9 iref=10u
.include ../cells/ifvga.spice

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

* ------------------------------------------------------------------------------
* Input from 50 ohm, loads
* ------------------------------------------------------------------------------
vin     source 0     dc {vcm} ac 1
rsource source in    50
cloadp  outp   0     150f
cloadn  outn   0     150f

* ------------------------------------------------------------------------------
* Leaf blocks with the loop opened at IDLE
* ------------------------------------------------------------------------------
* The probe sits between the OTA output and the M2 gate. C1 stays on the OTA
* side, so the source side is far lower in impedance than the gate it drives.
xcore   vdd 0 in idle_core tail outp outn follow pb nb  ifvga_core
xloop   vdd 0 outp outn idle_loop follow nb             ifvga_loop
xdac    vdd 0 code2 code1 code0 tail ibd                ifvga_dac
xbias   vdd 0 iref nb pb ibd                            ifvga_bias
vprobe  idle_core idle_loop dc 0 ac 0

.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(idle_core) v(idle_loop)

* closed-loop response
ac dec 50 10k 1G
let vdiff = v(outp) - v(outn)
meas ac peak_db max vdb(vdiff) from=1e6 to=1e9
let edge_db = peak_db - 3
meas ac fl_hz when vdb(vdiff)=edge_db rise=1
let fl_mhz = fl_hz / 1e6
echo "fl_mhz = $&fl_mhz"

* loop gain through the probe
alter vin acmag = 0
alter vprobe acmag = 1
ac dec 50 0.1 1G
let loopgain = -v(idle_loop) / v(idle_core)
let tre = real(loopgain)
let tim = imag(loopgain)
wrdata loop_gain.txt tre tim
.endc

.end
