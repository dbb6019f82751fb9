SKIRL noise figure at 2.44 GHz
.include cells/skirl.spice
.include cells/skirl_macro.spice
.include benches/fixture.inc
.param tramp=10n
vemf emf 0 dc 0 ac 1
* the noise analysis refuses klu
.option sparse
.include benches/trim.inc
.control
* source resistors at 290 K
* dtemp, not temp: an instance temp on a resistor gives it a wrong noise temperature in this ngspice
* the alter must come after the trim step, whose reset reloads the circuit
op
let source_dtemp = 16.85 - @rsourcep[temp]
alter rsourcep dtemp = $&source_dtemp
alter rsourcen dtemp = $&source_dtemp

* figures at the middle point, 2.44 GHz
noise v(outp,outn) vemf lin 3 2.43g 2.45g 1
setplot noise1
let source_temperature = @rsourcep[temp] + @rsourcep[dtemp]
let nf_db = 10*log10((2*inoise_spectrum[1])^2/(4*1.380649e-23*290*100))
print source_temperature nf_db

* device shares are grouped after the run, from the raw file and the netlists
set filetype=binary
write noise.raw
.endc
.end
