ifvga_core testbench
* ==============================================================================
* core.sp : pair gain, upper edge and saturation margins
* ==============================================================================

.param vdd=1.8 vcm=0.9 iref=10u
.param itail0=15.5u itail7=195u
.csparam itail0={itail0}
.csparam itail7={itail7}
.include ../../cells/ifvga.spice
.param core_wiring=1

* ------------------------------------------------------------------------------
* Supply, reference and tail
* ------------------------------------------------------------------------------
* The tail pin takes the DAC's code 7 current, and its code 0 current for the
* second operating point.
vsupply vdd    0      {vdd}
iref    vdd    iref   {iref}
itail   tail   0      {itail7}

* ------------------------------------------------------------------------------
* Input from 50 ohm, idle gate
* ------------------------------------------------------------------------------
* IDLE is held at VCM through 10 Mohm and returned to VSS by a 3 pF MIM like
* C1, which grounds it above 6 kHz.
vin     source 0      dc {vcm} ac 1
rsource source in     50
vidle   hold   0      {vcm}
ridle   hold   idle   10meg
xc1     idle   0      sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* The outputs see the bench load, the top cell's wiring estimate with the
* core's own wiring, and the OTA of a second loop block, whose output and C1
* sit on a held node.
cloadp  outp   0      150f
cloadn  outn   0      150f
xwiring 0 in idle tail outp outn follow                 ifvga_wiring
vota    otaout 0      {vcm}
xota    vdd 0 outp outn otaout otaout otab in preset  ifvga_loop
vdactail dactail 0    0.4
xdac    vdd 0 0 0 0 dactail ibd otab pdn                ifvga_dac

venable en     0      {vdd}
xbias   vdd 0 iref en nb pb ibd preset pdn pb3          ifvga_bias
xcore   vdd 0 in idle tail outp outn follow pb nb pb3   ifvga_core

.control
set noaskquit
set width=2000

* ------------------------------------------------------------------------------
* Operating points, codes 0 and 7
* ------------------------------------------------------------------------------
foreach code 0 7
  let current = itail7
  if $code = 0
    let current = itail0
  end
  alter itail dc = $&current
  op
  let c{$code}_outp     = v(outp)
  let c{$code}_outn     = v(outn)
  let c{$code}_tail     = v(tail)
  let c{$code}_follow   = v(follow)
  print c{$code}_outp c{$code}_outn c{$code}_tail c{$code}_follow
  echo "devices code$code"
  show m : vds vdsat id gm gds
  destroy all
end

* ------------------------------------------------------------------------------
* Gain and upper edge, code 7
* ------------------------------------------------------------------------------
save v(outp) v(outn) v(follow) v(in)
ac dec 50 100k 2G
let vdiff = v(outp) - v(outn)
meas ac gain_db find vdb(vdiff) at=50e6
meas ac peak_db max vdb(vdiff) from=1e6 to=1e9
let edge_db = peak_db - 3
meas ac fh_hz when vdb(vdiff)=edge_db fall=last
let fh_mhz = fh_hz / 1e6
let follower = mag(v(follow) / v(in))
meas ac follower_gain find follower at=50e6
echo "fh_mhz = $&fh_mhz"
.endc

.end
