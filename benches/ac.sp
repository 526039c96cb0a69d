IF VGA small-signal response, top code
* ==============================================================================
* ac.sp : gain, upper edge, imbalance and input impedance
* ==============================================================================

.param vdd=1.8 vcm=0.9 iref=10u
.include ../cells/ifvga.spice

* ------------------------------------------------------------------------------
* Supply, reference and code pins
* ------------------------------------------------------------------------------
vsupply vdd   0     {vdd}
iref    vdd   iref  {iref}
vcode2  drive2 0    {vdd}
vcode1  drive1 0    {vdd}
vcode0  drive0 0    {vdd}
rcode2  drive2 code2 1k
rcode1  drive1 code1 1k
rcode0  drive0 code0 1k
venable drive_en 0   {vdd}
renable drive_en en  1k

* ------------------------------------------------------------------------------
* Input from 50 ohm, loads
* ------------------------------------------------------------------------------
vin     source 0     dc {vcm} ac 1
rsource source sense 50
vzin    sense  in    0
cloadp  outp   0     150f
cloadn  outn   0     150f

xdut vdd 0 in outp outn code2 code1 code0 en iref ifvga

.control
set noaskquit
save v(outp) v(outn) v(in) i(vzin)

* output offset, untrimmed
op
let offset_mv = 1e3 * (v(outp) - v(outn))
echo "offset_mv = $&offset_mv"

ac dec 50 100k 2G

* gain and upper edge
let vdiff = v(outp) - v(outn)
meas ac gain_db find vdb(vdiff) at=50e6
meas ac peak_db max vdb(vdiff) from=1e6 to=1e9
let edge_db = peak_db - 3
meas ac fh_hz when vdb(vdiff)=edge_db fall=last
let fh_mhz = fh_hz / 1e6

* imbalance at 50 MHz
* The ratio is negated so that its phase sits near zero. Near 180 degrees the
* phase wraps between two sweep points and interpolation gives a false angle.
let ratio = -v(outp) / v(outn)
meas ac ratio_db find vdb(ratio) at=50e6
meas ac ratio_rad find vp(ratio) at=50e6
let imb_db = abs(ratio_db)
let imb_deg = abs(ratio_rad * 180 / pi)

* input impedance at 100 MHz
let zin = mag(v(in) / i(vzin))
meas ac zin_ohm find zin at=100e6
let zin_kohm = zin_ohm / 1e3

echo "fh_mhz = $&fh_mhz"
echo "imb_db = $&imb_db"
echo "imb_deg = $&imb_deg"
echo "zin_kohm = $&zin_kohm"
.endc

.end
