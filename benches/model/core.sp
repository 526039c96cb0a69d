IF VGA model block run, core
* ==============================================================================
* core.sp : pair, load and follower small-signal values per code
* ==============================================================================

.param vdd=1.8 vcm=0.9 iref=10u code=7
.param itail0=15u itail1=40u itail2=65u itail3=90u
.param itail4=115u itail5=140u itail6=165u itail7=190u
.csparam itail0={itail0} itail1={itail1} itail2={itail2} itail3={itail3}
.csparam itail4={itail4} itail5={itail5} itail6={itail6} itail7={itail7}
.include ../../cells/ifvga.spice

* ------------------------------------------------------------------------------
* Supply, reference and tail
* ------------------------------------------------------------------------------
* The tail takes each code's current from the DAC run. The DAC block sinks
* the bias block's IBD as in the circuit, with its own tail on a held node.
vsupply vdd    0      {vdd}
iref    vdd    iref   {iref}
itail   tail   0      {itail7}
vdactail dactail 0    0.4
venable en     0      {vdd}
xbias   vdd 0 iref en nb pb ibd preset pdn pb3        ifvga_bias
xdac    vdd 0 0 0 0 dactail ibd otab pdn                ifvga_dac

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------
* Both gates sit at VCM, where the loop holds IDLE, and are driven directly.
vin     in     0      dc {vcm} ac 0
vidle   idle   0      dc {vcm} ac 0

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* The outputs see the bench load, the top cell's wiring and the inputs of
* the bias loop's OTA. That OTA's own output and C1 sit on a held node, so
* its current reaches neither gate.
cloadp  outp   0      150f
cloadn  outn   0      150f
xwiring 0 in idle tail outp outn follow                 ifvga_wiring
vota    otaout 0      {vcm}
xota    vdd 0 outp outn otaout otaout otab in preset  ifvga_loop
xcore   vdd 0 in idle tail outp outn follow pb nb pb3   ifvga_core

* ------------------------------------------------------------------------------
* Probes
* ------------------------------------------------------------------------------
* Current injection for the node admittances, the tail's included
iinjn   0      outn   dc 0 ac 0
iinjp   0      outp   dc 0 ac 0
iinjf   0      follow dc 0 ac 0
iinjt   0      tail   dc 0 ac 0

.control
set noaskquit
let currents = vector(8)
let currents[0] = itail0
let currents[1] = itail1
let currents[2] = itail2
let currents[3] = itail3
let currents[4] = itail4
let currents[5] = itail5
let currents[6] = itail6
let currents[7] = itail7

set wr_vecnames
set wr_singlescale

foreach code 0 1 2 3 4 5 6 7
  let current = currents[$code]
  alter itail dc = $&current

  * operating point
  op
  let vtail = v(tail)
  let voutp = v(outp)
  let voutn = v(outn)
  let vfollow = v(follow)
  let supply = v(vdd)
  let level = v(in)
  echo "supply_code$code = $&supply"
  echo "vcm_code$code = $&level"
  echo "vtail_code$code = $&vtail"
  echo "voutp_code$code = $&voutp"
  echo "voutn_code$code = $&voutn"
  echo "vfollow_code$code = $&vfollow"
  destroy

  * differential drive: pair gain per side, IDLE admittance
  alter vin acmag = 0.5
  alter vidle acmag = 0.5
  alter vidle acphase = 180
  ac dec 20 10k 2G
  let outn = v(outn)
  let outp = v(outp)
  let yidle = -i(vidle) / v(idle)
  wrdata differential_code$code outn outp yidle
  destroy

  * IN alone: common-mode leak, follower and the feed into a held IDLE
  alter vidle acmag = 0
  alter vin acmag = 1
  ac dec 20 10k 2G
  let outn = v(outn)
  let outp = v(outp)
  let follow = v(follow)
  let feed = i(vidle)
  wrdata single_code$code outn outp follow feed
  destroy

  * node admittances
  alter vin acmag = 0
  alter iinjn acmag = 1
  ac dec 20 10k 2G
  let outn = v(outn)
  let outp = v(outp)
  wrdata injectn_code$code outn outp
  destroy
  alter iinjn acmag = 0
  alter iinjp acmag = 1
  ac dec 20 10k 2G
  let outn = v(outn)
  let outp = v(outp)
  wrdata injectp_code$code outn outp
  destroy
  alter iinjp acmag = 0
  alter iinjf acmag = 1
  ac dec 20 10k 2G
  let follow = v(follow)
  wrdata injectf_code$code follow
  destroy
  alter iinjf acmag = 0
  alter iinjt acmag = 1
  ac dec 20 10k 2G
  let tail = v(tail)
  wrdata injectt_code$code tail
  destroy
  alter iinjt acmag = 0
end
.endc

.end
