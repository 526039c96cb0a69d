IF VGA model comparison, whole circuit
* ==============================================================================
* circuit.sp : gain of every code over the band, for the model
* ==============================================================================

.param vdd=1.8 vcm=0.9 iref=10u code=7
.csparam vdd={vdd}
.include ../../cells/ifvga.spice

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

xdut vdd 0 in outp outn code2 code1 code0 en iref ifvga

.control
set noaskquit
set wr_vecnames
set wr_singlescale
save v(outp) v(outn) v(in)

* The code is set on the pin sources, which needs no reload of the circuit.
* The sweep steps by 1 MHz from 2 to 200 MHz, so that every frequency of
* the band comparison is one of its points (50 MHz is point 48).
let high = vdd
foreach code 0 1 2 3 4 5 6 7
  alter vcode2 dc = $&high * floor($code / 4)
  alter vcode1 dc = $&high * (floor($code / 2) - 2 * floor($code / 4))
  alter vcode0 dc = $&high * ($code - 2 * floor($code / 2))
  ac lin 199 2e6 200e6
  let outp = v(outp)
  let outn = v(outn)
  let gain = db(outp - outn)
  let gain50 = gain[48]
  echo "gain_code$code = $&gain50"
  wrdata response_code$code outp outn
  destroy
end

* top code: response over frequency and noise
ac dec 20 100k 2G
let outp = v(outp)
let outn = v(outn)
wrdata sweep outp outn
destroy
* The AC runs' save list would leave the noise analysis without data. The
* densities are the plot before the integrated noise.
save all
noise v(outp, outn) vin dec 5 1e6 1e9
setplot previous
let density = inoise_spectrum
wrdata noise density
.endc

.end
