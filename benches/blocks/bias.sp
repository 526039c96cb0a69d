ifvga_bias testbench
* ==============================================================================
* bias.sp : NB, PB and IBD from the reference, with margins
* ==============================================================================

.param vdd=1.8 iref=10u
.include ../../cells/ifvga_bias.spice

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
vsupply vdd    0      {vdd}
iref    vdd    iref   {iref}
vmeter  vdd    vddbias 0

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* One copy of each mirror that the bias lines feed, with its drain held where
* the core and loop hold it at tt (IB2 at the code 7 output, IB3 at FOLLOW, IB4
* at M9's source, the OTA tail at its tail node). IBD runs into the DAC diode.
vib2    drain2 0      1.0
vib3    drain3 0      0.87
vib4    drain4 0      0.2
vota    draint 0      0.2
xib2    drain2 pb     vdd   vdd   sky130_fd_pr__pfet_01v8 w=56   l=0.5 ad=16.24 as=16.24 pd=112.58 ps=112.58
xib3    drain3 pb     vdd   vdd   sky130_fd_pr__pfet_01v8 w=19   l=0.5 ad=5.51  as=5.51  pd=38.58  ps=38.58
xib4    drain4 nb     0     0     sky130_fd_pr__nfet_01v8 w=17   l=1   ad=4.93  as=4.93  pd=34.58  ps=34.58
xtail   draint nb     0     0     sky130_fd_pr__nfet_01v8 w=1    l=2.5 ad=0.29  as=0.29  pd=2.58   ps=2.58
vibd    ibd    diode  0
xdiode  diode  diode  0     0     sky130_fd_pr__nfet_01v8 w=20   l=1   ad=5.8   as=5.8   pd=40.58  ps=40.58

xbias   vddbias 0 iref nb pb ibd                            ifvga_bias

.control
set noaskquit
set width=2000
op

* bias lines and currents
let nb_v     = v(nb)
let pb_v     = v(pb)
let ibd_v    = v(ibd)
let ibd_ua   = i(vibd) * 1e6
let ib2_ua   = i(vib2) * 1e6
let ib3_ua   = i(vib3) * 1e6
let ib4_ua   = -i(vib4) * 1e6
let itail_ua = -i(vota) * 1e6
let idd_ua   = i(vmeter) * 1e6
print nb_v pb_v ibd_v ibd_ua ib2_ua ib3_ua ib4_ua itail_ua idd_ua

echo "devices bias"
show m : vds vdsat id gm gds
.endc

.end
