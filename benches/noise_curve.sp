SKIRL noise figure from 2.0 to 2.9 GHz
.include cells/skirl.spice
.include cells/skirl_macro.spice
.include benches/fixture.inc
.param tramp=10n
vemf emf 0 dc 0 ac 1
* the noise analysis refuses klu
.option sparse
.include benches/trim.inc
.control
* source resistors at 290 K through dtemp, after the trim step's reset, as in the noise bench
op
let source_dtemp = 16.85 - @rsourcep[temp]
alter rsourcep dtemp = $&source_dtemp
alter rsourcen dtemp = $&source_dtemp

* 20 MHz steps, 2.44 GHz on the 23rd point
noise v(outp,outn) vemf lin 46 2.0g 2.9g
setplot noise1
let source_temperature = @rsourcep[temp] + @rsourcep[dtemp]
let nf_curve = 10*log10((2*inoise_spectrum)^2/(4*1.380649e-23*290*100))
let nf_db = nf_curve[22]
print source_temperature nf_db
set filetype=binary
write noise_curve.raw inoise_spectrum onoise_spectrum
.endc
.end
