IF VGA enable and supply sequences with a 50 MHz tone running
* ==============================================================================
* enable.sp : EN edges, toggling, floating EN and supply ramps
* ==============================================================================

.param vdd=1.8 vcm=0.9 iref=10u
.param ramp=10n en_mode=0 en_rise=2u en_edge=1n en_period=0 en_until=0
.param code_off=0 code_on=0 tone=5m tstop=8u tsave=0 step=0.5n
.csparam tstop={tstop}
.csparam tsave={tsave}
.csparam step={step}
.include ../cells/ifvga.spice

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
vsupply vdd    0     pwl(0 0 {ramp} {vdd})
iref    vdd    iref  pwl(0 0 {ramp} {iref})

* ------------------------------------------------------------------------------
* EN
* ------------------------------------------------------------------------------
* en_mode 0: driven low, rising at en_rise with an en_edge edge. With
* en_period above 0 it toggles from en_rise on at that period and stays high
* from en_until, a whole number of periods later. en_mode 1: tied to VDD
* through 1 kohm. en_mode 2: left open.
* ngspice pastes a brace term into a B-source as its text, where a comparison
* binds to the terms around it, so the driver takes its switch from a .param.
.param toggles={en_period > 0 ? floor((en_until - en_rise) / en_period + 0.5) : 0}
.param toggling={en_period > 0 ? 1 : 0}
.csparam en_mode={en_mode}
.csparam toggles={toggles}
venable drive_en 0   pulse(0 {vdd} {en_rise} {en_edge} {en_edge} {en_period > 0 ? en_period / 2 - en_edge : tstop} {en_period > 0 ? en_period : 2 * tstop} {toggles + 1})
vlate   late_en  0   pwl(0 0 {max(en_until, en_rise)} 0 {max(en_until, en_rise) + en_edge} {vdd})
bhigh   drive_hi 0   v = ({toggling}) * max(v(drive_en), v(late_en)) + (1 - ({toggling})) * v(drive_en)
renable drive_hi en  {en_mode == 0 ? 1k : 1e12}
rtied   vdd      en  {en_mode == 1 ? 1k : 1e12}

* ------------------------------------------------------------------------------
* Code pins
* ------------------------------------------------------------------------------
* code_off until 1 us before en_rise, then code_on, with 1 ns edges
.param tcode={max(en_rise - 1u, 0.5u)}
.param off2={floor(code_off / 4)} off1={floor(code_off / 2) - 2 * floor(code_off / 4)}
.param off0={code_off - 2 * floor(code_off / 2)}
.param on2={floor(code_on / 4)} on1={floor(code_on / 2) - 2 * floor(code_on / 4)}
.param on0={code_on - 2 * floor(code_on / 2)}
bcode2  drive2 0     v = v(vdd) * (({off2}) + (({on2}) - ({off2})) * (time > ({tcode})))
bcode1  drive1 0     v = v(vdd) * (({off1}) + (({on1}) - ({off1})) * (time > ({tcode})))
bcode0  drive0 0     v = v(vdd) * (({off0}) + (({on0}) - ({off0})) * (time > ({tcode})))
rcode2  drive2 code2 1k
rcode1  drive1 code1 1k
rcode0  drive0 code0 1k

* ------------------------------------------------------------------------------
* Tone from 50 ohm, loads
* ------------------------------------------------------------------------------
* The slowest supply ramp runs with no tone (tone = 0) and a coarser step,
* and then only IDLE's settling is judged.
vin     source 0     sin({vcm} {tone} 50e6)
rsource source in    50
cloadp  outp   0     150f
cloadn  outn   0     150f

xdut vdd 0 in outp outn code2 code1 code0 en iref ifvga

.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(in) v(outp) v(outn) v(xdut.idle) v(vdd) v(en) v(xdut.preset) i(vsupply)
tran $&step $&tstop $&tsave $&step uic
let vin = v(in)
let voutp = v(outp)
let voutn = v(outn)
let idle = v(xdut.idle)
let supply = v(vdd)
let enable = v(en)
let preset = v(xdut.preset)
let isupply = -i(vsupply)
wrdata enable.txt vin voutp voutn idle supply enable preset isupply

* EN levels in turn, which the post script checks against the run's own EN
if en_mode = 1
  echo "high" > en_phases.txt
else
  if en_mode = 2
    echo "low" > en_phases.txt
  else
    set phases = "low"
    let count = 0
    while count < toggles
      set phases = "$phases high low"
      let count = count + 1
    end
    echo "$phases high" > en_phases.txt
  end
end
.endc

.end
