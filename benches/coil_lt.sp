SKIRL tank coil Lt, L, Q and parallel resistance a side at 2.44 GHz in the differential mode
xcoil dp dn 0 0 skirl_lt
iin dn dp dc 0 ac 1
.control
ac lin 5 2.42g 2.46g
let z = v(dp,dn)/2
let l = 1e9*imag(z)/(2*pi*frequency)
let q = imag(z)/real(z)
let rp = imag(z)*imag(z)/real(z)
meas ac l_nh find l at=2.44e9
meas ac q find q at=2.44e9
meas ac rp_ohm find rp at=2.44e9
.endc
.end
