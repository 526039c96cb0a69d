ifvga_loop testbench
* ==============================================================================
* loop.sp : OTA margins and Gm at the code 7 and code 0 outputs
* ==============================================================================

.param vdd=1.8 vcm=0.9 iref=10u vout7=1.05 vout0=1.25
.csparam vout7={vout7}
.csparam vout0={vout0}
.csparam supply={vdd}
.include ../../cells/ifvga_loop.spice
.include ../../cells/ifvga_bias.spice
.include ../../cells/ifvga_dac.spice

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
vsupply vdd    0      {vdd}
iref    vdd    iref   {iref}
venable en     0      {vdd}
vin     in     0      {vcm}

* ------------------------------------------------------------------------------
* Sensed outputs and idle gate
* ------------------------------------------------------------------------------
* OUTP and OUTN sit at the core's output common mode of a code, with a
* differential AC drive. The closed loop holds IDLE near VCM, so a source holds
* it there and takes the OTA's output current, which gives Gm. FOLLOW is a
* low-impedance node and reaches IDLE only through C1.
voutp   outp   0      dc {vout7} ac 0.5
voutn   outn   0      dc {vout7} ac -0.5
vidle   idle   0      {vcm}
vfollow follow 0      {vout7}

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* The M2 gate of the core on IDLE, and the DAC on IBD, whose code sets the
* OTA's tail bias OTAB
xgate   0      idle   0     0     sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 ad=5.8 as=6.525 pd=42.32 ps=47.61
vcode2  code2  0      {vdd}
vcode1  code1  0      {vdd}
vcode0  code0  0      {vdd}
vtail   tail   0      0.35
xdac    vdd 0 code2 code1 code0 tail ibd otab pdn       ifvga_dac

xbias   vdd 0 iref en nb pb ibd preset pdn pb3          ifvga_bias
xloop   vdd 0 outp outn idle follow otab in preset      ifvga_loop

.control
set noaskquit
set width=2000

* ------------------------------------------------------------------------------
* Operating points at the output common modes of codes 7 and 0
* ------------------------------------------------------------------------------
foreach code 7 0
  let level = vout7
  let pin = supply
  if $code = 0
    let level = vout0
    let pin = 0
  end
  alter vcode2 dc = $&pin
  alter vcode1 dc = $&pin
  alter vcode0 dc = $&pin
  alter voutp dc = $&level
  alter voutn dc = $&level
  op
  let c{$code}_vout    = v(outp)
  let c{$code}_otatail = v(xloop.otatail)
  let c{$code}_diode   = v(xloop.diode)
  let c{$code}_ioffset = i(vidle)
  print c{$code}_vout c{$code}_otatail c{$code}_diode c{$code}_ioffset
  echo "devices code$code"
  show m : vds vdsat id gm gds

  * Gm at 1 kHz, positive when IDLE rises with OUTP
  ac lin 1 1e3 1e3
  let c{$code}_gm_us = real(i(vidle)) * 1e6
  print c{$code}_gm_us
  destroy all
end
.endc

.end
