SKIRL voltage gain from 1.5 to 3.5 GHz
.include cells/skirl.spice
.include cells/skirl_macro.spice
.include benches/fixture.inc
.param tramp=10n
vemf emf 0 dc 0 ac 1
.include benches/trim.inc
.control
* wide sweep in 50 MHz steps, then the band in 5 MHz steps
ac lin 41 1.5g 3.5g
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
set filetype=binary
write gain_wide.raw gain

ac lin 17 2.40g 2.48g
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac gain_db find gain at=2.44e9
write gain_band.raw gain
.endc
.end
