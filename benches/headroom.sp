IF VGA operating point, saturation headroom at codes 7 and 0, bias loop included
* ==============================================================================
* headroom.sp : node voltages, vdsat, gm and gds at two codes
* ==============================================================================

* vdd and vcm are left to the corner settings that scripts/headroom.py adds
* after this deck, as the last definition wins.
.param code=7
.include ../cells/ifvga.spice

* ------------------------------------------------------------------------------
* Supply, reference and code pins
* ------------------------------------------------------------------------------
vsupply vdd    0     {vdd}
iref    vdd    iref  10u
vcode2  drive2 0     {vdd*floor(code/4)}
vcode1  drive1 0     {vdd*(floor(code/2)-2*floor(code/4))}
vcode0  drive0 0     {vdd*(code-2*floor(code/2))}
rcode2  drive2 code2 1k
rcode1  drive1 code1 1k
rcode0  drive0 code0 1k
venable drive_en 0   {vdd}
renable drive_en en  1k

* ------------------------------------------------------------------------------
* Input from 50 ohm, loads
* ------------------------------------------------------------------------------
vin     source 0     dc {vcm}
rsource source in    50
cloadp  outp   0     150f
cloadn  outn   0     150f

xdut vdd 0 in outp outn code2 code1 code0 en iref ifvga

.control
set noaskquit

* ------------------------------------------------------------------------------
* Code 7
* ------------------------------------------------------------------------------
op

* pins and nodes
let c7_vdd          = v(vdd)
let c7_in           = v(in)
let c7_code2        = v(code2)
let c7_code1        = v(code1)
let c7_code0        = v(code0)
let c7_tail         = v(xdut.tail)
let c7_src9         = v(xdut.xcore.src9)
let c7_follow       = v(xdut.follow)
let c7_outp         = v(outp)
let c7_outn         = v(outn)
let c7_otatail      = v(xdut.xloop.otatail)
let c7_drain1       = v(xdut.xdac.drain1)
let c7_drain2       = v(xdut.xdac.drain2)
let c7_drain3       = v(xdut.xdac.drain3)
let c7_drain4       = v(xdut.xdac.drain4)
let c7_drain5       = v(xdut.xdac.drain5)
let c7_drain6       = v(xdut.xdac.drain6)
let c7_drain7       = v(xdut.xdac.drain7)

* saturation voltages
let c7_vdsat_unit0  = @m.xdut.xdac.xunit0.msky130_fd_pr__nfet_01v8[vdsat]
let c7_vdsat_unit1  = @m.xdut.xdac.xunit1.msky130_fd_pr__nfet_01v8[vdsat]
let c7_vdsat_unit2  = @m.xdut.xdac.xunit2.msky130_fd_pr__nfet_01v8[vdsat]
let c7_vdsat_unit3  = @m.xdut.xdac.xunit3.msky130_fd_pr__nfet_01v8[vdsat]
let c7_vdsat_unit4  = @m.xdut.xdac.xunit4.msky130_fd_pr__nfet_01v8[vdsat]
let c7_vdsat_unit5  = @m.xdut.xdac.xunit5.msky130_fd_pr__nfet_01v8[vdsat]
let c7_vdsat_unit6  = @m.xdut.xdac.xunit6.msky130_fd_pr__nfet_01v8[vdsat]
let c7_vdsat_unit7  = @m.xdut.xdac.xunit7.msky130_fd_pr__nfet_01v8[vdsat]
let c7_vdsat_ib4    = @m.xdut.xcore.xib4.msky130_fd_pr__nfet_01v8[vdsat]
let c7_vdsat_m1     = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let c7_vdsat_m2     = @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let c7_vdsat_m9     = @m.xdut.xcore.xm9.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let c7_vdsat_xtail  = @m.xdut.xloop.xtail.msky130_fd_pr__nfet_01v8[vdsat]

* small-signal terms
let c7_gm_m1        = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
let c7_gm_m3        = @m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8[gm]
let c7_gm_m4        = @m.xdut.xcore.xm4.msky130_fd_pr__nfet_01v8[gm]
let c7_gds_m1       = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[gds]
let c7_gds_m2       = @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[gds]
let c7_gds_ib2n     = @m.xdut.xcore.xib2n.msky130_fd_pr__pfet_01v8[gds]
let c7_gds_ib2p     = @m.xdut.xcore.xib2p.msky130_fd_pr__pfet_01v8[gds]

* currents
let c7_id_m1        = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let c7_id_m2        = @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
let c7_id_ib2n      = @m.xdut.xcore.xib2n.msky130_fd_pr__pfet_01v8[id]
let c7_id_ib2p      = @m.xdut.xcore.xib2p.msky130_fd_pr__pfet_01v8[id]
let c7_isupply      = -i(vsupply)

print c7_vdd c7_in c7_code2 c7_code1 c7_code0
print c7_tail c7_src9 c7_follow c7_outp c7_outn c7_otatail
print c7_drain1 c7_drain2 c7_drain3 c7_drain4 c7_drain5 c7_drain6 c7_drain7
print c7_vdsat_unit0 c7_vdsat_unit1 c7_vdsat_unit2 c7_vdsat_unit3
print c7_vdsat_unit4 c7_vdsat_unit5 c7_vdsat_unit6 c7_vdsat_unit7
print c7_vdsat_ib4 c7_vdsat_m1 c7_vdsat_m2 c7_vdsat_m9 c7_vdsat_xtail
print c7_gm_m1 c7_gm_m3 c7_gm_m4 c7_gds_m1 c7_gds_m2 c7_gds_ib2n c7_gds_ib2p
print c7_id_m1 c7_id_m2 c7_id_ib2n c7_id_ib2p c7_isupply

* bias loop
let c7_idle          = v(xdut.idle)
let c7_diode         = v(xdut.xloop.diode)
let c7_ota_tail      = v(xdut.xloop.otatail)
let c7_vdsat_inp     = @m.xdut.xloop.xinp.msky130_fd_pr__nfet_01v8[vdsat]
let c7_vdsat_inn     = @m.xdut.xloop.xinn.msky130_fd_pr__nfet_01v8[vdsat]
let c7_vdsat_mirn    = @m.xdut.xloop.xmirn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let c7_vdsat_otatail = @m.xdut.xloop.xtail.msky130_fd_pr__nfet_01v8[vdsat]
print c7_idle c7_diode c7_ota_tail
print c7_vdsat_inp c7_vdsat_inn c7_vdsat_mirn c7_vdsat_otatail

* ------------------------------------------------------------------------------
* Code 0
* ------------------------------------------------------------------------------
alterparam code=0
reset
op

let c0_vdd          = v(vdd)
let c0_code2        = v(code2)
let c0_code1        = v(code1)
let c0_code0        = v(code0)
let c0_outp         = v(outp)
let c0_outn         = v(outn)
let c0_vdsat_ib2n   = @m.xdut.xcore.xib2n.msky130_fd_pr__pfet_01v8[vdsat]
let c0_vdsat_ib2p   = @m.xdut.xcore.xib2p.msky130_fd_pr__pfet_01v8[vdsat]
let c0_id_m1        = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let c0_id_m2        = @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
let c0_isupply      = -i(vsupply)

print c0_vdd c0_code2 c0_code1 c0_code0
print c0_outp c0_outn
print c0_vdsat_ib2n c0_vdsat_ib2p
print c0_id_m1 c0_id_m2 c0_isupply

* bias loop
let c0_idle          = v(xdut.idle)
let c0_diode         = v(xdut.xloop.diode)
let c0_ota_tail      = v(xdut.xloop.otatail)
let c0_vdsat_inp     = @m.xdut.xloop.xinp.msky130_fd_pr__nfet_01v8[vdsat]
let c0_vdsat_inn     = @m.xdut.xloop.xinn.msky130_fd_pr__nfet_01v8[vdsat]
let c0_vdsat_mirn    = @m.xdut.xloop.xmirn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let c0_vdsat_otatail = @m.xdut.xloop.xtail.msky130_fd_pr__nfet_01v8[vdsat]
print c0_idle c0_diode c0_ota_tail
print c0_vdsat_inp c0_vdsat_inn c0_vdsat_mirn c0_vdsat_otatail
.endc

.end
