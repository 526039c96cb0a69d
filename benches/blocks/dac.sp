ifvga_dac testbench
* ==============================================================================
* dac.sp : tail current DAC static and step testbench
* ==============================================================================

.param vdd=1.8
.temp 27
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/ifvga_dac.spice

.options reltol=1e-4 method=gear

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

vsupply    vdd       0        {vdd}
vidd       vdd       vdd_dac  0
ibias      vdd       ibd      40u
ibiasopen  vdd       ibdopen  40u

* tail held at a fixed voltage, one ammeter per DAC
vtail      tailbus   0        0.2
vmain      tailbus   tail     0
vopen      tailbus   tailopen 0

* ------------------------------------------------------------------------------
* Code drive
* ------------------------------------------------------------------------------
* Codes step every 2 us through 0 1 2 3 4 5 6 7 4 3.

vcode0     drive0    0        pwl(0 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0 6u 0 6.001u {vdd} 8u {vdd} 8.001u 0 10u 0 10.001u {vdd} 12u {vdd} 12.001u 0 14u 0 14.001u {vdd} 16u {vdd} 16.001u 0 18u 0 18.001u {vdd})
vcode1     drive1    0        pwl(0 0 4u 0 4.001u {vdd} 8u {vdd} 8.001u 0 12u 0 12.001u {vdd} 16u {vdd} 16.001u 0 18u 0 18.001u {vdd})
vcode2     drive2    0        pwl(0 0 8u 0 8.001u {vdd} 18u {vdd} 18.001u 0)
rcode0     drive0    code0    1k
rcode1     drive1    code1    1k
rcode2     drive2    code2    1k

* ------------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------------
* The second DAC has CODE2 left open and the two lower bits held high, so it
* must sit at code 3.

xdac       vdd_dac   0  code2    code1     code0     tail      ibd      ifvga_dac
rhigh1     vdd       high1    1k
rhigh0     vdd       high0    1k
xdacopen   vdd       0  open2    high1     high0     tailopen  ibdopen  ifvga_dac

.control
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* Tail at 0.2 V
* ------------------------------------------------------------------------------

tran 1n 20u
wrdata dac_tran_mv200.txt i(vmain) v(ibd) i(vidd)

meas tran itail_c0_mv200      avg  i(vmain) from=1.5u  to=1.95u
meas tran itail_c1_mv200      avg  i(vmain) from=3.5u  to=3.95u
meas tran itail_c2_mv200      avg  i(vmain) from=5.5u  to=5.95u
meas tran itail_c3_mv200      avg  i(vmain) from=7.5u  to=7.95u
meas tran itail_c4_mv200      avg  i(vmain) from=9.5u  to=9.95u
meas tran itail_c5_mv200      avg  i(vmain) from=11.5u to=11.95u
meas tran itail_c6_mv200      avg  i(vmain) from=13.5u to=13.95u
meas tran itail_c7_mv200      avg  i(vmain) from=15.5u to=15.95u
meas tran itail_c3b_mv200     avg  i(vmain) from=19.5u to=19.95u

meas tran itail_c4_at1u_mv200 find i(vmain) at=9u
meas tran itail_c3_at1u_mv200 find i(vmain) at=19u
meas tran vbias_c3_mv200      avg  v(ibd)   from=7.5u  to=7.95u
meas tran vbias_min_mv200     min  v(ibd)   from=8u    to=9u
meas tran vbias_max_mv200     max  v(ibd)   from=18u   to=19u

meas tran idd_c0_mv200        avg  i(vidd)  from=1.5u  to=1.95u
meas tran idd_c7_mv200        avg  i(vidd)  from=15.5u to=15.95u
meas tran idd_peak_mv200      max  i(vidd)  from=1u    to=20u
meas tran itail_open_mv200    avg  i(vopen) from=15.5u to=15.95u

let settle_c3c4_mv200 = itail_c4_at1u_mv200 / itail_c4_mv200 - 1
let settle_c4c3_mv200 = itail_c3_at1u_mv200 / itail_c3b_mv200 - 1
let vbias_dip_mv200   = vbias_c3_mv200 - vbias_min_mv200
let vbias_bump_mv200  = vbias_max_mv200 - vbias_c3_mv200

echo
print itail_c0_mv200 itail_c1_mv200 itail_c2_mv200 itail_c3_mv200
print itail_c4_mv200 itail_c5_mv200 itail_c6_mv200 itail_c7_mv200
print settle_c3c4_mv200 settle_c4c3_mv200
print vbias_c3_mv200 vbias_dip_mv200 vbias_bump_mv200
print idd_c0_mv200 idd_c7_mv200 idd_peak_mv200
print itail_open_mv200

* ------------------------------------------------------------------------------
* Tail at 0.5 V
* ------------------------------------------------------------------------------

alter vtail dc=0.5
tran 1n 20u
wrdata dac_tran_mv500.txt i(vmain) v(ibd) i(vidd)

meas tran itail_c0_mv500      avg  i(vmain) from=1.5u  to=1.95u
meas tran itail_c1_mv500      avg  i(vmain) from=3.5u  to=3.95u
meas tran itail_c2_mv500      avg  i(vmain) from=5.5u  to=5.95u
meas tran itail_c3_mv500      avg  i(vmain) from=7.5u  to=7.95u
meas tran itail_c4_mv500      avg  i(vmain) from=9.5u  to=9.95u
meas tran itail_c5_mv500      avg  i(vmain) from=11.5u to=11.95u
meas tran itail_c6_mv500      avg  i(vmain) from=13.5u to=13.95u
meas tran itail_c7_mv500      avg  i(vmain) from=15.5u to=15.95u
meas tran itail_c3b_mv500     avg  i(vmain) from=19.5u to=19.95u

meas tran itail_c4_at1u_mv500 find i(vmain) at=9u
meas tran itail_c3_at1u_mv500 find i(vmain) at=19u
meas tran vbias_c3_mv500      avg  v(ibd)   from=7.5u  to=7.95u
meas tran vbias_min_mv500     min  v(ibd)   from=8u    to=9u
meas tran vbias_max_mv500     max  v(ibd)   from=18u   to=19u

meas tran idd_c0_mv500        avg  i(vidd)  from=1.5u  to=1.95u
meas tran idd_c7_mv500        avg  i(vidd)  from=15.5u to=15.95u
meas tran idd_peak_mv500      max  i(vidd)  from=1u    to=20u
meas tran itail_open_mv500    avg  i(vopen) from=15.5u to=15.95u

let settle_c3c4_mv500 = itail_c4_at1u_mv500 / itail_c4_mv500 - 1
let settle_c4c3_mv500 = itail_c3_at1u_mv500 / itail_c3b_mv500 - 1
let vbias_dip_mv500   = vbias_c3_mv500 - vbias_min_mv500
let vbias_bump_mv500  = vbias_max_mv500 - vbias_c3_mv500

echo
print itail_c0_mv500 itail_c1_mv500 itail_c2_mv500 itail_c3_mv500
print itail_c4_mv500 itail_c5_mv500 itail_c6_mv500 itail_c7_mv500
print settle_c3c4_mv500 settle_c4c3_mv500
print vbias_c3_mv500 vbias_dip_mv500 vbias_bump_mv500
print idd_c0_mv500 idd_c7_mv500 idd_peak_mv500
print itail_open_mv500
.endc

.end
