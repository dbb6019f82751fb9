two tones through a gain of 5 with third-order products of unequal level
* each tone is -40 dBm against 100 ohm (A = 4.472 mV), and leaves at 5 A
* products of A/100 and A/200 are added at 2.43 and 2.46 GHz, the larger at 2.43 GHz on vlow and at 2.46 GHz on vhigh
vtone1 middle 0 dc 0 sin(0 4.47213595499958e-3 2.44g 0 0 20)
vtone2 input middle dc 0 sin(0 4.47213595499958e-3 2.45g 0 0 -70)
vlarge_low large_low 0 dc 0 sin(0 4.47213595499958e-5 2.43g 0 0 40)
vsmall_high small_high 0 dc 0 sin(0 2.23606797749979e-5 2.46g 0 0 -15)
vsmall_low small_low 0 dc 0 sin(0 2.23606797749979e-5 2.43g 0 0 75)
vlarge_high large_high 0 dc 0 sin(0 4.47213595499958e-5 2.46g 0 0 -130)
blow low 0 v = 5*v(input) + v(large_low) + v(small_high)
bhigh high 0 v = 5*v(input) + v(small_low) + v(large_high)
rlow low 0 1k
rhigh high 0 1k

.control
set num_threads=1
tran 5p 250n 0 5p
set filetype=binary
let vin = v(input)
let vout = v(low)
write stronger_low.raw time vin vout
let vout = v(high)
write stronger_high.raw time vin vout
.endc
.end
