SKIRL two-tone intercept at 2.44 and 2.45 GHz
.include cells/skirl.spice
.include cells/skirl_macro.spice
.include benches/fixture.inc
.param tramp=5n

* tone power available from the 100 ohm differential port
.param tone_dbm=-30
.param tone_amplitude={sqrt(0.2*pow(10, tone_dbm/10))}

* two tones in series
vemf emf tone dc 0 ac 1 sin(0 {tone_amplitude} 2.44g)
vtone tone 0 dc 0 sin(0 {tone_amplitude} 2.45g)

.save v(inp) v(inn) v(outp) v(outn)
.include benches/trim.inc
.control
* the bias needs about 150 ns after the ramp, and a window from 50 ns reads the intercept 2 to 8 dB low
* the post script is called with --start 250e-9, and output before 200 ns is not kept
tran 5p 450n 200n 5p
let vin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
set filetype=binary
write twotone.raw time vin vout
.endc
.end
