IF VGA noise figure from a 50 ohm source, codes 0 and 7
* ==============================================================================
* noise_figure.sp : output noise against the source's share at 50 MHz
* ==============================================================================

.param vdd=1.8 vcm=0.9 iref=10u code=7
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

foreach code 0 7
  alterparam code = $code
  reset

  * The summary argument (the last 1) keeps every device's share, so
  * onoise_rsource is the source resistor's own. ngspice takes it at the
  * corner's temperature, and it is scaled to 290 K here.
  noise v(outp, outn) vin lin 1 50e6 50e6 1
  setplot noise1
  let kelvin = @rsource[temp] + 273.15
  let source = onoise_rsource * onoise_rsource * 290 / kelvin
  let total = onoise_spectrum * onoise_spectrum - onoise_rsource * onoise_rsource + source
  let nf = 10 * log10(total / source)
  let output_nv = 1e9 * sqrt(total)
  let source_nv = 1e9 * sqrt(source)
  echo "nf_db_code$code = $&nf"
  echo "onoise_nv_code$code = $&output_nv"
  echo "source_nv_code$code = $&source_nv"

  * The same share from 4kTR at 290 K and the gain from the source, as a check
  let gain = onoise_spectrum / inoise_spectrum
  let expected = 1e9 * sqrt(4 * 1.380649e-23 * 290 * 50) * gain
  let source_ratio = source_nv / expected
  echo "source_ratio_code$code = $&source_ratio"
  destroy all
end
.endc

.end
