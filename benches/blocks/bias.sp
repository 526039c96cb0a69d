ifvga_bias testbench
* ==============================================================================
* bias.sp : pin pull-down, EN release, open EN and current with EN low
* ==============================================================================

.param vdd=1.8 iref=10u
.include ../../cells/ifvga_bias.spice

* ------------------------------------------------------------------------------
* EN driven low, driven high, then released
* ------------------------------------------------------------------------------
* The driver holds EN low to 20 us, high to 40 us, and lets go at 40 us. The
* reference has its own supply, so the meter sees the block and the three
* code-pin pull-downs alone. Those are copies of the EN pull-down on PDN with
* their drains held at VDD, as with code 7 driven.
vsupply vdd     0        {vdd}
vmeter  vdd     vddbias  0
vrefsup vref    0        {vdd}
iref    vref    iref     {iref}
vdrive  drive   0        pwl(0 0 20u 0 20.001u {vdd})
vpin    drive   pinside  0
sdriver pinside en       hold    0       driver
vhold   hold    0        pwl(0 1 40u 1 40.001u 0)
.model driver sw vt=0.5 vh=0.1 ron=100 roff=1e15
cload   preset  0        10f
xbias   vddbias 0 iref en nb pb ibd preset pdn pb3              ifvga_bias
vcodes  vdd     codes    0
xcode2  codes   pdn      0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode1  codes   pdn      0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode0  codes   pdn      0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Open EN on supply ramps
* ------------------------------------------------------------------------------
vramp1  vdd1    0        pwl(0 0 10n {vdd})
iref1   vdd1    iref1    pwl(0 0 10n {iref})
xbias1  vdd1 0 iref1 open1 nb1 pbr1 ibd1 preset1 pdn1 pbf1       ifvga_bias

vramp2  vdd2    0        pwl(0 0 1u {vdd})
iref2   vdd2    iref2    pwl(0 0 1u {iref})
xbias2  vdd2 0 iref2 open2 nb2 pbr2 ibd2 preset2 pdn2 pbf2       ifvga_bias

vramp3  vdd3    0        pwl(0 0 100u {vdd})
iref3   vdd3    iref3    pwl(0 0 100u {iref})
xbias3  vdd3 0 iref3 open3 nb3 pbr3 ibd3 preset3 pdn3 pbf3       ifvga_bias

.control
set noaskquit
save v(en) v(vdd) v(vdd1) v(vdd2) v(vdd3) v(open1) v(open2) v(open3) v(pdn) v(pb3) v(pb) i(vmeter) i(vpin) i(vcodes) @m.xbias.xpdn.msky130_fd_pr__nfet_01v8[id]
tran 2n 110u 0 20n

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
meas tran en_10u_v  find v(en) at=10u
meas tran en_30u_v  find v(en) at=30u
meas tran vdd1_5n_v find v(vdd1) at=5n
meas tran vdd3_50u_v find v(vdd3) at=50u

* ------------------------------------------------------------------------------
* EN low
* ------------------------------------------------------------------------------
meas tran idd_off   avg i(vmeter) from=18u to=20u
meas tran icodes    avg i(vcodes) from=18u to=20u
meas tran ileg      avg @m.xbias.xpdn.msky130_fd_pr__nfet_01v8[id] from=18u to=20u
meas tran pb3_off_v avg v(pb3)    from=18u to=20u
let block_off_na = idd_off * 1e9
let codes_na = icodes * 1e9
let leg_na = ileg * 1e9
let off_total_na = (idd_off + icodes) * 1e9
echo "block_off_na = $&block_off_na"
echo "codes_na = $&codes_na"
echo "leg_na = $&leg_na"
echo "off_total_na = $&off_total_na"

* ------------------------------------------------------------------------------
* EN driven high, then released
* ------------------------------------------------------------------------------
meas tran ipin      avg i(vpin)   from=38u to=40u
let pulldown_na = ipin * 1e9
echo "pulldown_na = $&pulldown_na"
meas tran fall      when v(en)={vdd/3} fall=1 td=40u
let release_us = (fall - 40u) * 1e6
echo "release_us = $&release_us"

* ------------------------------------------------------------------------------
* Open EN
* ------------------------------------------------------------------------------
meas tran open1_max_v max v(open1) from=0 to=110u
meas tran open2_max_v max v(open2) from=0 to=110u
meas tran open3_max_v max v(open3) from=0 to=110u
.endc

.end
