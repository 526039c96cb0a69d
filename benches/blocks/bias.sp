ifvga_bias testbench
* ==============================================================================
* bias.sp : NB, PB and IBD from the reference, with margins
* ==============================================================================

.param vdd=1.8 iref=10u
.include ../../cells/ifvga_bias.spice
.include ../../cells/ifvga_dac.spice

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
* The ammeter on the block's supply pin leaves out the DAC's own current.
vsupply vdd    0       {vdd}
vmeter  vdd    vddbias 0
iref    vdd    iref    {iref}

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* NB and PB drive only gates. IBD runs into the DAC, held at code 0 with its
* tail near the code 0 level.
vibd    ibd    ibddac  0
vtail   tail   0       0.35
rcode2  code2  0       1k
rcode1  code1  0       1k
rcode0  code0  0       1k
xdac    vdd 0 code2 code1 code0 tail ibddac             ifvga_dac

xbias   vddbias 0 iref nb pb ibd                        ifvga_bias

.control
set noaskquit
set width=2000
op

* bias lines and currents
let nb_v   = v(nb)
let pb_v   = v(pb)
let ibd_v  = v(ibd)
let ibd_ua = i(vibd) * 1e6
let idd_ua = i(vmeter) * 1e6
print nb_v pb_v ibd_v ibd_ua idd_ua

echo "devices bias"
show m : vds vdsat id gm gds
.endc

.end
