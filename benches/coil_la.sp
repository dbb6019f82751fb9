SKIRL input coil La, L and Q at 2.44 GHz with both ends floating
xcoil a b 0 skirl_la
iin b a dc 0 ac 1
* a DC path for the operating point, far above the coil's impedance
rdc a 0 1g
.control
ac lin 5 2.42g 2.46g
let z = v(a,b)
let l = 1e9*imag(z)/(2*pi*frequency)
let q = imag(z)/real(z)
meas ac l_nh find l at=2.44e9
meas ac q find q at=2.44e9
.endc
.end
