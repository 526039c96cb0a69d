IF VGA model block run, bias loop
* ==============================================================================
* loop.sp : OTA transconductance, C1 and IDLE loading per code
* ==============================================================================

.param vdd=1.8 vcm=0.9 iref=10u code=7
.param vout0=1.2 vout1=1.2 vout2=1.2 vout3=1.1
.param vout4=1.1 vout5=1.1 vout6=1.1 vout7=1.0 vfollow=0.9
.csparam vout0={vout0} vout1={vout1} vout2={vout2} vout3={vout3}
.csparam vout4={vout4} vout5={vout5} vout6={vout6} vout7={vout7}
.csparam vdd={vdd}
.include ../../cells/ifvga_bias.spice
.include ../../cells/ifvga_dac.spice
.include ../../cells/ifvga_loop.spice

* ------------------------------------------------------------------------------
* Supply, reference and code pins
* ------------------------------------------------------------------------------
vsupply vdd    0      {vdd}
iref    vdd    iref   {iref}
vcode2  drive2 0      {vdd * floor(code / 4)}
vcode1  drive1 0      {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vcode0  drive0 0      {vdd * (code - 2 * floor(code / 2))}
rcode2  drive2 code2  1k
rcode1  drive1 code1  1k
rcode0  drive0 code0  1k

* ------------------------------------------------------------------------------
* Bias and DAC
* ------------------------------------------------------------------------------
* The DAC loads the bias block's IBD line as in the circuit, at each code,
* with its tail on a held node.
vdactail dactail 0    0.4
venable en     0      {vdd}
xbias   vdd 0 iref en nb pb ibd preset pdn pb3        ifvga_bias
xdac    vdd 0 code2 code1 code0 dactail ibd otab pdn    ifvga_dac

* ------------------------------------------------------------------------------
* Held pins
* ------------------------------------------------------------------------------
* The outputs sit at each code's level from the core run, FOLLOW at its
* own. IDLE is held at VCM through 1 ohm, so its current reads as a voltage
* in the noise run and the OTA's output resistance does not matter.
voutp   outp   0      dc {vout7} ac 0
voutn   outn   0      dc {vout7} ac 0
vfollow follow 0      dc {vfollow} ac 0
vidle   hold   0      dc {vcm} ac 0
rsense  hold   idle   1

vin     in     0      {vcm}
xloop   vdd 0 outp outn idle follow otab in preset    ifvga_loop

.control
set noaskquit
set wr_vecnames
set wr_singlescale
let levels = vector(8)
let levels[0] = vout0
let levels[1] = vout1
let levels[2] = vout2
let levels[3] = vout3
let levels[4] = vout4
let levels[5] = vout5
let levels[6] = vout6
let levels[7] = vout7
let high = vdd

* The code is set on the pin sources, which needs no reload of the circuit.
* Every sweep spans the model's band edges with room on both sides.
foreach code 0 1 2 3 4 5 6 7
  alter vcode2 dc = $&high * floor($code / 4)
  alter vcode1 dc = $&high * (floor($code / 2) - 2 * floor($code / 4))
  alter vcode0 dc = $&high * ($code - 2 * floor($code / 2))
  let level = levels[$code]
  alter voutp dc = $&level
  alter voutn dc = $&level

  * transconductance into IDLE
  alter voutp acmag = 0.5
  alter voutn acmag = 0.5
  alter voutn acphase = 180
  ac dec 20 10k 2G
  let ota = i(vidle)
  wrdata differential_code$code ota
  destroy
  alter voutp acmag = 0
  alter voutn acmag = 0

  * C1 and its bottom plate
  alter vfollow acmag = 1
  ac dec 20 10k 2G
  let through = i(vidle)
  let follow = -i(vfollow)
  wrdata follow_code$code through follow
  destroy
  alter vfollow acmag = 0

  * IDLE admittance
  alter vidle acmag = 1
  ac dec 20 10k 2G
  let idle = -i(vidle)
  wrdata idle_code$code idle
  destroy
  alter vidle acmag = 0
end

* OTA output noise current, top code
* Each device's contribution across the 1 ohm is its current into IDLE.
noise v(idle) vidle dec 5 1e6 1e9 1
* The densities are the plot before the integrated noise.
setplot previous
set filetype=ascii
write noise.raw
.endc

.end
