ifvga_loop testbench
* ==============================================================================
* loop.sp : OTA margins and Gm over the output common mode
* ==============================================================================

.param vdd=1.8 vcm=0.9 iref=10u vout=0.95
.include ../../cells/ifvga_loop.spice
.include ../../cells/ifvga_bias.spice

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
vsupply vdd    0      {vdd}
iref    vdd    iref   {iref}

* ------------------------------------------------------------------------------
* Sensed outputs and idle gate
* ------------------------------------------------------------------------------
* OUTP and OUTN sit at the core's output common mode with a differential AC
* drive. The closed loop holds IDLE near VCM, so a source holds it there and
* takes the OTA's output current, which gives Gm. FOLLOW is a low-impedance
* node and only reaches IDLE through C1.
voutp   outp   0      dc {vout} ac 0.5
voutn   outn   0      dc {vout} ac -0.5
vidle   idle   0      {vcm}
vfollow follow 0      {vout}

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* The M2 gate of the core, and the DAC diode on IBD
xgate   0      idle   0     0     sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdiode  ibd    ibd    0     0     sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

xbias   vdd 0 iref nb pb ibd                            ifvga_bias
xloop   vdd 0 outp outn idle follow nb                  ifvga_loop

.control
set noaskquit
set width=2000

* ------------------------------------------------------------------------------
* Operating points over the output common mode
* ------------------------------------------------------------------------------
* 0.75 V is below the lowest code 7 common mode, 1.15 V above the highest
* code 0 one.
foreach level 1 2 3
  if $level = 1
    alter voutp dc = 0.75
    alter voutn dc = 0.75
  end
  if $level = 2
    alter voutp dc = 0.95
    alter voutn dc = 0.95
  end
  if $level = 3
    alter voutp dc = 1.15
    alter voutn dc = 1.15
  end
  op
  let v{$level}_vout    = v(outp)
  let v{$level}_otatail = v(xloop.otatail)
  let v{$level}_diode   = v(xloop.diode)
  let v{$level}_ioffset = i(vidle)
  print v{$level}_vout v{$level}_otatail v{$level}_diode v{$level}_ioffset
  echo "devices level$level"
  show m : vds vdsat id gm gds

  * Gm at 1 kHz, positive when IDLE rises with OUTP
  ac lin 1 1e3 1e3
  let v{$level}_gm_us = real(i(vidle)) * 1e6
  print v{$level}_gm_us
  destroy all
end
.endc

.end
