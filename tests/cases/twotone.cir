two tones through a cubic with a known intercept
* a1 = 5 and a3 = -(4/3) a1 / A^2 with A = sqrt(2 x 100 ohm x 0.1 mW), so IIP3 = -10 dBm;
* each tone is -40 dBm against 100 ohm
vtone1 middle 0 dc 0 sin(0 4.47213595499958e-3 2.44g 0 0 20)
vtone2 input middle dc 0 sin(0 4.47213595499958e-3 2.45g 0 0 -70)
* products, because ^ and pow() in a B source take the magnitude of a negative base
bcubic output 0 v = 5*v(input) - 333.333333333333*v(input)*v(input)*v(input)
rload output 0 1k

.control
set num_threads=1
tran 5p 250n 0 5p
let vin = v(input)
let vout = v(output)
set filetype=binary
write twotone.raw time vin vout
.endc
.end
