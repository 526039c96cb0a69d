IF VGA one-code steps with the code pins changing 1 and 5 ns apart, 50 MHz tone
* ==============================================================================
* skew.sp : multi-pin code steps with skewed pins
* ==============================================================================

.param vdd=1.8 vcm=0.9 iref=10u
.param t1=0.6u hold=0.6u skew_short=1n skew_long=5n
.include ../cells/ifvga.spice

* ------------------------------------------------------------------------------
* Supply, reference and EN
* ------------------------------------------------------------------------------
vsupply vdd    0     {vdd}
iref    vdd    iref  {iref}
venable drive_en 0   {vdd}
renable drive_en en  1k

* ------------------------------------------------------------------------------
* Code pins
* ------------------------------------------------------------------------------
* Code 1 from the operating point, then 2 1 2 1 5 6 5 6 5 4 3 4 3 4, each held
* 0.6 us from the first edge at 0.6 us. Every pair is stepped with the pins
* skew_short apart and then skew_long apart. The falling pins change first,
* so each step passes through the lowest code on its way. The steps 1 to 5 and
* 5 to 4 move one pin and only carry the run between the pairs. Steps start
* on whole tone periods.
vcode2  drive2 0     pwl(0 0
+   {t1 + 4 * hold} 0 {t1 + 4 * hold + 1n} {vdd}
+   {t1 + 10 * hold} {vdd} {t1 + 10 * hold + 1n} 0
+   {t1 + 11 * hold + 2 * skew_short} 0 {t1 + 11 * hold + 2 * skew_short + 1n} {vdd}
+   {t1 + 12 * hold} {vdd} {t1 + 12 * hold + 1n} 0
+   {t1 + 13 * hold + 2 * skew_long} 0 {t1 + 13 * hold + 2 * skew_long + 1n} {vdd})
vcode1  drive1 0     pwl(0 0
+   {t1 + skew_short} 0 {t1 + skew_short + 1n} {vdd}
+   {t1 + hold} {vdd} {t1 + hold + 1n} 0
+   {t1 + 2 * hold + skew_long} 0 {t1 + 2 * hold + skew_long + 1n} {vdd}
+   {t1 + 3 * hold} {vdd} {t1 + 3 * hold + 1n} 0
+   {t1 + 5 * hold + skew_short} 0 {t1 + 5 * hold + skew_short + 1n} {vdd}
+   {t1 + 6 * hold} {vdd} {t1 + 6 * hold + 1n} 0
+   {t1 + 7 * hold + skew_long} 0 {t1 + 7 * hold + skew_long + 1n} {vdd}
+   {t1 + 8 * hold} {vdd} {t1 + 8 * hold + 1n} 0
+   {t1 + 10 * hold + 2 * skew_short} 0 {t1 + 10 * hold + 2 * skew_short + 1n} {vdd}
+   {t1 + 11 * hold + skew_short} {vdd} {t1 + 11 * hold + skew_short + 1n} 0
+   {t1 + 12 * hold + 2 * skew_long} 0 {t1 + 12 * hold + 2 * skew_long + 1n} {vdd}
+   {t1 + 13 * hold + skew_long} {vdd} {t1 + 13 * hold + skew_long + 1n} 0)
vcode0  drive0 0     pwl(0 {vdd}
+   {t1} {vdd} {t1 + 1n} 0
+   {t1 + hold + skew_short} 0 {t1 + hold + skew_short + 1n} {vdd}
+   {t1 + 2 * hold} {vdd} {t1 + 2 * hold + 1n} 0
+   {t1 + 3 * hold + skew_long} 0 {t1 + 3 * hold + skew_long + 1n} {vdd}
+   {t1 + 5 * hold} {vdd} {t1 + 5 * hold + 1n} 0
+   {t1 + 6 * hold + skew_short} 0 {t1 + 6 * hold + skew_short + 1n} {vdd}
+   {t1 + 7 * hold} {vdd} {t1 + 7 * hold + 1n} 0
+   {t1 + 8 * hold + skew_long} 0 {t1 + 8 * hold + skew_long + 1n} {vdd}
+   {t1 + 9 * hold} {vdd} {t1 + 9 * hold + 1n} 0
+   {t1 + 10 * hold + skew_short} 0 {t1 + 10 * hold + skew_short + 1n} {vdd}
+   {t1 + 11 * hold} {vdd} {t1 + 11 * hold + 1n} 0
+   {t1 + 12 * hold + skew_long} 0 {t1 + 12 * hold + skew_long + 1n} {vdd}
+   {t1 + 13 * hold} {vdd} {t1 + 13 * hold + 1n} 0)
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
save v(in) v(outp) v(outn) v(xdut.ibd) v(code2) v(code1) v(code0)
tran 0.5n 9u 0 0.5n
let vin = v(in)
let voutp = v(outp)
let voutn = v(outn)
let ibd = v(xdut.ibd)
let code2 = v(code2)
let code1 = v(code1)
let code0 = v(code0)
wrdata skew.txt vin voutp voutn ibd code2 code1 code0
.endc

.end
