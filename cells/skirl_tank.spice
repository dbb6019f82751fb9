* parallel drain tank, coils to vdd and a capacitor from each drain to vss
.subckt skirl_tank dp dn vdd vss

* 7 nH at q of 10 gives about 1.07 kohm in parallel
xlp vdd dp skirl_coil l=7n q=10
xln vdd dn skirl_coil l=7n q=10

* damping of about 650 ohm, loads the tank to about 400 ohm
* the rsil part's positive tc raises the load at hot against the fall of gm, the flat rppd part keeps the cold end from dropping
xrdp vdd tdp vss rsil w=1u l=71u
xrdn vdd tdn vss rsil w=1u l=71u
xrfp tdp dp vss rppd w=2u l=0.92u
xrfn tdn dn vss rppd w=2u l=0.92u

* drain capacitance to vss on each side, so the common mode resonates near 2.44 GHz too
xctp dp vss cap_cmim w=18.6u l=18.6u
xctn dn vss cap_cmim w=18.6u l=18.6u

* wire load estimates, the leads to the coils outside the core
cwlp dp vss 10f
cwln dn vss 10f
.ends skirl_tank
