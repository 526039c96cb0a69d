IF VGA model block run, tail DAC
* ==============================================================================
* dac.sp : tail current of every code at the pair's tail voltage
* ==============================================================================

.param vdd=1.8 vcm=0.9 iref=10u code=7
.param vtail0=0.4 vtail1=0.4 vtail2=0.4 vtail3=0.4
.param vtail4=0.4 vtail5=0.4 vtail6=0.4 vtail7=0.4
.csparam vtail0={vtail0} vtail1={vtail1} vtail2={vtail2} vtail3={vtail3}
.csparam vtail4={vtail4} vtail5={vtail5} vtail6={vtail6} vtail7={vtail7}
.csparam vdd={vdd}
.include ../../cells/ifvga_bias.spice
.include ../../cells/ifvga_dac.spice

* ------------------------------------------------------------------------------
* Supply, reference and code pins
* ------------------------------------------------------------------------------
vsupply vdd    0     {vdd}
iref    vdd    iref  {iref}
vcode2  drive2 0     {vdd * floor(code / 4)}
vcode1  drive1 0     {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vcode0  drive0 0     {vdd * (code - 2 * floor(code / 2))}
rcode2  drive2 code2 1k
rcode1  drive1 code1 1k
rcode0  drive0 code0 1k

* ------------------------------------------------------------------------------
* Tail held at the pair's level
* ------------------------------------------------------------------------------
* The model bench sets vtail of each code from the core run, where the tail
* sits at VCM less VGS of the pair at that code's current. The 1 ohm in
* series turns the tail's noise current into a voltage.
vtail   hold   0     dc {vtail7} ac 0
rsense  hold   tail  1

venable en 0 {vdd}
xbias vdd 0 iref en nb pb ibd preset pdn pb3          ifvga_bias
xdac  vdd 0 code2 code1 code0 tail ibd otab pdn         ifvga_dac

.control
set noaskquit
set wr_vecnames
set wr_singlescale
let vtails = vector(8)
let vtails[0] = vtail0
let vtails[1] = vtail1
let vtails[2] = vtail2
let vtails[3] = vtail3
let vtails[4] = vtail4
let vtails[5] = vtail5
let vtails[6] = vtail6
let vtails[7] = vtail7
let high = vdd

* Each unit at each code's tail voltage, as the step in tail current when
* its line turns on, so units 0 to n add up to the tail current of code n.
* The code is set on the pin sources, which needs no reload of the circuit.
foreach code 0 1 2 3 4 5 6 7
  let level = vtails[$code]
  alter vtail dc = $&level

  set base = 0
  foreach unit 0 1 2 3 4 5 6 7
    if $unit le $code
      alter vcode2 dc = $&high * floor($unit / 4)
      alter vcode1 dc = $&high * (floor($unit / 2) - 2 * floor($unit / 4))
      alter vcode0 dc = $&high * ($unit - 2 * floor($unit / 2))
      op
      let total = -i(vtail)
      let current = total - $base
      echo "unit{$unit}_code$code = $&current"
      set base = "$&total"
      destroy
    end
  end

  * output admittance of the whole code, over frequency
  * The units' gate capacitance couples the tail into the gate lines, so the
  * admittance is no plain conductance and capacitance.
  alter vcode2 dc = $&high * floor($code / 4)
  alter vcode1 dc = $&high * (floor($code / 2) - 2 * floor($code / 4))
  alter vcode0 dc = $&high * ($code - 2 * floor($code / 2))
  alter vtail acmag = 1
  ac dec 10 10k 2G
  let ytail = -i(vtail) / v(tail)
  wrdata admittance_code$code ytail
  destroy
  alter vtail acmag = 0
end

* tail noise current, top code
* Each device's contribution across the 1 ohm is its current into the tail.
noise v(tail) vtail dec 5 1e6 1e9 1
* The densities are the plot before the integrated noise.
setplot previous
set filetype=ascii
write noise.raw
.endc

.end
