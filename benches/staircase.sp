IF VGA one-code steps 0 to 7 and back with a 50 MHz tone running
* ==============================================================================
* staircase.sp : gain envelope over every one-code step
* ==============================================================================

.param vdd=1.8 vcm=0.9 iref=10u
.include ../cells/ifvga.spice

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
vsupply vdd    0     {vdd}
iref    vdd    iref  {iref}
venable drive_en 0   {vdd}
renable drive_en en  1k

* ------------------------------------------------------------------------------
* Code pins
* ------------------------------------------------------------------------------
* Code 0 from the operating point, then 1, 2 ... 7, 6 ... 0, each held 0.5 us,
* the first edge at 1 us, 1 ns edges. Edges lie on whole tone periods.
.param t1=1u hold=0.5u
vcode0  drive0 0     pwl(0 0 {t1} 0 {t1 + 1n} {vdd} {t1 + hold} {vdd} {t1 + hold + 1n} 0
+                    {t1 + 2 * hold} 0 {t1 + 2 * hold + 1n} {vdd} {t1 + 3 * hold} {vdd} {t1 + 3 * hold + 1n} 0
+                    {t1 + 4 * hold} 0 {t1 + 4 * hold + 1n} {vdd} {t1 + 5 * hold} {vdd} {t1 + 5 * hold + 1n} 0
+                    {t1 + 6 * hold} 0 {t1 + 6 * hold + 1n} {vdd} {t1 + 7 * hold} {vdd} {t1 + 7 * hold + 1n} 0
+                    {t1 + 8 * hold} 0 {t1 + 8 * hold + 1n} {vdd} {t1 + 9 * hold} {vdd} {t1 + 9 * hold + 1n} 0
+                    {t1 + 10 * hold} 0 {t1 + 10 * hold + 1n} {vdd} {t1 + 11 * hold} {vdd} {t1 + 11 * hold + 1n} 0
+                    {t1 + 12 * hold} 0 {t1 + 12 * hold + 1n} {vdd} {t1 + 13 * hold} {vdd} {t1 + 13 * hold + 1n} 0)
vcode1  drive1 0     pwl(0 0 {t1 + hold} 0 {t1 + hold + 1n} {vdd} {t1 + 3 * hold} {vdd} {t1 + 3 * hold + 1n} 0
+                    {t1 + 5 * hold} 0 {t1 + 5 * hold + 1n} {vdd} {t1 + 8 * hold} {vdd} {t1 + 8 * hold + 1n} 0
+                    {t1 + 10 * hold} 0 {t1 + 10 * hold + 1n} {vdd} {t1 + 12 * hold} {vdd} {t1 + 12 * hold + 1n} 0)
vcode2  drive2 0     pwl(0 0 {t1 + 3 * hold} 0 {t1 + 3 * hold + 1n} {vdd} {t1 + 10 * hold} {vdd} {t1 + 10 * hold + 1n} 0)
rcode2  drive2 code2 1k
rcode1  drive1 code1 1k
rcode0  drive0 code0 1k

* ------------------------------------------------------------------------------
* 5 mV tone from 50 ohm, loads
* ------------------------------------------------------------------------------
vin     source 0     sin({vcm} 5m 50e6)
rsource source in    50
cloadp  outp   0     150f
cloadn  outn   0     150f

xdut vdd 0 in outp outn code2 code1 code0 en iref ifvga

.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(in) v(outp) v(outn) v(xdut.ibd)
tran 0.5n 8u 0 0.5n
let vin = v(in)
let voutp = v(outp)
let voutn = v(outn)
let ibd = v(xdut.ibd)
wrdata staircase.txt vin voutp voutn ibd
.endc

.end
