resistor noise at 290 K
* the circuit temperature sets the resistors' own, because an instance temp= on
* a resistor is taken relative to tnom in ngspice 45
.temp 16.85

* single-ended source of 50 ohm into an equal noisy load
vsingle single 0 dc 0 ac 1
rsource single noisy 50
rload noisy 0 50

* the same source into a noiseless load
rsource_quiet single quiet 50
rload_quiet quiet 0 50 noisy=0

* differential source of 2 x 50 ohm, side n driven at -1 times side p
vp sourcep 0 dc 0 ac 1
en sourcen 0 sourcep 0 -1
rsourcep sourcep inp 50
rsourcen sourcen inn 50
rdifferential inp inn 100

.control
set num_threads=1
set filetype=ascii
set appendwrite
noise v(noisy) vsingle lin 3 2.43g 2.45g
setplot noise1
write noise.raw frequency inoise_spectrum
noise v(quiet) vsingle lin 3 2.43g 2.45g
setplot noise3
write noise.raw frequency inoise_spectrum
noise v(inp, inn) vp lin 3 2.43g 2.45g
setplot noise5
write noise.raw frequency inoise_spectrum
.endc
.end
