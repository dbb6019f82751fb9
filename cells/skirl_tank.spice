* drain capacitors and damping of the parallel tank, whose coils to vdd sit outside the macro
.subckt skirl_tank dp dn vdd vss

* damping of about 650 ohm, loads the tank to about 400 ohm
* the rsil part's positive tc raises the load at hot against the fall of gm, the flat rppd part keeps the cold end from dropping
* rsil at the core's unit width, 35.5 um long for the 496 ohm of a 1 x 71 um strip
xrdp vdd tdp vss rsil w=0.5u l=35.5u
xrdn vdd tdn vss rsil w=0.5u l=35.5u
xrfp tdp dp vss rppd w=2u l=0.92u
xrfn tdn dn vss rppd w=2u l=0.92u

* drain capacitance to vss on each side, so the common mode resonates near 2.44 GHz too
* 17.6 um with the drawn macro's 37 to 40 fF of wiring on each drain
xctp dp vss cap_cmim w=17.6u l=17.6u
xctn dn vss cap_cmim w=17.6u l=17.6u
.ends skirl_tank
