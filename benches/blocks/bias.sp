ifvga_bias testbench
* ==============================================================================
* bias.sp : bias lines, power-down, preset release, supply-ready threshold
* ==============================================================================

.param vdd=1.8 iref=10u
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/ifvga_bias.spice
.include ../../cells/ifvga_dac.spice

* ------------------------------------------------------------------------------
* EN edges
* ------------------------------------------------------------------------------
* EN rises at 5 us and falls at 15 us with 1 ns edges. The ammeter on the
* block's supply pin leaves out the DAC's own current. IBD runs into the DAC,
* held at code 0 with its tail near the code 0 level.
vsupply vdd     0        {vdd}
vmeter  vdd     vddbias  0
iref    vdd     iref     {iref}
vdrive  drive   0        pwl(0 0 5u 0 5.001u {vdd} 15u {vdd} 15.001u 0)
vpin    drive   en       0
cload   preset  0        10f

vibd    ibd     ibddac   0
vtail   tail    0        0.35
rcode2  code2   0        1k
rcode1  code1   0        1k
rcode0  code0   0        1k
xdac    vdd 0 code2 code1 code0 tail ibddac otab            ifvga_dac
xbias   vddbias 0 iref en nb pb ibd preset                  ifvga_bias

* ------------------------------------------------------------------------------
* Supply ramps with EN tied to VDD
* ------------------------------------------------------------------------------
* 10 ns, 1 us and 100 us to the full supply, the reference coming up with the
* supply as from a reference on the same rail. IBD is left unloaded.
vramp1  vdd1    0        pwl(0 0 10n {vdd})
iref1   vdd1    iref1    pwl(0 0 10n {iref})
cload1  preset1 0        10f
xbias1  vdd1 0 iref1 vdd1 nb1 pb1 ibd1 preset1              ifvga_bias

vramp2  vdd2    0        pwl(0 0 1u {vdd})
iref2   vdd2    iref2    pwl(0 0 1u {iref})
cload2  preset2 0        10f
xbias2  vdd2 0 iref2 vdd2 nb2 pb2 ibd2 preset2              ifvga_bias

vramp3  vdd3    0        pwl(0 0 100u {vdd})
iref3   vdd3    iref3    pwl(0 0 100u {iref})
cload3  preset3 0        10f
xbias3  vdd3 0 iref3 vdd3 nb3 pb3 ibd3 preset3              ifvga_bias

* ------------------------------------------------------------------------------
* Supply-ready threshold
* ------------------------------------------------------------------------------
* 100 us ramp with the reference already at 10 uA
vramp4  vdd4    0        pwl(0 0 100u {vdd})
iref4   vdd4    iref4    {iref}
cload4  preset4 0        10f
xbias4  vdd4 0 iref4 vdd4 nb4 pb4 ibd4 preset4              ifvga_bias

* ------------------------------------------------------------------------------
* Open EN on a 10 ns supply ramp
* ------------------------------------------------------------------------------
vramp5  vdd5    0        pwl(0 0 10n {vdd})
vmeter5 vdd5    vddbias5 0
iref5   vdd5    iref5    pwl(0 0 10n {iref})
cload5  preset5 0        10f
xbias5  vddbias5 0 iref5 open5 nb5 pb5 ibd5 preset5         ifvga_bias

.control
set noaskquit
tran 1n 104u 0 50n

* ------------------------------------------------------------------------------
* EN high
* ------------------------------------------------------------------------------
meas tran nb_v        avg v(nb)      from=13u  to=15u
meas tran pb_v        avg v(pb)      from=13u  to=15u
meas tran ibd_v       avg v(ibd)     from=13u  to=15u
meas tran ibd_on      avg i(vibd)    from=13u  to=15u
meas tran idd_on      avg i(vmeter)  from=13u  to=15u
meas tran en_on       avg i(vpin)    from=13u  to=15u
let ibd_ua = ibd_on * 1e6
let idd_on_ua = idd_on * 1e6
let en_high_ua = en_on * 1e6
echo "ibd_ua = $&ibd_ua"
echo "idd_on_ua = $&idd_on_ua"
echo "en_high_ua = $&en_high_ua"

* ------------------------------------------------------------------------------
* EN low
* ------------------------------------------------------------------------------
meas tran iref_off    avg v(iref)    from=100u to=104u
meas tran pb_off_v    avg v(pb)      from=100u to=104u
meas tran nb_off_v    avg v(nb)      from=100u to=104u
meas tran ibd_off_v   avg v(ibd)     from=100u to=104u
meas tran idd_off     avg i(vmeter)  from=100u to=104u
meas tran en_off      avg i(vpin)    from=100u to=104u
let iref_off_mv = iref_off * 1e3
let idd_off_na = idd_off * 1e9
let en_low_na = en_off * 1e9
echo "iref_off_mv = $&iref_off_mv"
echo "idd_off_na = $&idd_off_na"
echo "en_low_na = $&en_low_na"

* ------------------------------------------------------------------------------
* PRESET after the EN edges
* ------------------------------------------------------------------------------
meas tran preset_fall when v(preset)=0.5*v(vdd) fall=1
meas tran preset_rise when v(preset)=0.5*v(vdd) rise=1 td=15u
let release_us = (preset_fall - 5u) * 1e6
let preset_on_ns = (preset_rise - 15u) * 1e9
echo "release_us = $&release_us"
echo "preset_on_ns = $&preset_on_ns"

* ------------------------------------------------------------------------------
* Supply ramps
* ------------------------------------------------------------------------------
* PRESET is checked from 10 ns after VDD passes 0.8 V, below which it has no
* defined level at ss_cold. held is the lowest margin of PRESET over half the
* supply from then until the release, which must follow the detector's trip.
meas tran start1     when v(vdd1)=0.8 rise=1
meas tran ready1     when v(xbias1.ready)=0.5*v(vdd1) rise=1 td=$&start1
meas tran fall1      when v(preset1)=0.5*v(vdd1) fall=1 td=$&start1
let check1 = start1 + 10n
let hold1 = fall1 - 20n
let held1 = v(preset1) - 0.5 * v(vdd1)
meas tran ramp1_held_v   min  held1       from=$&check1 to=$&hold1
meas tran ramp1_preset_v find v(preset1) at=103u
meas tran ramp1_pb_v     find v(pb1)     at=103u
let ramp1_release_us = (fall1 - ready1) * 1e6
echo "ramp1_release_us = $&ramp1_release_us"

meas tran start2     when v(vdd2)=0.8 rise=1
meas tran ready2     when v(xbias2.ready)=0.5*v(vdd2) rise=1 td=$&start2
meas tran fall2      when v(preset2)=0.5*v(vdd2) fall=1 td=$&start2
let check2 = start2 + 10n
let hold2 = fall2 - 20n
let held2 = v(preset2) - 0.5 * v(vdd2)
meas tran ramp2_held_v   min  held2       from=$&check2 to=$&hold2
meas tran ramp2_preset_v find v(preset2) at=103u
meas tran ramp2_pb_v     find v(pb2)     at=103u
let ramp2_release_us = (fall2 - ready2) * 1e6
echo "ramp2_release_us = $&ramp2_release_us"

meas tran start3     when v(vdd3)=0.8 rise=1
meas tran ready3     when v(xbias3.ready)=0.5*v(vdd3) rise=1 td=$&start3
meas tran fall3      when v(preset3)=0.5*v(vdd3) fall=1 td=$&start3
let check3 = start3 + 10n
let hold3 = fall3 - 20n
let held3 = v(preset3) - 0.5 * v(vdd3)
meas tran ramp3_held_v   min  held3       from=$&check3 to=$&hold3
meas tran ramp3_ready_v  find v(vdd3)    at=$&ready3
meas tran ramp3_preset_v find v(preset3) at=103u
meas tran ramp3_pb_v     find v(pb3)     at=103u
let ramp3_release_us = (fall3 - ready3) * 1e6
echo "ramp3_release_us = $&ramp3_release_us"

* ------------------------------------------------------------------------------
* Supply-ready threshold
* ------------------------------------------------------------------------------
meas tran start4      when v(vdd4)=0.8 rise=1
meas tran ready4      when v(xbias4.ready)=0.5*v(vdd4) rise=1 td=$&start4
meas tran threshold_v find v(vdd4) at=$&ready4

* ------------------------------------------------------------------------------
* Open EN
* ------------------------------------------------------------------------------
meas tran open_en_max_v     max v(open5)    from=0   to=104u
meas tran open_preset_min_v min v(preset5)  from=1u  to=104u
meas tran open_pb_min_v     min v(pb5)      from=1u  to=104u
meas tran open_idd          avg i(vmeter5)  from=100u to=104u
let open_idd_na = open_idd * 1e9
echo "open_idd_na = $&open_idd_na"
.endc

.end
