IF VGA bias loop, closed-loop lower edge and loop gain at every code
* ==============================================================================
* loop.sp : lower -3 dB frequency and bias-loop phase margin
* ==============================================================================

.param vdd=1.8 vcm=0.9 iref=10u code=7
.include ../cells/ifvga.spice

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
venable drive_en 0   {vdd}
renable drive_en en  1k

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
* The probe sits between the OTA output and the M2 gate. Above about 100 MHz
* the gate's reactance falls to the impedance of the OTA side (C1 into
* FOLLOW), and a voltage injection alone reads a false loop gain near 0 dB at
* 1 GHz. A current injection at the same point gives the second half of
* Middlebrook's method, which is exact at every frequency.
xcore   vdd 0 in idle_core tail outp outn follow pb nb pb3 ifvga_core
xloop   vdd 0 outp outn idle_loop follow otab in preset ifvga_loop
xdac    vdd 0 code2 code1 code0 tail ibd otab pdn       ifvga_dac
xbias   vdd 0 iref en nb pb ibd preset pdn pb3      ifvga_bias
xwiring 0 in idle_core tail outp outn follow                   ifvga_wiring
vprobe  idle_core idle_loop dc 0 ac 0
iinject 0         idle_loop dc 0 ac 0

.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(idle_core) v(idle_loop) i(vprobe)

* Every code is run, because the OTA's tail steps with the code to hold the
* loop's unity-gain frequency near code 7's. The lower edge is the highest
* of the eight.
let fl_mhz = 0
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset

  * closed-loop response
  alter vin acmag = 1
  alter vprobe acmag = 0
  ac dec 20 10k 1G
  let vdiff = v(outp) - v(outn)
  meas ac peak_db max vdb(vdiff) from=1e6 to=1e9
  let edge_db = peak_db - 3
  meas ac fl_hz when vdb(vdiff)=edge_db rise=1
  let fl_code_mhz = fl_hz / 1e6
  echo "fl_mhz_code$code = $&fl_code_mhz"
  if fl_code_mhz > fl_mhz
    let fl_mhz = fl_code_mhz
  end

  * loop gain through the probe, voltage then current injection
  alter vin acmag = 0
  alter vprobe acmag = 1
  ac dec 20 0.1 1G
  let tv = -v(idle_loop) / v(idle_core)
  set voltage_plot = $curplot

  alter vprobe acmag = 0
  alter iinject acmag = 1
  ac dec 20 0.1 1G
  let ti = (1 + i(vprobe)) / (-i(vprobe))
  let tv = {$voltage_plot}.tv
  let loopgain = (tv * ti - 1) / (tv + ti + 2)
  let tre = real(loopgain)
  let tim = imag(loopgain)
  wrdata loop_gain_code$code tre tim
  alter iinject acmag = 0
  destroy all
end
echo "fl_mhz = $&fl_mhz"
.endc

.end
